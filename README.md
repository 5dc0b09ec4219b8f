# dp12t

dp12t is a datapath cell library for IHP SG13G2 on a 12-track row (5.04 um high, 0.48 um site). Its core is the 28-transistor mirror full adder FA_X2 and its variant without output inverters, FAI_X2, with multiplexers, tri-state drivers, an inverter, a buffer, tie cells, a tap cell, an antenna diode and fillers around it. Every cell is generated from the project's own sources, lclayout where it can place and route the cell and klayout.db where it cannot, and signed off with the kit's DRC and LVS.

## Build and test

On a fresh machine, two commands do all the set-up:

```
make        # Python packages into build/venv, the lclayout technology file, every cell's GDS, LEF, Liberty and Verilog
make test   # make, the unit tests, proofs, drive check, routed block and gate-level test, then signoff run signoff/dp12t.toml, then signoff/pending
```

`.ci/run` installs the system packages the build uses (make, patch, Python 3.13 with venv) and calls `make test` with an empty HOME. `make test` runs its steps in turn and prints each one's wall time against its budget, in lines that begin `step:`, and lists them again at the end:

| Step | Budget on 2 cores |
|---|---|
| set-up (`.ci/run`) | 180 s |
| layouts and views | 60 s |
| extraction and characterisation | 1500 s |
| routed block | 360 s |
| unit, proof, drive and gate-level tests | 300 s |
| `signoff run` | 840 s |
| bench delays against the Liberty | 60 s |

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS, extraction, LEF, abutment and originality checks, and the characterisation checks as they come |
| KLayout, Magic, Netgen, ngspice | called by `signoff`; KLayout's Python module also merges the block's GDS |
| OpenROAD | places and routes the block of `block/flow.tcl` (`make block`) |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the Verilog models' compile test and the block's gate-level test |
| IHP SG13G2 under `$PDK_ROOT` | rule values for the technology file, device models, DRC and LVS decks |
| Python 3.13 | the venv; lclayout's layouts repeat from run to run only on Python 3.12 or later |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list in `signoff/pending`, which `make test` prints. Each row there names a check, cell, fault, bench or benchmark that is not met or not built yet, with its reason.

The Python packages are pinned in `requirements.txt`. lclayout 0.0.18 runs with KLayout 0.29.12, because KLayout 0.30 changed a conversion that lclayout's notch filling uses.

## Characterisation

`make models` extracts every cell with `signoff extract`, so the characteriser reads exactly the netlists that sign-off simulates, and runs ngspice on them at the two corners of the locked limits (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C with worst-case resistors and capacitors). One ngspice process with one thread sweeps all 7 slews by 7 loads of an arc, in its own folder under `build/characterise/`, and as many arcs run at once as `nproc` gives. Delays are taken at 50 %, slews from 20 % to 80 %, and the input is a straight ramp. The loads are 1, 4, 10, 24, 55, 130 and 300 fF times the cell's drive.

### Wire resistance

The plan extracts every logic cell with wire resistance (`parasitics = "rc"`), but `signoff extract` refuses the resistance extraction of every dp12t logic cell. dp12t's cells are tapless, so the NWell under the PMOS devices touches nothing inside a cell. signoff's capacitance-only path names that well VDD, as the row's TAP will tie it, while its resistance path leaves the well as a net of its own and stops with "Magic changed the circuit: ... port VDD lacks 14 sg13_lv_pmos body". The configuration therefore keeps every cell capacitance-only, the kit's cells in the benches included, and the row `tool:pex:rc` in `signoff/pending` holds the item open.

`python -m dp12t.rcx CELL` (`make rcx`) stands in. It runs Magic's resistance extraction on the cell's GDS itself, ties the NWell to VDD and the substrate to VSS, takes the capacitors from Magic's capacitance-only run of the same cell, and writes `build/rcx/CELL.spice`. It fails if the devices, their sizes and connections or the total capacitance differ from the capacitance-only run. Magic writes a coupling capacitor under 1 aF as 0, so both runs leave such capacitors out (`ext2spice cthresh 0.001`), and the reader refuses any resistor or capacitor that is not above zero. `tests/test_rc_against_liberty.py` simulates one table point of two arcs on both netlists and requires the committed tt Liberty, which comes from the capacitance-only netlists, to lie within the `arcs` check's bound (5 % or 2 ps) of the rc netlist too. At commit 03fad3b, with every wide source and drain filled with contacts, it printed:

