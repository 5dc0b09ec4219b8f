Carry chain
===========

The mirror adders put CI on the transistor next to the carry node, so that in a ripple CI is the fastest input and the chain's delay a bit is CI to CO. FA_X2 serves lone adders. A ripple uses FAI_X2 on every bit, with A and B inverted on odd bits, so that the carry never passes an inverter. Three signoff benches measure this on the extracted cells, at tt and ss, and print every delay that makes up a ratio.

The figures of the three benches come from ``signoff run signoff/dp12t.toml`` at commit 348b4c4, run on 20 December 2026 on the capacitance-only netlists of ``signoff extract`` (wire resistance is left out, see the README). The run logs are ``build/signoff/dp12t/spec/BENCH/CORNER/run.log``. The sizing sweep below has runs of its own.

Carry input of FA_X2
--------------------

``benches/fa_carry.sp`` measures the middle FA_X2 of a ripple of three. Every input of that cell is driven by the CO of another FA_X2, and the A and CI nets are padded (0.6 fF and 4.1 fF) so that the three inputs switch at one slew. The middle CO drives the next CI, and each S carries 6 fF. Each arc is taken at its slowest side state, and the ratio divides CI to CO by the faster of A to CO and B to CO.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - input slew, rise (CI / A / B)
     - 42.0 / 41.5 / 41.6 ps
     - 63.7 / 62.7 / 62.4 ps
   * - input slew, fall (CI / A / B)
     - 30.2 / 30.0 / 29.9 ps
     - 47.7 / 47.1 / 46.7 ps
   * - CO rising: CI / A / B to CO
     - 101.9 / 108.7 / 106.1 ps
     - 162.4 / 173.2 / 170.8 ps
   * - CO falling: CI / A / B to CO
     - 130.7 / 140.5 / 137.8 ps
     - 206.7 / 221.7 / 218.8 ps
   * - ``ci_ratio_rise`` (rows ``ci_faster_rise`` 0.98, ``ci_margin_rise`` 0.90)
     - 0.960
     - 0.951
   * - ``ci_ratio_fall`` (rows ``ci_faster_fall`` 0.98, ``ci_margin_fall`` 0.90)
     - 0.948
     - 0.945

The binding rows are met at both corners, and the stretch rows at 0.90 are missed. The contacts that now fill every wide diffusion made FA_X2's carry path about 2 % slower than at commit 77d0a97 (99.7 and 128.1 ps at tt), because their Metal1 adds capacitance that this extraction counts, while the resistance it takes out is not extracted.

The fault ``ci_outermost`` in ``tests/faults/`` moves CI to the rail end of both carry stacks in FA_X2's generator source. Its build remakes FA_X2's GDS only. In the same run it was caught by ``lvs:FA_X2`` and by both rows, with ratios of 1.008 to 1.020 on the rise and 1.020 to 1.027 on the fall.

Carry input of FAI_X2
---------------------

``benches/fai_carry.sp`` measures bit 1 of three alternating FAI_X2, an odd bit, whose CI is CON of bit 0 and whose CON drives the CI of bit 2. The inputs are padded as in ``fa_carry``, with pads for FAI_X2's resized inputs since commit 81c4512 (A 0.3 fF, CI 9.0 fF), which keep each printed slew within 6 % of the slowest on its edge. These figures are the run of ``signoff run signoff/dp12t.toml --only spec`` on commit 81c4512.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - input slew, rise (CI / A / B)
     - 57.7 / 55.1 / 58.3 ps
     - 87.8 / 82.6 / 86.8 ps
   * - input slew, fall (CI / A / B)
     - 88.9 / 89.6 / 86.9 ps
     - 142.6 / 141.5 / 136.9 ps
   * - CON rising: CI / A / B to CON
     - 101.9 / 149.8 / 144.0 ps
     - 162.9 / 235.7 / 229.2 ps
   * - CON falling: CI / A / B to CON
     - 68.2 / 88.1 / 85.2 ps
     - 108.5 / 139.5 / 137.5 ps
   * - ``ci_ratio_rise`` (stretch row ``fai_ci_faster_rise`` 0.98)
     - 0.708
     - 0.711
   * - ``ci_ratio_fall`` (stretch row ``fai_ci_faster_fall`` 0.98)
     - 0.800
     - 0.790

