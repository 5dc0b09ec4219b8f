Row template
============

Every dp12t cell sits on one row of 5.04 um with a Metal1 rail on each edge. The NWell, pSD and diffusion edges are the same in every cell, so any two cells abut in any order and flip. Rows alternate in orientation and share their rails, so the NWell of one row meets the NWell of the flipped row above it across the VDD rail.

The values below are the ones the generators draw. They are defined once, in ``dp12t/template.py``, and every generator and check reads them from there. Each passed the kit's DRC in ``signoff run`` on TAP, FILL1, FILL2 and INV_X4, alone and abutted.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Item
     - Value
     - Reason and kit rule
   * - Row height
     - 5.04 um
     - 12 Metal1 tracks of 0.42 um, the kit's Metal1 pitch.
   * - Site
     - ``dp12t_site``, 0.48 x 5.04 um, SYMMETRY Y
     - The kit's Metal2 pitch, so every site has one vertical track.
   * - Rails
     - Metal1, 0.60 um, centred on y = 0 (VSS) and y = 5.04 (VDD)
     - Wide for the supply current of the X8 cells. Pins and other Metal1 keep 0.22 um from a rail (M1.e).
   * - Metal1 signal tracks
     - y = 0.84 + 0.42 k, k = 0 to 8
     - M1.a 0.16 um and M1.b 0.18 um fit within the 0.42 um pitch.
   * - Metal2 tracks
     - x = 0.24 + 0.48 k
     - Site centres. ``lef/dp12t_tracks.tcl`` gives them to OpenROAD.
   * - Pins
     - Metal1 bar 0.26 um high on a signal track, reaching two or more Metal2 tracks
     - A Via1 of 0.19 um (V1.a) with 0.05 um of Metal1 beyond it along the bar (V1.c1). Bars keep 0.09 um from the cell sides.
   * - Metal2 in a cell
     - none
     - lclayout routes on poly and Metal1 only, and the block's router owns Metal2.
   * - NMOS diffusion band
     - y = 0.50 to 1.86
     - lclayout aligns NMOS to the bottom of the band (``transistor_offset_y``). The top keeps pSD.j (0.30 um to pSD) and NW.d (0.31 um to NWell).
   * - PMOS diffusion band
     - y = 2.96 to 4.56
     - Holds the 1.60 um carry PMOS of the adders. lclayout ends its PMOS at 4.54 um, 0.50 um below the VDD rail's centre. pSD encloses the band by pSD.c (0.18 um) and NWell by NW.c (0.31 um).
   * - NWell
     - y = 2.40 to 5.43, 0.24 um beyond both sides
     - Ends 0.39 um above the VDD rail, so the N+ tie under the rail has NW.e (0.24 um) in a lone TAP. The side extension gives the same enclosure at a row end.
   * - pSD
     - y = 2.40 to 4.86, 0.07 um beyond both sides
     - Stops 0.03 um below the N+ tie (pSD.d1). The side extension keeps pSD.c at a row end.
   * - Diffusion to the cell side
     - 0.11 um or more
     - Two abutted cells keep Act.b (0.21 um) between their diffusions.
   * - Gate pitch
     - 0.51 um
     - Gat.a 0.13 um plus a 0.16 um contact (Cnt.a) with Cnt.f 0.11 um on each side. Cells are rounded up to whole sites after routing.
   * - Outline
     - prBoundary (189/4), the cell's size
     -
   * - Ties
     - none in logic cells
     - TAP has an N+ tie under VDD (Activ 4.89 to 5.19 outside pSD) and a P+ tie under VSS (Activ -0.15 to 0.15 in a pSD patch of -0.18 to 0.18, pSD.c1 0.03 um).
   * - Tie contacts
     - one a tie, on a site edge
     - The rows above and below share the tie band and may be shifted by any number of sites, so every tie contact lies on the same 0.48 um lattice. Two contacts a tie, centred in the cell, overlapped into bars when the rows were shifted by one site (CntB.a1, CntB.b, CntB.b2 in the abutment check).
   * - Tap spacing
     - no diffusion over 20 um from a tie (LU.a, LU.b)
     - In a block, ``tapcell -distance 17`` with TAP as endcap.

Changes from the plan
---------------------

The pSD patch of the substrate tie is 0.18 um around its Activ, the kit's pSD.c1 of 0.03 um, where the plan gave no value. TAP takes one contact a tie instead of a row of them, for the abutment reason in the table.

Generators
----------