| Arc at tt, 96.6 ps input | Load | Liberty (c) | ngspice on c | ngspice on rc |
|---|---|---|---|---|
| FA_X2 CI to CO rise, A=1 B=0 | 20 fF | 135.73 ps | 135.68 ps | 136.85 ps |
| FA_X2 CI to CO fall, A=1 B=0 | 20 fF | 170.30 ps | 170.33 ps | 171.86 ps |
| INV_X4 A to Y rise | 40 fF | 76.56 ps | 76.54 ps | 77.01 ps |
| INV_X4 A to Y fall | 40 fF | 71.24 ps | 71.34 ps | 72.08 ps |

Wire resistance adds 0.6 to 1.0 % here. Until commit 6355e29 every source and drain had one contact. The same test printed these INV_X4 figures at that commit, and the same point after the contacts were filled:

| INV_X4 A to Y at tt, 96.6 ps input, 40 fF | ngspice on c | ngspice on rc | rc extraction of INV_X4 |
|---|---|---|---|
| one contact a node (6355e29), rise / fall | 76.37 / 71.20 ps | 77.13 / 72.02 ps | 10 diffusion contacts, 191 ohm and 1.965 fF in all |
| contacts filled (03fad3b), rise / fall | 76.54 / 71.34 ps | 77.01 / 72.08 ps | 19 diffusion contacts, 127 ohm and 2.239 fF in all |

The filled columns take a third of the resistance out of INV_X4, and their Metal1 adds 0.27 fF of wiring. On the signoff netlist, which has no resistance, INV_X4 is therefore 0.2 % slower. On the rc netlist the rise is 0.16 % faster and the fall 0.08 % slower. With one contact a node, a hand estimate of 15 ohm of poly from A to the gates times their 10.9 fF and 9.6 ohm from the drains to Y times the load gave 0.44 to 0.56 ps of the 0.76 to 0.82 ps that wire resistance added, and the contacts to the rails, about 7 ohm each, gave the rest. FA_X2's carry path slows by 1.3 to 1.4 % on the signoff netlist and 0.9 to 1.2 % on the rc netlist, where its extraction went from 781 to 594 ohm and from 10.51 to 12.24 fF in all. The characteriser, run on the rc netlists at commit 47b5edf, gave 77.15 and 71.88 ps for INV_X4 at the same point, with one contact a node.

The characterisation of all eight cells at tt and ss on 2 workers took 960 s of wall time on the capacitance-only netlists and 817 s on the rc netlists, on 19 December 2026 with other simulations sharing the machine, so the two times differ by noise more than by the netlists. ngspice time for FA_X2 and INV_X4 at tt was 434 s on the capacitance-only netlists and 470 s on the rc netlists. In `.ci/run` at commit 571c85a, alone on 2 cores, the characterisation of the committed Liberty took 667 s of wall time, 56 % of its 20 minutes, with FAI_X2's SN runs taken apart from its CON runs (20 runs a corner for FAI_X2 where there were 14). In `.ci/run` at commit 511321d, pinned to 2 cores, the 102 runs took 467 s of wall time, 39 % of the budget, and at commit 38dc38d, with FAI_X2 resized and every wide diffusion contacted, 469 s. At commit 24c1ed8, on a clean clone pinned to 2 cores, the step took 552 s of its 1500 s.

### Tables

An arc whose output depends on a side input gets one table for each side state with its `when`, and its unconditioned table holds the greatest delay and slew of those states at each point. Leakage is given for every input state, and pin capacitance for rising and falling inputs. EINV_X4's ZN capacitance is measured with the driver off. Its EN to ZN fall delay is negative at the slowest input slew and the lightest loads (-0.174 ns at tt in the committed Liberty), because ZN starts to fall before a 2.5 ns EN ramp reaches 50 %. Its disable time runs from EN's 50 % point until the driver's current has fallen to 10 % of its starting value, with ZN held 10 % off its rail through 1 ohm, because signoff does not simulate disable arcs.

Each `rise_power` and `fall_power` table holds half of the energy that VDD delivers over one rise and one fall of the output at that point, less C V^2 of the load, so both tables of an arc are equal. The supply charge of a single edge includes gate charge that the other edge returns to VDD. Booked on its own edge, as in the tt Liberty committed at a29dffe, INV_X4's energy at its first table point (18.6 ps, 4 fF) was 13.33 fJ on the rise and -3.98 fJ on the fall. The kit's cells split their energy about evenly between the edges, so the even split keeps dp12t's figures comparable with theirs, and the rise-plus-fall total is unchanged. Toggles that move no output are booked the same way on the input pin. EINV_X4's enable arcs carry the energy of the enabling edge only, because the disabling edge is not characterised.