A and B to CON are slowest where A and B end equal, since then the generate pair alone drives CON, and its 1.44 um PMOS pair is the weakest path of the carry stage.

Against the kit
---------------

``benches/carry_chain.sp`` runs eight alternating FAI_X2 beside eight bits of the kit's fastest ripple-carry cells in one deck: sg13g2_a21oi_1 on even bits and sg13g2_o21ai_1 on odd bits, with generate and propagate held as levels and every carry also driving one sg13g2_xor2_1 input. The carry enters a21oi_1 on A1 and o21ai_1 on A2, the fastest of the four pin choices at tt. Both chains are launched through a cell of their own kind, and the per-bit delay is taken from the carry of bit 2 to that of bit 6.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - FAI_X2, rising and falling launch
     - 81.3 / 81.3 ps a bit
     - 128.6 / 128.4 ps a bit
   * - kit, rising and falling launch
     - 113.6 / 93.3 ps a bit
     - 176.3 / 150.5 ps a bit
   * - mean, FAI_X2 against kit
     - 81.3 against 103.4 ps
     - 128.5 against 163.4 ps
   * - ``ratio`` (row ``chain_beats_kit`` 0.85, stretch ``chain_half_kit`` 0.5)
     - 0.786
     - 0.786
   * - CI to SN of bit 4, SN rising / falling
     - 157.1 / 155.7 ps
     - 249.0 / 248.0 ps

With FAI_X2 sized for the chain (below), its chain is 21 % faster than the kit's at both corners, so ``chain_beats_kit`` is met and the stretch row ``chain_half_kit`` is missed. At the sizes of commit 6355e29 the ratio was 1.044 at tt and 1.039 at ss. CI to SN of bit 4, an even bit whose SN follows its carry, is printed so that a weaker sum stage would show. ``tests/test_kit_chain_sta.py`` times the kit chain in OpenSTA with the kit's tt Liberty. The kit's Liberty gives each pin a capacitance range, whose top OpenSTA takes on a max path, so the test reads a copy without the ranges. It printed 128.95 and 106.88 ps a bit against the bench's 113.55 and 93.33 ps (0.88 and 0.87), and with the file as it is 140.1 and 118.2 ps.

Sizing FAI_X2 for the chain
---------------------------

``python -m dp12t.sweep`` sizes FAI_X2 for the alternating chain. It varies the CI device, the partners (the A and B devices in series with CI), the generate pair (A and B in series, which pull CON alone when A equals B) and the sum devices on CON and CI, NMOS and PMOS apart, and runs ``carry_chain``, ``fai_carry``, ``ripple16`` and ``fai_ci_load`` on each point. ``benches/ripple16.sp`` is a 16-bit FAI_X2 ripple whose bit 0 generates when A0 rises while every other bit propagates, so A0 to the sum of bit 15 is the ripple's worst path, and ``benches/fai_ci_load.sp`` measures the charge that a propagating FAI_X2 draws on CI. Each point is sized by the drawing of ``layout/FAI_X2.py``, whose ``draw`` takes the point's widths. A point is run only where its CON and SN keep X0.333 or stronger on both pull-down and pull-up, because a weaker stage needs more than the characteriser's settle window at ss and 600 fF (design review finding 21).

The sweep runs in two passes. On the schematic each device gets the junction area of its drawn pitch and each net the lumped wiring of FAI_X2 as extracted at commit 6355e29, scaled by 1.06 so that the sizes of that commit give its extracted 108.0 ps a bit. The chosen region is then drawn, checked with the kit's DRC deck, extracted with ``signoff extract`` and run again. A point whose drawing fails the DRC deck is listed and not run. The kit's cells are extracted by ``signoff extract`` in both passes, as the benches take them. The extracted figures came out 3.8 to 7.7 % slower than the schematic ones, so the schematic pass orders the points and the extracted pass chooses.

