Carry chain
===========

The mirror adders put CI on the transistor next to the carry node, so that in a ripple CI is the fastest input and the chain's delay a bit is CI to CO. FA_X2 serves lone adders. A ripple uses FAI_X2 on every bit, with A and B inverted on odd bits, so that the carry never passes an inverter. Three signoff benches measure this on the extracted cells, at tt and ss, and print every delay that makes up a ratio.

All figures below come from ``signoff run signoff/dp12t.toml`` at commit 77d0a97, run on 19 December 2026 on the capacitance-only netlists of ``signoff extract`` (wire resistance is left out, see the README). The run logs are ``build/signoff/dp12t/spec/BENCH/CORNER/run.log``.

Carry input of FA_X2
--------------------

``benches/fa_carry.sp`` measures the middle FA_X2 of a ripple of three. Every input of that cell is driven by the CO of another FA_X2, and the A and CI nets are padded (0.6 fF and 4.1 fF) so that the three inputs switch at one slew. The middle CO drives the next CI, and each S carries 6 fF. Each arc is taken at its slowest side state, and the ratio divides CI to CO by the faster of A to CO and B to CO.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - input slew, rise (CI / A / B)
     - 41.2 / 40.8 / 40.9 ps
     - 62.5 / 61.4 / 61.1 ps
   * - input slew, fall (CI / A / B)
     - 29.5 / 29.5 / 29.4 ps
     - 46.7 / 46.2 / 45.8 ps
   * - CO rising: CI / A / B to CO
     - 99.7 / 106.2 / 103.6 ps
     - 158.9 / 169.1 / 166.6 ps
   * - CO falling: CI / A / B to CO
     - 128.1 / 137.3 / 134.6 ps
     - 202.4 / 216.6 / 213.6 ps
   * - ``ci_ratio_rise`` (rows ``ci_faster_rise`` 0.98, ``ci_margin_rise`` 0.90)
     - 0.963
     - 0.954
   * - ``ci_ratio_fall`` (rows ``ci_faster_fall`` 0.98, ``ci_margin_fall`` 0.90)
     - 0.952
     - 0.948

The binding rows are met at both corners, and the stretch rows at 0.90 are missed.

The fault ``ci_outermost`` in ``tests/faults/`` moves CI to the rail end of both carry stacks in FA_X2's generator source. Its build remakes FA_X2's GDS only. In the same run it was caught by ``lvs:FA_X2`` and by both rows, with ratios of 1.008 to 1.020 on the rise and 1.020 to 1.027 on the fall.

Carry input of FAI_X2
---------------------

``benches/fai_carry.sp`` measures bit 1 of three alternating FAI_X2, an odd bit, whose CI is CON of bit 0 and whose CON drives the CI of bit 2. The inputs are padded as in ``fa_carry``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - CON rising: CI / A / B to CON
     - 115.7 / 125.7 / 119.7 ps
     - 182.2 / 197.3 / 190.3 ps
   * - CON falling: CI / A / B to CON
     - 77.3 / 83.5 / 79.3 ps
     - 122.3 / 131.8 / 127.4 ps
   * - ``ci_ratio_rise`` (stretch row ``fai_ci_faster_rise`` 0.98)
     - 0.967
     - 0.958
   * - ``ci_ratio_fall`` (stretch row ``fai_ci_faster_fall`` 0.98)
     - 0.975
     - 0.959

Against the kit
---------------

``benches/carry_chain.sp`` runs eight alternating FAI_X2 beside eight bits of the kit's fastest ripple-carry cells in one deck: sg13g2_a21oi_1 on even bits and sg13g2_o21ai_1 on odd bits, with generate and propagate held as levels and every carry also driving one sg13g2_xor2_1 input. The carry enters a21oi_1 on A1 and o21ai_1 on A2, the fastest of the four pin choices at tt. Both chains are launched through a cell of their own kind, and the per-bit delay is taken from the carry of bit 2 to that of bit 6.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - FAI_X2, rising and falling launch
     - 107.8 / 108.3 ps a bit
     - 169.5 / 170.1 ps a bit
   * - kit, rising and falling launch
     - 113.6 / 93.3 ps a bit
     - 176.3 / 150.5 ps a bit
   * - mean, FAI_X2 against kit
     - 108.0 against 103.4 ps
     - 169.8 against 163.4 ps
   * - ``ratio`` (row ``chain_beats_kit`` 0.85, stretch ``chain_half_kit`` 0.5)
     - 1.044
     - 1.039

At today's sizes the FAI_X2 chain is 4 % slower than the kit's, so ``chain_beats_kit`` is missed and stands in ``signoff/pending`` until FAI_X2 is sized for the chain. ``tests/test_kit_chain_sta.py`` times the kit chain in OpenSTA with the kit's tt Liberty. The kit's Liberty gives each pin a capacitance range, whose top OpenSTA takes on a max path, so the test reads a copy without the ranges. It printed 128.95 and 106.88 ps a bit against the bench's 113.55 and 93.33 ps (0.88 and 0.87), and with the file as it is 140.1 and 118.2 ps.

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