Leakage in each input state is the power drawn from VDD plus the power drawn from the input sources that hold that state, so gate current counts. For INV_X4 with A high at tt, `test_inv_x4_leakage_against_second_simulation` prints 216.1 pW from VDD and 97.93 pW from the input source, and the tt Liberty gives 314.057 pW.

FAI_X2's SN stage switches only after CON, so SN's delay depends on the load on CON as well as on its own. SN's tables are taken with CON at 15 fF, one FAI_X2 CI (10.0 fF at tt) and 5 fF of wire (about 29 um at the 0.173 fF/um that OpenROAD's IHP platform sets for signal wires), and CON's `max_capacitance` is the same 15 fF, so OpenSTA flags any heavier use of CON. Taken with CON at the table's top load of 0.6 pF, every sum path would carry more than 2 ns of CI to CON. CON's own tables are taken with CON swept as usual. `tests/test_fai_sum_load.py` compares SN's tables with a second simulation at two table points, and one sum delay of a simulated three-bit ripple with OpenSTA's figure on the same netlist.

The characteriser prints the ngspice time of each cell and corner and its total scaled to 2 cores. It writes each Liberty file under a temporary name and keeps it only if the project's Liberty reader accepts it. `python -m dp12t.liberty FILE` runs that reader on its own. It refuses any group or attribute that the writer does not write, units and thresholds other than the writer's, a number that is garbled or not finite, a negative slew, capacitance, area, leakage or index, and a delay earlier than the start of its input ramp. It also holds every cell to the form that the writer gives it. Every output needs a function and a `max_capacitance` above zero, and for each input that its function or `three_state` follows, one arc of each kind without a `when` (combinational, or `three_state_enable` and `three_state_disable`). Each arc carries all four delay tables and a `timing_sense` that agrees with the function or `three_state` where its `when` holds. Every input needs its capacitances and `max_transition`, and carries no function, `three_state` or timing. Functions, three-state conditions and `when` conditions must parse and may name only the cell's inputs. Only a cell without an output may be `dont_use` or `dont_touch`, and it must then be both. Only a cell without pins may be `is_filler_cell`, and every area must be above zero. A cell of the cell table (`dp12t/cells.py`) must have exactly the table's pins, directions and `three_state`, and is `is_filler_cell` exactly when its LEF class is `CORE SPACER`. Its function is not compared with the table's, because the Verilog model takes its logic from the table and the gate-level entry of the MUX2_X4 swap fault writes that model from a patched table beside the committed Liberty. A cell under any other name is held to the general rules only. `dp12t.verilog` reads its Liberty file through this reader and fails on any cell that it writes and the file lacks, TAP and the fillers included. `dp12t.verilog` then writes `verilog/CELL.v` with a `specify` block whose delays are the tt Liberty's entries at one table point, named in each file's header. TAP, FILL1 and FILL2 are area-only cells in the Liberty, and the bench `benches/no_logic.sp` holds the current each draws between the rails to 1 nA in place of the logic and arcs checks. ANTENNA, the diode of the block's antenna repair, has an input and no output: its Liberty cell gives its area and A's capacitance and is `dont_use`, and its Verilog model is an empty module with the input. The kit's diode model carries a transit time of 0.7 us, on which ngspice's transient steps stall, so A's capacitance is the mean of its small-signal capacitance at 13 biases across the swing, which is its charge over the swing. The same bench holds the current that ANTENNA draws with A at VDD to 1 nA: 0.089 nA at tt and 0.680 nA at ss in `signoff run` of `.ci/run` at commit e34fc7c, most of it the soft breakdown term of the kit's model. The carry benches `benches/fa_carry.sp`, `fai_carry.sp` and `carry_chain.sp` hold the adders' carry rows at tt and ss, and `doc/carry.rst` gives their figures.

`python -m dp12t.sweep` (`make sweep` for the schematic pass) sized FAI_X2 for the carry chain. It draws each point with FAI_X2's own generator, runs `carry_chain`, `fai_carry`, the 16-bit ripple `benches/ripple16.sp` and the CI load `benches/fai_ci_load.sp` on the schematic or on the point's extraction, and characterises the points named with `--sta` to time the same ripple (`benches/ripple16.v`) in OpenSTA. It is not part of `make test`: its extracted pass at commit 5664be3 took 23 minutes on 8 cores. `doc/carry.rst` gives the rule that chose FAI_X2's sizes and the tables, which are kept in `doc/sweep/`. `tests/test_sweep.py` checks the rule, the readers and that the drawn sizes are the committed table's choice, and compares the chosen row's 16-bit path with the sum of its own bench figures and its CI load with the tt Liberty. The sweep writes its tables with Python's csv module, which quotes a field that holds a comma, and its reader refuses a row whose fields do not match the header, a repeated header or point, and a figure that is not a finite number. It refuses `--netlist` and `--extract` on one point, a point given twice, a point outside `--points`, an option without names, an output folder under a file and a missing `signoff`, `ngspice` or `sta` before it writes anything.

