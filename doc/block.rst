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

Before OpenROAD reads the Liberty file, the flow runs the project's Liberty reader on it (``python -m dp12t.liberty``, with the interpreter that ``PYTHON`` names), because OpenSTA reads a garbled number such as ``0.20x6138`` without a word. After ``link_design`` it requires a Liberty cell for every instance and for TAP, FILL1 and FILL2, because OpenROAD only warns of a LEF master without one (ORD-2011). The flow stops with an error if any cell is left unplaced or detailed routing leaves any violation, and names the report of the violations. It deletes its old outputs first, so a flow that stops leaves none behind. The merge step, ``block/merge_gds.py``, reads the routed DEF with KLayout, takes each cell from its GDS in ``build/gds`` and writes ``build/block/dp12t_block.gds``. It uses the layer map of OpenROAD-flow-scripts' IHP platform for the routing layers.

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

The flow is run at about 60 % utilisation of the logic cells. ``make gate-level`` simulates the source netlist and the routed netlist that OpenROAD writes, with the models of ``verilog/`` and their path delays, against the behavioural model ``block/dp12t_block_model.v``. It applies 29 directed vectors and 4000 random ones from a fixed seed, samples each 10 ns after it is applied and fails on any mismatch, on an X or Z on a driven output and on any output that still moves after 4.0 ns, the slowest path's 3.492 ns of model delays with some margin. Both netlists passed at commit 348b4c4, and the latest output change was 3.246 ns after its vector.

Results
-------

These figures come from ``make block`` and ``signoff run signoff/dp12t.toml`` at commit 348b4c4 on 20 December 2026, with FAI_X2 at 16 sites and every wide diffusion contacted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - instances
     - 224: 43 logic cells, 29 TAP, 152 fillers
   * - rows
     - 9 rows of 95 sites
   * - core area
     - 2068.4 um2
   * - utilisation
     - 67 % with TAP, before the fillers (1393 um2)
   * - wire length
     - 1913 um: 763 um on Metal2, 1149 um on Metal3
   * - half-perimeter wire length after detailed placement
     - 1839 um, the lower bound of the routed length
   * - vias
     - 287: 143 Via1, 144 Via2, for 142 signal pins of the logic cells
   * - detailed-route violations
     - 0
   * - ``routed`` check
     - passed: every row cell as now drawn, no violation in the kit's DRC deck, LVS with 876 devices matching
   * - flow and merge time
     - 12 s on 8 cores, with other simulations sharing the machine

The ``routed`` check does not judge the block's timing, antennas or metal density. The cells' LEF carries no antenna data yet, so OpenROAD finds no antenna violation on any net, and the block has no antenna repair.