The extracted pass also characterises the leading points at tt and times ``benches/ripple16.v``, the same ripple, in OpenSTA with the point's own Liberty. OpenSTA gives a pin the worst slew of all the arcs that end on it, so a weak generate pair, whose slow A to CON and B to CON edges start a ripple only once, sets the slew of CON for every arc after it. At the point with the shortest simulated ripple, with a 0.75 um generate PMOS, OpenSTA gave 1752 ps against 1311 ps simulated, no gain over the 1724 ps that it gives the sizes of 6355e29. A user's block is timed in OpenSTA, so the sweep takes, among the points that meet the binding ratio of 0.85, the one whose longer of the simulated and the OpenSTA worst path is shortest, and a point of at most 15 sites wherever that path is within 3 % of it. Where no point is timed, the simulated path alone decides.

Partners wider than one finger of the 1.36 and 1.60 um bands take two fingers, 14 gate columns in one strip of 16 sites. With partners of one finger FAI_X2 is 12 columns and 14 sites, but no such point meets 0.85 (design review finding 20).

These are the extracted points of ``python -m dp12t.sweep --extract ... --sta ...`` at commit 5664be3 on 20 December 2026, at tt, where ``fai_carry`` still had the pads of the first FAI_X2 (A 0.6 fF, CI 4.1 fF). The row 6355e29 is the drawing of that commit (15 sites), given to the sweep with ``--netlist``. Its OpenSTA figures, here and at ss below, come from the sweep's ``time_ripple`` run on its own on the tt and ss Liberty committed at 6355e29. Widths are NMOS/PMOS in um. CON rise and fall are CI to CON of ``fai_carry`` at its slowest side state, and A to CON is taken with A equal to B, where the generate pair alone switches CON.

.. list-table::
   :header-rows: 1

   * - Point
     - Partners
     - Generate pair
     - CON and CI sum devices
     - Sites (area)
     - Ratio
     - ps a bit
     - CI (fF)
     - CON rise / fall (ps)
     - CI to SN (ps)
     - A to CON rise / fall (ps)
     - 16-bit worst path (ps)
     - 16-bit in OpenSTA (ps)
   * - 6355e29
     - 1.2/1.6
     - 1.2/1.6
     - 0.74/1.12
     - 15 (36.29 um2)
     - 1.044
     - 108.0
     - 10.46
     - 115.7 / 77.3
     - 184.5
     - 125.7 / 83.5
     - 1751
     - 1724
   * - p1.13_g0.5_s0.67
     - 1.36/1.6
     - 0.6/0.8
     - 0.5/0.75
     - 14 (33.87 um2)
     - 0.905
     - 93.6
     - 9.87
     - 131.1 / 73.1
     - 176.3
     - 225.9 / 134.9
     - 1603
     - not timed
   * - p1.5_g0.5
     - 1.8/2.4
     - 0.6/0.8
     - 0.74/1.12
     - 16 (38.71 um2)
     - 0.873
     - 90.3
     - 10.46
     - 132.0 / 73.2
     - 160.1
     - 259.9 / 151.8
     - 1570
     - not timed
   * - p2_g0.5
     - 2.4/3.2
     - 0.6/0.8
     - 0.74/1.12
     - 16 (38.71 um2)
     - 0.797
     - 82.4
     - 10.46
     - 126.6 / 68.3
     - 150.0
     - 273.5 / 157.3
     - 1463
     - not timed
   * - p2_g0.5_s0.67
     - 2.4/3.2
     - 0.6/0.8
     - 0.5/0.75
     - 16 (38.71 um2)
     - 0.742
     - 76.8
     - 9.87
     - 118.8 / 64.6
     - 150.6
     - 259.5 / 150.1
     - 1377
     - 1834
   * - p2.27_g0.5_s0.67
     - 2.72/3.2
     - 0.6/0.8
     - 0.5/0.75
     - 16 (38.71 um2)
     - 0.733
     - 75.8
     - 9.87
     - 118.7 / 63.5
     - 148.7
     - 265.1 / 150.7
     - 1364
     - 1830
   * - p2.27_g0.8_gp0.47_s0.67
     - 2.72/3.2
     - 0.96/0.75
     - 0.5/0.75
     - 16 (38.71 um2)
     - 0.749
     - 77.4
     - 9.87
     - 100.1 / 64.3
     - 151.4
     - 250.3 / 104.6
     - 1316
     - 1726
   * - p2.27_g1_gp0.47_s0.67
     - 2.72/3.2
     - 1.2/0.75
     - 0.5/0.75
     - 16 (38.71 um2)
     - 0.761
     - 78.7
     - 9.88
     - 94.0 / 64.8
     - 153.9
     - 244.0 / 89.5
     - 1311
     - 1752
   * - p2.27_g1_gp0.75_s0.67
     - 2.72/3.2
     - 1.2/1.2
     - 0.5/0.75
     - 16 (38.71 um2)
     - 0.777
     - 80.4
     - 9.88
     - 94.9 / 63.6
     - 155.6
     - 170.6 / 88.6
     - 1343
     - 1539
   * - p2.27_g0.9_gp0.9_s0.67
     - 2.72/3.2
     - 1.08/1.44
     - 0.5/0.75
     - 16 (38.71 um2)
     - 0.780
     - 80.7
     - 9.87
     - 98.1 / 62.9
     - 156.3
     - 153.5 / 95.3
     - 1362
     - 1485
   * - p2.27_g1_gp0.9_s0.67, chosen
     - 2.72/3.2
     - 1.2/1.44
     - 0.5/0.75
     - 16 (38.71 um2)
     - 0.786
     - 81.3
     - 9.88
     - 95.4 / 63.1
     - 157.1
     - 150.2 / 88.3
     - 1360
     - 1474