## Checks of the project's own

`signoff run` judges what it lists in `signoff help`, and no more. Where it leaves a figure out or judges it loosely, a test of the project stands in, as the table shows. Each runs in `make test`.

| What signoff leaves open | What stands in |
|---|---|
| `arcs` compares each table with ngspice but passed an unconditioned table that held the fastest side state | `test_unconditioned_arc_is_the_slowest_state` on the characteriser's merge, and `test_committed_unconditioned_tables_are_the_slowest_state` on both committed Liberty files, which require each unconditioned table to be the greatest of its side states at every point |
| `arcs` allows a factor of 1.35 on pin capacitance, so rise and fall capacitance exchanged pass it | `test_einv_x4_en_capacitance_against_second_simulation` compares EINV_X4 EN's rise and fall capacitance at tt with a deck written apart from the characteriser, within 3 %, where the two edges differ by 8 % |
| `lvs` passes a cell whose schematic and layout lost the same finger, and no check ties a drive name to its output stage | `python -m dp12t.drive` takes each output's weakest pull-down and pull-up over every input state from the CDL, in units of the kit's `_1` inverter, and requires the drive in the cell table within 5 %. The CDL's `.SUBCKT` line must hold exactly the cell table's pins and the rails. The cell table can instead hold an output to the strengths of single paths or to a floor. A path's strength is its weakest over the input states that its condition selects, and in each of those states no other chain of devices may join the output to the rail. It must lie within 5 % of the table. A floor is a strength that the output's weakest state must reach. FAI_X2's CON is held to its CI path, CI in series with A or B where A and B differ, and to its generate pair, A and B in series where CI's device is off. Its CON and SN must each reach X0.333 on the pull-down and the pull-up, because a weaker stage needs more than the characteriser's settle window at ss and 600 fF. The X2 of its name still scales its table loads |
| `arcs` compares only the rise-plus-fall energy and leakage within a factor of 1.35, and does not simulate disable arcs | INV_X4's energy and leakage are compared with second simulations within 3 %, and EINV_X4's disable time within 3 % or 2 ps, in `tests/test_characterise_figures.py` |
| `pex` cannot extract a tapless logic cell with wire resistance (row `tool:pex:rc`) | `dp12t.rcx` extracts the logic cells with wire resistance, and `tests/test_rc_against_liberty.py` holds the tt Liberty within 5 % or 2 ps of the rc netlist at one point of FA_X2 CI to CO and INV_X4 A to Y |
| `arcs` loads CON with SN's table load, so it cannot judge SN's tables, which are taken with CON at 15 fF (row `dp12t:arcs:FAI_X2/*-SN*`) | `tests/test_fai_sum_load.py` simulates CI to SN with CON at 15 fF at two table points within 3 %, and compares one sum delay of a three-bit ripple with OpenSTA within 5 % or 2 ps |
| `lef` does not judge antenna data | `tests/test_lef.py` compares the LEF writer's `ANTENNAGATEAREA` of MUX2_X4 D0 and INV_X4 A and `ANTENNADIFFAREA` of INV_X4 Y and ANTENNA A with hand figures from the drawn sizes, checks the rounding to four places at its half-unit edge, and traces the nets of a drawn one-gate case. The writer refuses a GDS whose labels do not fit the cell: two labels on one pin shape, a pin whose shapes lie on unconnected nets or share a net with another pin, a logic input that reaches no gate, an output that reaches no drain, and an antenna cell's input that reaches no diode. It checks every output path before it reads a GDS and writes nothing unless every file of the run can be made. `layout/generate.py` refuses a layout whose pin labels are not exactly the cell table's pins and the rails |
| `arcs` does not simulate ANTENNA, whose bench stands in | `test_antenna_capacitance_against_hand_calculation` integrates the kit's diode equations over the swing with the extracted wiring and holds the Liberty's A capacitance within 3 % |
| `routed` does not check antennas | the block flow fails if `check_antennas` finds a violating net after its rounds of repair, and `tests/test_block_flow.py` runs the long-route case, whose violation one ANTENNA repairs |
| the kit chain's per-bit delay in `carry_chain` has no second method | `tests/test_kit_chain_sta.py` times the same kit chain in OpenSTA with the kit's tt Liberty and compares it with the bench within 20 % |
| `spec` reads only the ratios of `fa_carry` and `fai_carry`, so a delay that moves within a ratio's room passes (FAI_X2's A to CON fall scaled by 0.8 moved only stretch rows before the binding `fai_ci_margin_*` rows) | `python -m dp12t.bench_delays` (`make bench-delays`), the step after `signoff run`, checks that `report.json` records a finished `spec` check of the benches as they stand, reads FA_X2's `ci_fall_ab10_ps` and FAI_X2's `a_fall_bc10_ps` from that run's logs at tt and ss, and requires each within 10 % of the committed Liberty at the bench's printed input slew and the next bit's CI capacitance. `report.json` holds no printed figure, so the run logs under `build/signoff/dp12t/spec/` are read. In `.ci/run` at commit 24c1ed8 the ratios of bench to Liberty were 1.006 and 1.080 at tt and 1.007 and 1.079 at ss, FA_X2 first. With the patch of the fault `fai_carry_a_fall_scaled` applied to the benches and views of that commit, `signoff run --only spec` failed `fai_ci_margin_fall` at 0.973 and this step read the FAI_X2 ratio as 0.864 at tt and 0.863 at ss |

