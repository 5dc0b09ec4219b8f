Design review
=============

The plan was reviewed before any design work. Each finding below keeps the number it has in the review of the architecture, with the failing case shown there, its severity, the fix and the test or run that covers it. A finding whose cover is a later step of the plan names that step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pSD over the whole PMOS half made TAP's NWell tie P+, so no cell tied the NWell (LU.a on every PMOS).
     - high
     - pSD ends at 4.86 um and NWell at 5.43 um in every cell. TAP has an N+ tie under VDD outside pSD and a P+ tie under VSS in its own pSD patch.
     - The drc and abutment checks of ``signoff run`` in CI pass for TAP, INV_X4, FILL1 and FILL2, so they report no LU.a, LU.b or NW.e item.
   * - 2
     - lclayout's routing depended on Python's hash seed, so a rebuild could differ from the committed LEF.
     - high
     - Placements are committed and lclayout runs with ``PYTHONHASHSEED=0``. The venv uses Python 3.13, because under 3.11 the routing also changed from run to run (``None`` hashes by address there).
     - ``tests/test_hash_seed.py`` rebuilds INV_X4 twice and compares the GDS bytes. Its second case, seeds 1 and 2, fails and is a listed miss, so the seed stays pinned. The rebuilt check compares the committed LEF.
   * - 3
     - lclayout's default placer does not finish FA_X2, and its other placements cannot be contacted.
     - high
     - Every placement is committed in its generator source, and CI never searches. The layout step fails if lclayout does not finish.
     - ``layout/generate.py`` prints lclayout's time for each cell in CI, and INV_X4's placement is committed. lclayout did not route FA_X2 or FAI_X2 within 50 to 200 iterations (doc/template.rst, Full adders), so both are drawn with klayout.db and no placement search runs at all. The ``goals`` check holds FA_X2 to 50.8032 um2.
   * - 4
     - Alternating FA_X2 and FAI_X2 computed wrong carries.
     - high
     - A ripple chain is FAI_X2 on every bit, with A and B inverted on odd bits.
     - Step 8 (synthesis comparison): an exhaustive 4-bit case and an equivalence proof of each mapped benchmark.
   * - 5
     - FAI_X2 sized to FA_X2's output strength was larger than two kit adders.
     - high
     - FAI_X2 has FA_X2's stage sizes without the output inverters.
     - FAI_X2 kept FA_X2's stage sizes at 15 sites and 36.288 um2 until it was sized for the carry chain (findings 20 and 21). It is now 16 sites and 38.707 um2, the ``FAI_X2.area_um2`` figure of ``signoff run``, still below the kit's 50.803 um2 adder. The ripple adder's area follows in step 8.
   * - 6
     - The block configuration could not replace the platform's site and tie cells.
     - high
     - The block is placed and routed by OpenROAD directly, with ``block/flow.tcl``, which names ``dp12t_site`` and loads no kit cell. The OpenROAD-flow-scripts platform configuration, with ``override export`` of the site and the tie and buffer cells, follows in step 10, once BUF_X8, TIEHI and TIELO exist.
     - The ``routed`` check of ``signoff run`` on ``build/block/dp12t_block.odb`` and its GDS, which passed at commit 348b4c4 with 224 instances, no detailed-route violation and 876 devices matching in LVS (doc/block.rst).
   * - 7
     - Datasheets made from signoff's report formed a loop with the rebuilt check.
     - high
     - Datasheets are made from the cell table, the Liberty, the LEF and the kit's Liberty.
     - Step 9 (datasheets).
   * - 8
     - Characterisation did not fit its CI budget.
     - high
     - One ngspice process an arc, arcs in parallel, no repeated side states.
     - ``dp12t.characterise`` prints its ngspice time per cell and corner in CI and scales the total to 2 cores. For the five central cells at tt and ss this was 670 s of ngspice time, 88 s of wall time on 8 workers and about 335 s on 2 cores, 28 % of the 20 minutes (``make test``, 8 cores).
   * - 9
     - The carry ratio had no margin at the planned sizes.
     - medium
     - Binding rows at 0.98, stretch rows at 0.90. Every input of the measured cell is driven by a neighbouring cell's output at one slew.
     - ``benches/fa_carry.sp`` in ``signoff run``, rows ``ci_faster_rise`` and ``ci_faster_fall`` at tt and ss. The ratios are in doc/carry.rst with the run that made them.
   * - 10
     - The FA_X2 area goal was below the kit's own area.
     - medium
     - The goal is 50.8032 um2.
     - The goals check of ``signoff run``: FA_X2 is 48.384 um2, 0.952 of the kit's adder.
   * - 11
     - OpenROAD's tap distance is half the pitch, and a cell at a row end had pSD 0.105 um from its diffusion.
     - medium
     - Diffusion stays 0.11 um from the sides, NWell extends 0.24 um and pSD 0.07 um beyond them. The block uses ``tapcell -distance 17``.
     - ``tests/test_template.py`` reads every built GDS and checks these edges, with cases just past each limit. In the routed block, TAP stands at both ends of every row and at most 32.6 um apart within a row, so no diffusion is more than about 17 um from a tie, and the ``routed`` check found no DRC violation at commit 5dfd623 (doc/block.rst).
   * - 12
     - The CI-outermost fault's build ran characterisation, which refuses the faulty layout.
     - medium
     - The fault's build regenerates FA_X2's GDS only, with ``layout/generate.py``.
     - The ``faults`` check of ``signoff run``: ``ci_outermost_lvs`` is caught by ``lvs:FA_X2``, and the spec entries by the ``fa_carry`` rows they break (doc/carry.rst).
   * - 13
     - MUX2_X4 cannot match the kit's mux2_1 area.
     - medium
     - None now. Smaller drives follow where the comparison loses area.
     - Step 8 (misses list).
   * - 14
     - lclayout reads every kit transistor as PMOS and has no input for pin positions.
     - high
     - Layout netlists name devices ``nmos`` and ``pmos``, and the finishing step draws pin bars that two Metal2 tracks reach.
     - ``tests/test_fingers.py`` loads each layout netlist as lclayout does and compares its NMOS and PMOS counts and sizes with the CDL, for INV_X4 and for the netlists that FA_X2's and FAI_X2's drawings write. The lvs and lef checks of ``signoff run`` judge the devices and pins.
   * - 15
     - SN's tables taken with CON at its 0.6 pF max_capacitance would add more than 2 ns of CI to CON to every sum path.
     - high
     - CON's max_capacitance is 15 fF, one FAI_X2 CI and 5 fF of wire, and SN's tables are taken with CON held at exactly that load. signoff's ``arcs`` loads CON like SN, so its SN items stand in a pending row whose reason starts with 'tool:'.
     - ``tests/test_fai_sum_load.py``: SN's tables against a second simulation with CON at 15 fF at two table points (within 3 %), and CI to SN of a three-bit FAI_X2 ripple in ngspice against OpenSTA on the same netlist (within 5 % or 2 ps).
   * - 17
     - Antenna data without a diode cell repairs nothing. No dp12t LEF carried antenna data, so ``check_antennas`` found no violation on a MUX2_X4 D0 routed about 590 um on Metal3. With D0's gate area of 0.2418 um2 added by hand, the cumulative Metal3 ratio was 493 against 200, and the kit's sg13g2_antennanp, 3.78 um high, cannot share a dp12t row, so ``repair_antennas`` had no diode.
     - medium
     - ``dp12t/lef.py`` gives every signal pin its antenna data from the finished GDS. ANTENNA, an N+ diode of 1.0064 um2 on the NMOS band with a substrate tie under VSS, LEF ``CLASS CORE ANTENNACELL``, is the block flow's diode. After detailed routing the flow checks antennas, repairs with ANTENNA, routes again and fails if a net still violates (doc/block.rst).
     - ``tests/test_lef.py`` with hand figures of MUX2_X4 D0, INV_X4 A and Y and ANTENNA A. ``tests/test_block_flow.py::test_long_route_is_repaired`` at commit e34fc7c: d0's cumulative Metal3 ratio 485.9 against 200 before repair, one ANTENNA on d0, no violating net after. ``signoff run`` in ``.ci/run`` at commit e34fc7c: ANTENNA passes drc, lvs, lef, abutment and original, the routed block holds it, and the ``antenna_leakage`` row of the ``no_logic`` bench reads 0.680 nA at ss (0.089 nA at tt) against 1 nA.
   * - 18
     - The MUX2_X4 swap fault's patch touches the cell table, on which the Liberty and every extraction depend, so a build of the gate-level test's models re-extracted every cell, and ``signoff extract`` refuses the swapped MUX2_X4.
     - medium
     - Two entries on one patch, ``tests/faults/mux2_s_d0_swap.patch``. The LVS entry's build remakes MUX2_X4's GDS only. The gate-level entry's build writes MUX2_X4's Verilog model from the patched cell table and the committed tt Liberty, and its command is the gate-level test, which has no dependency on the models step.
     - The ``faults`` check of ``signoff run``: ``mux2_s_d0_swap_lvs`` is caught by ``lvs:MUX2_X4`` and ``mux2_s_d0_swap_gate_level`` by the line ``gate-level: MISMATCH`` of ``block/gate_level.sh``, in the run at commit 2ea6551.
   * - 20
     - The wider FAI_X2 points of the plan do not fit 15 sites. Partners at 1.5 and 2 times the first sizes (1.8 and 2.4 um NMOS, 2.4 and 3.2 um PMOS) pass the 1.36 and 1.60 um diffusion bands, so each takes two fingers, 14 gate columns, and the sweep that proposed them never drew a point.
     - medium
     - ``python -m dp12t.sweep`` takes the sites of every point from FAI_X2's own generator source, draws each point that it extracts, runs the kit's DRC deck on it and lists a point that fails as not drawn. FAI_X2 is one strip of 14 gates, 16 sites and 38.707 um2. With partners of one finger it would be 12 gates and 14 sites, but no such point met the ratio of 0.85.
     - The sweep's tables in doc/carry.rst, with the sites of every point, from the runs at commit 03fad3b, and the ``carry_chain`` rows of ``signoff run`` at commit 348b4c4, ratio 0.786 at tt and 0.786 at ss.
   * - 21
     - A sum stage halved again cannot be characterised. CON and CI sum devices of 0.185/0.28 um bring SN's weakest state from X0.333 to X0.125, which needs about 92 ns to settle at ss and 600 fF against the characteriser's 62.4 ns window, and CI to SN at 20 fF would double unseen.
     - high
     - SN and CON keep X0.333 or stronger on the pull-down and the pull-up. CON is held as well because the generate pair alone drives it where A equals B, and the sweep's generate PMOS of 0.53 and 0.40 um took CON to X0.237 and X0.179. ``python -m dp12t.drive`` checks both floors on the CDL, the sweep lists a point below a floor as not run, and ``carry_chain`` prints CI to SN of bit 4.
     - ``python -m dp12t.drive`` in ``make test`` (FAI_X2 CON X0.810 and X0.642, SN X0.333 and X0.333), every FAI_X2 run at ss and 600 fF settling in its window in the characterisation of ``.ci/run``, and the ``ci_sn_rise_ps`` and ``ci_sn_fall_ps`` lines of ``carry_chain`` in ``signoff run`` at commit 348b4c4.
   * - 24
     - The characterisation budget is full before the synthesis step. 51 ngspice runs a corner become about 80 with the core cells, and signoff's ``arcs`` re-simulates about 144 ``when`` groups a corner against 61, while the time of ``signoff run`` was recorded nowhere.
     - medium
     - ``make test`` prints the wall time of each step against its budget in lines that begin ``step:``, and ``.ci/run`` prints the set-up time. The step that adds MUX4_X2 measures characterisation and ``signoff run`` on 2 cores and cuts repeated work until both fit, never an arc, a corner or a check.
     - The step lines of ``.ci/run`` on a clean clone of commit 511321d, pinned to 2 cores: set-up 38 s (budget 180 s), layouts and views 4 s (180 s), extraction and characterisation 477 s (1200 s), routed block 7 s (360 s), unit, proof, drive and gate-level tests 135 s (120 s, over by 15 s), ``signoff run`` 199 s (1200 s), 860 s in all. At commit 38dc38d the same steps took 39, 4, 479, 12, 150 and 238 s, 922 s in all, with the unit step 30 s over its budget (row ``plan:budget:unit_tests`` in ``signoff/pending`` while the step is over the 300 s of finding 29). At commit e34fc7c, with ANTENNA and the antenna tests, they took 63, 6, 793, 21, 247 and 260 s, 1390 s in all, the unit step 127 s over its budget.
   * - 29
     - The budget does not hold the core cells and a fast corner. The characterisation took 793 s on 2 cores at commit e34fc7c and 469 s at 38dc38d at the same size. Scaled to about 80 runs a corner, the slower run gives about 1240 s against the 20-minute row, and a fast corner adds about 620 s of characterisation and 310 s of sign-off, where those rows had 362 s spare.
     - medium
     - ``make test`` holds its steps to the changed plan: layouts and views 60 s, extraction and characterisation 1500 s, routed block 360 s (with the flow-scripts platform run once it exists), unit, proof, drive and gate-level tests 300 s, ``signoff run`` 840 s. The fast corner enters CI only after repeated work is cut and the total is measured within 60 minutes on 2 cores, and is otherwise a listed miss.
     - The step lines of ``.ci/run`` on a clean clone of commit 24c1ed8 with an empty HOME, pinned to 2 cores: set-up 48 s, layouts and views 5 s, extraction and characterisation 552 s, routed block 11 s, unit, proof, drive and gate-level tests 262 s, ``signoff run`` 263 s, bench delays 2 s, 1143 s in all, every step within its budget. At commit 0ff40de, pinned the same way, they took 76, 9, 852, 22, 356, 457 and 3 s, 1775 s in all, the unit step 56 s over its budget. The step that adds MUX4_X2 and the fast corner's step read the same lines again.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave the case below. It was simulated on the extracted FAI_X2 at tt before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - FAI_X2's SN switches only after CON, but its tables were taken with CON carrying SN's own load, so SN's delay in a chain did not follow the tables. With A high, B low, a 96.6 ps CI edge and 20 fF on SN, CI to SN was 283.8/311.1 ps (rise/fall) with CON at 15 fF and 303.3/343.9 ps with CON at 20 fF, which the tables committed at c80d4e0 gave as 303.4/344.1 ps.
     - high
     - As finding 15: SN's tables with CON held at 15 fF, which is also CON's max_capacitance.
     - As finding 15. The ripple check gives CI0 to SN1 of 344.9/359.9 ps in ngspice and 337.0/352.4 ps in OpenSTA (``tests/test_fai_sum_load.py`` at commit cf74925).