Wider partners are the main lever, and smaller CON and CI sum devices save about 6 % more by taking load off CI. A smaller generate pair shortens the bit but slows A to CON where A equals B. Generate PMOS of 0.53 and 0.40 um gave shorter bits still but fall below the CON floor. The partners are at the widest two fingers that the bands hold, 2.72/3.20 um, where their fingers fill the NMOS band beside the CI device's gate contact, which moves 10 nm right to keep Gat.d and Cnt.e to the partner's corner. A 1.36 um generate NMOS would fill the band on the contact's other side as well, and a 1.60 um generate PMOS fails Gat.d beside the sum stage, so 1.20/1.44 um is the widest generate pair drawn. The chosen point's simulated ripple is 3.7 % longer than the shortest, and its OpenSTA path is 16 % shorter than that point's. The 14-site points, with partners of one finger, stay above 0.85 (0.905 at best).

The chosen point at ss, in the run of commit 5664be3: 128.5 ps a bit against the kit's 163.4 ps, ratio 0.786, and a 16-bit worst path of 2155 ps simulated and 2341 ps in OpenSTA, against 2753 ps simulated and 2706 ps in OpenSTA for the sizes of 6355e29.

The full tables, every point of both passes, are ``doc/sweep/schematic_tt.csv``, ``doc/sweep/extracted_tt.csv`` and ``doc/sweep/extracted_ss.csv``, written by these runs. The schematic pass is ``python -m dp12t.sweep`` (``make sweep``) at commit 03fad3b. Its shortest ripple among the points within both floors, 1224 ps for p2.27_g1_gp0.47_s0.67, is 6.6 % below the same point extracted.

Sum of FAI_X2 with CON loaded
-----------------------------

FAI_X2's SN switches only after CON, so SN's tables are taken with CON held at 15 fF, one FAI_X2 CI and 5 fF of wire, and CON's ``max_capacitance`` is the same 15 fF. ``tests/test_fai_sum_load.py`` printed at commit cf74925, at tt with A high and B low:

.. list-table::
   :header-rows: 1

   * - CI to SN
     - Liberty
     - CON at 15 fF
     - CON loaded as SN
   * - 96.6 ps, 20 fF, rise / fall
     - 283.9 / 311.3 ps
     - 283.8 / 311.1 ps
     - 303.3 / 343.9 ps
   * - 329.4 ps, 110 fF, rise / fall
     - 884.4 / 767.5 ps
     - 884.1 / 765.0 ps
     - 1264.2 / 1421.9 ps

In a three-bit ripple with 5 fF of wire on each carry and a 96.6 ps edge on CI0, CI0 to SN1 was 344.9 and 359.9 ps in ngspice and 337.0 and 352.4 ps in OpenSTA with the tt Liberty, within 2.3 %.