``layout/generate.py CELL`` builds ``build/gds/CELL.gds`` from the generator source ``layout/CELL.py``, or from another source given with ``--source FILE`` while a cell is drawn. A source sets ``GENERATOR`` to ``lclayout`` or ``klayout.db``, and the step stops before it writes anything if the source, the output path or the hash seed is wrong. lclayout's work files go to ``lclayout/CELL`` beside the output.

For lclayout, the source holds the layout netlist, the committed placement and the pin bars. The layout netlist names its devices ``nmos`` and ``pmos``, because lclayout takes every model that does not start with ``n`` for PMOS and would read the kit's ``sg13_lv_nmos`` as PMOS. lclayout runs with the committed placement, ``PYTHONHASHSEED=0`` and 50 router iterations, and the step fails if lclayout does not finish. The finishing step in ``dp12t/finish.py`` then keeps lclayout's Activ, GatPoly, Cont and Metal1, widens the cell to whole sites with the devices centred, and draws the outline, the NWell and pSD bands, the rails and a pin bar for every signal pin. A pin bar that misses its net, comes within 0.18 um of another net or 0.22 um of a rail, or reaches a cell side stops the build.

lclayout puts a ``None`` field into the hash of each transistor. Before Python 3.12 the hash of ``None`` follows its address, so the same placement and seed gave a different routing from run to run under Python 3.11. The build uses Python 3.13, where the layout repeats exactly. Under another hash seed the routing still differs (``tests/test_hash_seed.py``, a listed miss), so the seed stays pinned.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Transistors
     - Generator
     - Nearest kit cell (um2)
   * - FA_X2
     - CO = MAJ(A, B, CI), S = A ^ B ^ CI
     - 20
     - 48.384
     - 32 (28 transistors, inverters of 2 fingers)
     - klayout.db
     - sg13g2_and2_1, two sg13g2_xor2_1 and sg13g2_a21o_1 (50.803)
   * - FAI_X2
     - CON = !MAJ(A, B, CI), SN = !(A ^ B ^ CI)
     - 16
     - 38.707
     - 28 (24 transistors, partners of 2 fingers)
     - klayout.db
     - as FA_X2 (50.803)
   * - MUX2_X4
     - X = S ? D1 : D0
     - 12
     - 29.030
     - 18
     - klayout.db
     - sg13g2_mux2_2 (19.958)
   * - EINV_X4
     - ZN = !A while EN is high, floating while EN is low
     - 14
     - 33.869
     - 26
     - klayout.db
     - sg13g2_einvn_4 (23.587)
   * - INV_X4
     - Y = !A
     - 6
     - 14.515
     - 8
     - lclayout, 4 fingers
     - sg13g2_inv_4 (10.886)
   * - TAP
     - NWell and substrate ties, also the endcap
     - 2
     - 4.838
     - 0
     - klayout.db
     - none
   * - ANTENNA
     - N+ diode from A to the substrate (0.74 by 1.36 um, the kit's dantenna), for antenna repair; substrate tie under VSS
     - 2
     - 4.838
     - 0 (1 diode)
     - klayout.db
     - sg13g2_antennanp (5.443), 3.78 um high
   * - FILL1
     - filler
     - 1
     - 2.419
     - 0
     - klayout.db
     - sg13g2_fill_1 (1.814)
   * - FILL2
     - filler
     - 2
     - 4.838
     - 0
     - klayout.db
     - sg13g2_fill_2 (3.629)

The areas are the ``CELL.area_um2`` figures of ``signoff run``. lclayout places and routes INV_X4 in about 2 s. TAP and the fillers carry no devices, so they are drawn with klayout.db from the template alone. ANTENNA is drawn the same way: its diode is the NMOS band across the cell inside the side keep-out, with Recog.diode 0.02 um around it as the kit's sg13g2_antennanp draws it, eight contacts and a Metal1 pin over the whole diode that crosses both Metal2 tracks of the cell. Its anode is the substrate, so it carries TAP's P+ tie under VSS (``draw_substrate_tie`` in ``dp12t/template.py``); without it the lone cell's LVS found the anode on an untied substrate. Its LEF is ``CLASS CORE ANTENNACELL`` with ``ANTENNADIFFAREA 1.0064`` on A, about half of sg13g2_antennanp's 2.0154 um2 of two diodes.

Full adders
-----------

FA_X2 and FAI_X2 are drawn with klayout.db from the transistor rows and wiring helpers in ``dp12t/draw.py``. FA_X2 has two diffusion strips. The left strip holds the CO inverter and the carry stage in the order B A CI A B, with the CON drain between CI and the second A, and the right strip holds the sum stage in the order CI B A CON A B CI and the S inverter. The break between the strips costs one gate pitch, so FA_X2 takes 20 sites where a single strip would take 19.

FAI_X2 is sized for the carry chain (doc/carry.rst) and drawn as one unbroken strip of 14 gates, B A B A CI A B on the carry side and B A CI CON A B CI on the sum side. Each partner of the CI device (A and B in series with CI) is two fingers of 1.36/1.60 um, the widest that the diffusion bands hold, so the four partner fingers share three n_ci drains and two VSS sources. The carry side starts with an n_ci drain and ends on a VSS source, which the sum side shares. FAI_X2's generator source takes its transistor widths from one table (``SIZES``), and the sizing sweep draws each of its points through the same ``draw`` function.

A, B and CI are horizontal Metal1 buses between the diffusions that contact every gate of their net. Over the carry stage the 1.20 um CI NMOS and 1.60 um PMOS leave room for gate contact centres between 1.92 and 2.74 um only, so the buses run at 1.96, 2.30 and 2.64 um there and step up to the signal tracks at 2.10, 2.52 and 2.94 um, B first and CI last, each at least 0.34 um after the bus above it. The buses span both stages, so no Metal1 strap can join the N and P drains of CON or SN inside them. In FA_X2 the N drain reaches the CO inverter's gate from below and the P drain reaches it from above, and the gate poly, widened between the two contacts, joins them. The S inverter's gate joins the SN drains in the same way. This puts about six squares of gate poly and two gate contacts between the N and P drains of CON and of SN, which an extraction without resistance leaves out. In FAI_X2, Metal1 straps just beyond the ends of the diffusion join CON at the left and SN at the right, and the n_ci drains are bridged over the partners' VSS sources at 0.99 um and the p_ci drains over their VDD sources at 3.49 um. Neither cell has Metal2.

Every contacted source and drain of every cell holds as many contacts as the kit's Cont rules and the cell's own wiring allow. ``dp12t/contacts.py`` adds them in ``layout/generate.py`` after the cell is drawn, in a column at the 0.34 um contact pitch from the contact that the drawing placed and in rows across that column where the junction is wide enough, covered by a Metal1 bar that keeps the kit's Metal1 space to every other shape. A tie under a rail keeps its contacts on site edges, because the rows above and below share the tie band and may be shifted by any number of sites. Across a column of five or more contacts the rows keep to four places, because a larger array needs the kit's wider Cnt.b1 spacing. The filler tries the column first and the row first and keeps the order that places more. ``generate.py`` prints each cell's count, before and after, and what the Cont rules alone would allow on the grid of each drawn contact where no wire crossed.

The PMOS of both cells end at 4.56 um, the top of the template's band, because the 1.60 um carry PMOS needs the whole band. The lclayout cells end theirs at 4.54 um, and the two abut cleanly.

Every pin reaches two Metal2 tracks. In FAI_X2, B and CI share track 12 on different Metal1 tracks, 2.94 and 2.10 um, and every other pin has its own two. The tracks are numbered from the left, as in ``PINS``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Track y (um)
     - Metal2 tracks
   * - FA_X2
     - A, B, CI
     - 2.52, 2.94, 2.10
     - 12-13, 14-15, 10-11
   * - FA_X2
     - CO, S
     - 2.52, 2.52
     - 0-1, 18-19
   * - FAI_X2
     - A, B, CI
     - 2.52, 2.94, 2.10
     - 9-10, 11-12, 12-13
   * - FAI_X2
     - CON, SN
     - 1.26, 1.26
     - 6-7, 14-15

lclayout was tried first, with the committed technology file and ``PYTHONHASHSEED=0``, on the aligned trail B A CI A B CI B A CON A B CI CON CON SN SN for FA_X2 and on the same trail without the four inverter columns for FAI_X2. No run routed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Signal router
     - Iterations
     - Time
     - Result
   * - FA_X2
     - Dijkstra
     - 50
     - about 35 s
     - no route within the iterations
   * - FA_X2
     - Dijkstra
     - 200
     - 125 s
     - no route within the iterations
   * - FA_X2
     - approximate Steiner
     - 50
     - 125 s
     - no route within the iterations
   * - FAI_X2
     - Dijkstra
     - 100
     - 45 s
     - no route within the iterations

In that trail the CON drain sits inside the span of the A, B and CI gates, and the SN drain inside the span of A, B and CI in the sum stage. Any Metal1 strap from an N drain to its P drain therefore cuts every input wire, while lclayout's grid gives the inputs only the tracks at 2.10 and 2.52 um over the carry stage. A 200-iteration run also takes too much of the 3 minutes that CI gives all layouts, so the cells are drawn instead.

MUX2_X4 and EINV_X4
-------------------

MUX2_X4 and EINV_X4 are drawn with klayout.db. Each generator source keeps its layout netlist and its finger order in lclayout's placement form, and the drawing reads the finger widths and the gate columns from them. Gates sit 0.51 um apart across a contacted node and 0.31 um apart across a stack node, which needs no contact, and an empty column is a diffusion break. The source then passes its raw cell to the finishing step in ``dp12t/finish.py``, so the rails, wells, outline and pin bars are drawn and checked as for an lclayout cell. Neither cell has Metal2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Transistors
     - Output stage, NMOS/PMOS (um)
   * - MUX2_X4
     - 12
     - 29.030
     - 18
     - inverter, 4 fingers of 0.74/1.12
   * - EINV_X4
     - 14
     - 33.869
     - 26
     - 6 stacks of two a side, fingers of 0.99/1.50

MUX2_X4 inverts S in the cell. Two clocked inverters drive the shared node XN, one passing D0 while S is low and one passing D1 while S is high, and a four-finger inverter drives X. Each data input then loads one gate pair and reaches X in two stages, with the 18 transistors of the kit's sg13g2_mux2_2.

An AOI22 with the dual pull-up needs as many transistors. In every unbroken finger order, though, either its XN drains fall on different columns in the two rows, and the strap between them passes a data gate that is then left with no room for a contact, or an internal node lands at both ends of a row.

The clocked inverters use the widths of the kit's ``_1`` inverter, 0.74/1.12 um a device, close to the 0.74/1.00 um of the kit's mux2 cells. Before extraction, with 40 fF on X, devices of 1.00/1.50 um cut the D0 to X delay by about 11 %, but they add a third to the D0 load and leave the gap between the rows too short for the select crossover.

In that crossover S changes columns in poly and SN in Metal1 through the middle column. The mux stage ends in XN on both sides, so the select inverter and the output fingers stand on diffusion of their own, and the break beside the output carries the XN riser clear of every gate contact.

EINV_X4 makes ENB with an inverter of 0.74/1.12 um. Each side has six stacks of two, with the enable device on the rail and the A device on ZN.

The pull-up conducts only while A is low and the pull-down only while A is high, so ZN is never driven from both rails. While EN switches, skew between EN and ENB only shifts the moment the network that A selects starts or stops conducting, and A still holds the other one off. With EN low both enable devices are off and ZN floats as a true three-state output. On the side whose A device is off as well, two off devices in series hold the leakage down.

A sits next to ZN, as in the kit's einvn cells, because the enable device then holds the stack node at the rail when A switches, and only ZN has to move.

A stack of two needs twice the width for the strength of one device, so X4 asks 5.92 um of NMOS and 8.96 um of PMOS a device. Six fingers of 0.99/1.50 um give 5.94/9.00 um in 12 gate columns, where fingers of 0.74/1.12 um would take 16. The NMOS stops at 0.99 um because 1.00 um lifts the EN contacts to 0.17 um from the A pin bar. On the extracted netlist at tt, with 60 fF on the output, ZN falls as fast as the output of INV_X4 and rises about 12 % slower.

D0 and S share Metal2 track 2 at different heights. Every other pin has Metal2 tracks of its own.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Track y (um)
     - Metal2 tracks
   * - MUX2_X4
     - D0, S, D1, X
     - 2.10, 2.94, 2.94, 2.52
     - 1-2, 2-3, 5-6, 8-10
   * - EINV_X4
     - A, EN, ZN
     - 2.10, 1.68, 3.36
     - 2-4, 9-11, 5-7

lclayout was tried first, with the committed technology file, ``PYTHONHASHSEED=0`` and 50 router iterations.

.. list-table::
   :header-rows: 1

   * - Cell
     - Placements
     - Routed
     - Time a run
     - Result
   * - MUX2_X4, clocked inverters of 0.74/1.12 um
     - 30
     - 18
     - 6 to 20 s
     - no pin bars for D0, D1 and S together
   * - MUX2_X4, clocked inverters of 1.00/1.50 um
     - 5
     - 0
     - 19 to 28 s
     - no route within the iterations
   * - EINV_X4
     - 1
     - 0
     - 35 s
     - no route within the iterations

In every routed MUX2_X4 the gate contacts of D0, D1 and S sat among the wires between the rows, and no Metal1 track beside them had a free span of two Metal2 tracks, so the finishing step could place a bar for at most one of the three. Empty columns beside the inputs did not change that. EINV_X4 puts the ZN straps, the EN, A and ENB wires and six split enable columns into the same gap, and lclayout's uniform 0.51 um gate pitch would also make its rows 1.2 um longer than the drawn ones.
