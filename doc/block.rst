Placing and routing with dp12t
==============================

dp12t cells are 5.04 um high on a 0.48 um site, so they need a floorplan of their own and never share a row with the kit's 3.78 um cells. ``block/flow.tcl`` places and routes a small block of every row cell in OpenROAD, and you can start a design of your own from it. Run it from the project's root with ``make block``, which also merges the cells' GDS into the routed layout.

Files to read
-------------

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``
     - the kit's layers, vias and rules, read first
   * - ``lef/dp12t_site.lef``
     - the site ``dp12t_site``, 0.48 by 5.04 um
   * - ``lef/CELL.lef``
     - one abstract a cell
   * - ``lib/dp12t_tt_1p20V_25C.lib``, ``lib/dp12t_ss_1p08V_125C.lib``
     - timing and power at tt and ss
   * - ``verilog/CELL.v``
     - models with ``specify`` delays from the tt Liberty, for gate-level simulation
   * - ``lef/dp12t_tracks.tcl``
     - ``make_tracks`` for Metal1 to Metal5

``make block`` reads the LEFs that ``make views`` has just written in ``build/lef``. They equal the committed ones, which the ``rebuilt`` check of ``signoff run`` compares.

Floorplan and power
-------------------

Make the floorplan with ``initialize_floorplan -site dp12t_site`` and then source ``lef/dp12t_tracks.tcl``. The vertical tracks are on the 0.48 um site pitch, through the middle of every site, and the horizontal ones on the kit's 0.42 um pitch.

The cells have no well ties, so TAP must be placed in every row. ``tapcell -distance 17 -tapcell_master TAP -endcap_master TAP`` puts TAP at both ends of each row and the rest in a checkerboard, at most 34 um apart within a row, which keeps every diffusion within the kit's 20 um of a tie (LU.a, LU.b). TAP is 2 sites wide and ties the NWell under VDD and the substrate under VSS.

Each cell carries its supplies in 0.60 um Metal1 rails on its top and bottom edges, half outside the cell, so that flipped rows share them. Follow them with ``add_pdn_stripe -layer Metal1 -width 0.60 -followpins`` and strap them on TopMetal1, above the signal layers:

.. code-block:: tcl

   add_global_connection -net VDD -pin_pattern {^VDD$} -power
   add_global_connection -net VSS -pin_pattern {^VSS$} -ground
   global_connect
   set_voltage_domain -power VDD -ground VSS
   define_pdn_grid -name core -pins {TopMetal1}
   add_pdn_stripe -grid core -layer Metal1 -width 0.60 -followpins
   add_pdn_stripe -grid core -layer TopMetal1 -width 1.80 -pitch 20.0 -offset 5.0
   add_pdn_connect -grid core -layers {Metal1 TopMetal1}
   pdngen

Placement and routing
---------------------

Place the pins with ``place_pins -hor_layers Metal3 -ver_layers Metal2``. Global and detailed placement and ``check_placement`` run with their defaults. Route signals on Metal2 to Metal5 with ``set_routing_layers -signal Metal2-Metal5``, because the cells use Metal1 inside. This OpenROAD refuses ``detailed_route -bottom_routing_layer``, so set the layers before ``global_route``. The flow routes on a fixed 2 threads. Fill the gaps with ``filler_placement {FILL1 FILL2}`` after routing.

Before OpenROAD reads the Liberty file, the flow runs the project's Liberty reader on it (``python -m dp12t.liberty``, with the interpreter that ``PYTHON`` names), because OpenSTA reads a garbled number such as ``0.20x6138`` without a word. After ``link_design`` it requires a Liberty cell for every instance and for TAP, FILL1, FILL2 and ANTENNA, because OpenROAD only warns of a LEF master without one (ORD-2011). The flow stops with an error if any cell is left unplaced or detailed routing leaves any violation, and names the report of the violations. It deletes its old outputs first, so a flow that stops leaves none behind. The merge step, ``block/merge_gds.py``, reads the routed DEF with KLayout, takes each cell from its GDS in ``build/gds`` and writes ``build/block/dp12t_block.gds``. It uses the layer map of OpenROAD-flow-scripts' IHP platform for the routing layers.

Antenna repair
--------------

Every signal pin of the cells' LEF carries its antenna data under ``ANTENNAMODEL OXIDE1``, as the kit's cell LEF does: ``ANTENNAGATEAREA`` on an input, the GatPoly over Activ on the pin's net, and ``ANTENNADIFFAREA`` on an output, the net's Activ outside GatPoly, which is its drains. ``dp12t/lef.py`` traces each net through Activ, GatPoly, Cont, Metal1, Via1 and Metal2 of the finished GDS and writes each area to four places. MUX2_X4's D0, for example, reaches one inverter of 0.74 and 1.12 um at L = 0.13 um, 0.2418 um2, and INV_X4's Y has two drain strips of each type, 0.38 um across, 1.4136 um2.

