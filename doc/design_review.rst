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
     - FAI_X2 keeps FA_X2's stage sizes (cells/FAI_X2.cdl) at 15 sites and 36.288 um2, the ``FAI_X2.area_um2`` figure of ``signoff run``. The ripple adder's area follows in step 8.
   * - 6
     - The block configuration could not replace the platform's site and tie cells.
     - high
     - The block sets them with ``override export``.
     - Step 6 (routed block).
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
     - Binding rows at 0.98, stretch rows at 0.90, carry stage sized on the extracted netlist.
     - Step 5 (``fa_carry`` at tt and ss).
   * - 10
     - The FA_X2 area goal was below the kit's own area.
     - medium
     - The goal is 50.8032 um2.
     - The goals check of ``signoff run``: FA_X2 is 48.384 um2, 0.952 of the kit's adder.
   * - 11
     - OpenROAD's tap distance is half the pitch, and a cell at a row end had pSD 0.105 um from its diffusion.
     - medium
     - Diffusion stays 0.11 um from the sides, NWell extends 0.24 um and pSD 0.07 um beyond them. The block uses ``tapcell -distance 17``.
     - ``tests/test_template.py`` reads every built GDS and checks these edges, with cases just past each limit. The block's taps follow in step 6.
   * - 12
     - The CI-outermost fault's build ran characterisation, which refuses the faulty layout.
     - medium
     - The fault's build regenerates FA_X2's GDS only.
     - Step 5 (the fault entries).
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