Planted bugs for these stand in `tests/faults/`, and the tests apply them to a copy.

## Block

`block/dp12t_block.v` is an 8-bit adder built from the library's cells, with a bypass to b and two bus drivers. `make block` places and routes it with OpenROAD (`block/flow.tcl`), which first runs the Liberty reader on the Liberty file and stops if any instance, TAP, filler or ANTENNA has no Liberty cell, and merges the cells' GDS into `build/block/dp12t_block.gds`, and `signoff run` judges that layout in its `routed` check. Every signal pin of the LEF carries its antenna data, and after detailed routing the flow runs `check_antennas`, repairs a violating net with ANTENNA diodes, routes again and fails if a net still violates. Before the floorplan the flow stops if ANTENNA's LEF does not give it exactly one pin besides the rails, an input with antenna diffusion area, or if a signal pin of a cell in the netlist has no antenna area in its LEF (an input without gate area, an output without diffusion area), because `check_antennas` passes the nets of such a pin unchecked. OpenROAD's Tcl interface cannot return a pin's antenna areas, so the check writes the cell's library back out as LEF with `odb::write_macro_lef` and reads the areas from that text. `doc/block.rst` is the guide to placing and routing with dp12t and gives the block's figures.

`make gate-level` runs `block/gate_level.sh` on the source netlist and on the routed netlist that OpenROAD writes. The runner compiles the netlist with the committed models of `verilog/` and their path delays (`iverilog -g2012 -gspecify`), and compares it with the behavioural model `block/dp12t_block_model.v` over a fixed list of directed vectors and a fixed count of random vectors from a fixed seed. Each vector is sampled well after the slowest path has settled, and an output that moves later than the slowest path allows fails. Both times are derived in `block/dp12t_block_tb.v`. The testbench never raises oe_y and oe_a together, and it releases the bus for one sample time before the other driver takes it. A mismatch, an X or Z on y, co or an enabled bus, or a bus that is not released prints a line that begins `gate-level:` and fails the run. You can give the runner `--netlist FILE`, `--models DIR` and `--output DIR` (default `build/block`). The simulation stops after 120 s and the runner then reports a time-out.

## Layout

| Folder | Contents |
|---|---|
| `dp12t/` | cell table, row template, layout finishing, contact filling, LEF writer with antenna data, proofs, drive check, own rc extraction, characteriser, Liberty and Verilog writers, FAI_X2 sizing sweep |
| `cells/` | hand-written CDL schematics |
| `layout/` | generator sources and `generate.py` |
| `tech/` | lclayout technology file and its generator |
| `lef/` | committed LEF views, site and routing tracks |
| `lib/`, `verilog/` | committed Liberty at tt and ss, Verilog models |
| `benches/` | signoff benches, and the sweep's 16-bit ripple and CI load benches |
| `block/` | the routed block: netlist, OpenROAD flow, GDS merge, behavioural model, gate-level testbench and runner |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | row template and cell table, design-review table, carry-chain figures and the sizing sweep's tables (`sweep/`), placing and routing (`block.rst`) |
| `tests/` | unit tests, `cases/` (project inputs), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |

`make update-views` copies the rebuilt LEF, Liberty, Verilog and technology file over the committed ones. Commit them after any change to a generator source, the template or the kit's rules, because `signoff run` compares the committed views with the rebuilt ones.