The kit's rule on every metal is a cumulative ratio of metal area to gate area of 200, which rises to 3200 once the net has 0.16 um2 of diffusion and then along the kit's line to 2,000,000 at 100 um2. Without data OpenROAD sees no dp12t input as a gate and finds no violation however long a wire is. With data it needs a diode that fits the row: the kit's sg13g2_antennanp is 3.78 um high. ANTENNA is the library's own, 2 sites wide: an N+ diode of 0.74 by 1.36 um (the kit's dantenna, ``ANTENNADIFFAREA 1.0064``) on the NMOS band with a substrate tie under VSS, LEF ``CLASS CORE ANTENNACELL``, ``dont_use`` in the Liberty. One ANTENNA raises a net's limit to about 20,100.

After detailed routing the flow runs ``check_antennas``. Where a net violates, it runs ``repair_antennas ANTENNA -diode_only``, connects the new diodes' rails, routes again and checks again, for at most 3 rounds (``BLOCK_ANTENNA_ROUNDS``). It stops with an error if the repair inserts no diode or a net still violates after the last round. The repair takes diodes only and no jumpers to higher metal, so each repaired net shows its diode. The first check's report is ``build/block/dp12t_block_antenna.rpt`` and the later ones ``dp12t_block_antenna_repaired.rpt``.

``tests/cases/block/long_route.v`` with ``long_route_floorplan.tcl`` is a case for this: a die 600 um wide with MUX2_X4's D0 pin at one end and its other pins at the other, so d0 runs about 580 um on Metal3. ``tests/test_block_flow.py`` runs ``block/flow.tcl`` on it with one round of repair, ``BLOCK_VERILOG``, ``BLOCK_TOP`` and ``BLOCK_FLOORPLAN`` naming the case's netlist, top module and floorplan. In that test, run on the flow and views of commit e34fc7c, d0's cumulative Metal3 ratio was 485.9 against 200 before repair, one ANTENNA was placed beside the mux on d0, and the check after found no violating net. The test also holds check_antennas' partial Metal3 ratio within 3 % of a hand figure, d0's Metal3 in the DEF at 0.20 um wide over 0.2418 um2: 586.32 um gave 485.0 against 485.32 in the same run. With ANTENNA's diffusion area cut to 0.001 um2 in a copy of its LEF, the round runs out and the flow fails, and without the area the flow stops before the floorplan.

A missing area would make this check pass a violating net, because ``check_antennas`` counts no gate on an input without ``ANTENNAGATEAREA``. With every ``ANTENNA`` line removed from the logic cells' LEFs, the long-route case exited 0 with no violating net. The flow therefore checks, after ``link_design`` and before the floorplan, that every signal pin of every cell in the netlist has its area (gate area on an input, diffusion area on an output, ANTENNA's own input aside), and that ANTENNA's LEF gives it one input with diffusion area. Either fault stops the flow with one error line that names the pins or the LEF, where OpenROAD would otherwise stop inside ``repair_antennas`` with a Tcl error of its own. OpenROAD's Tcl interface cannot return a pin's antenna areas, so the check writes the cell's library back out as LEF (``odb::write_macro_lef``) into a temporary file and reads the areas there.

The example block routes with no violating net, so its repair inserts nothing. Its netlist places one ANTENNA on ``bypass``, which reaches all eight muxes, so that the routed block and the ``routed`` check hold the cell.

The example block
-----------------

``block/dp12t_block.v`` is an 8-bit adder with a bypass and a bus port. Bit 0 is FA_X2, so the carry input comes straight from a port. Bits 1 to 7 are FAI_X2, whose outputs are inverted, so the carry changes polarity at each bit. The odd bits take true operands and give an inverted sum, which INV_X4 restores, and the even bits take operands inverted by INV_X4 and give a true sum. INV_X4 also restores the carry out.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``a[7:0]``, ``b[7:0]``, ``ci``
     - in
     - operands and carry in
   * - ``bypass``
     - in
     - ``y`` takes ``b`` in place of the sum
   * - ``oe_y``, ``oe_a``
     - in
     - drive ``~y`` or ``~a`` onto ``bus``; never both high
   * - ``y[7:0]``, ``co``
     - out
     - sum or bypass (MUX2_X4), carry out
   * - ``bus[7:0]``
     - out, three-state
     - EINV_X4 drivers, high impedance with both enables low

The flow is run at about 60 % utilisation of the logic cells. ``make gate-level`` simulates the source netlist and the routed netlist that OpenROAD writes, with the models of ``verilog/`` and their path delays, against the behavioural model ``block/dp12t_block_model.v``. It applies 29 directed vectors and 4000 random ones from a fixed seed, samples each 10 ns after it is applied and fails on any mismatch, on an X or Z on a driven output and on any output that still moves after 4.0 ns, the slowest path's 3.492 ns of model delays with some margin. Both netlists passed in ``.ci/run`` at commit e34fc7c, with the ANTENNA on ``bypass``, and the latest output change was 3.246 ns after its vector.

Results
-------

These figures come from ``make block`` at commit e34fc7c and ``signoff run signoff/dp12t.toml`` in ``.ci/run`` at the same commit, on 20 December 2026, with the ANTENNA on ``bypass``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - instances
     - 219: 43 logic cells, 1 ANTENNA, 29 TAP, 146 fillers
   * - rows
     - 9 rows of 95 sites
   * - core area
     - 2068.4 um2
   * - utilisation
     - 68 % with TAP and ANTENNA, before the fillers (1398 um2)
   * - wire length
     - 1735 um: 703 um on Metal2, 1033 um on Metal3, summed from the routed DEF
   * - half-perimeter wire length after detailed placement
     - 1670 um, the lower bound of the routed length
   * - vias
     - 284: 146 Via1, 138 Via2, for 143 signal pins of the logic cells and ANTENNA
   * - antenna check
     - no violating net, so the repair inserted no diode
   * - detailed-route violations
     - 0
   * - ``routed`` check
     - passed: every row cell as now drawn, no violation in the kit's DRC deck, LVS with 877 devices matching
   * - flow and merge time
     - 21 s on 6 cores, with the clean-clone ``.ci/run`` sharing the machine

The ``routed`` check does not judge the block's timing, antennas or metal density. The flow's own ``check_antennas`` stands in for antennas, and nothing yet for timing or density.
