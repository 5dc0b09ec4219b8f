# dp12t

dp12t is a datapath cell library for IHP SG13G2 on a 12-track row (5.04 um high, 0.48 um site). Its core is the 28-transistor mirror full adder FA_X2 and its variant without output inverters, FAI_X2, with multiplexers, tri-state drivers, an inverter, a buffer, tie cells, a tap cell and fillers around it. Every cell is generated from the project's own sources, lclayout where it can place and route the cell and klayout.db where it cannot, and signed off with the kit's DRC and LVS.

## Build and test

On a fresh machine, two commands do all the set-up:

```
make        # Python packages into build/venv, the lclayout technology file, every cell's GDS, LEF, Liberty and Verilog
make test   # make, the unit tests and proofs, then signoff run signoff/dp12t.toml, then signoff/pending
```

`.ci/run` installs the system packages the build uses (make, patch, Python 3.13 with venv) and calls `make test` with an empty HOME.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS, extraction, LEF, abutment and originality checks, and the characterisation checks as they come |
| KLayout, Magic, Netgen, ngspice | called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | rule values for the technology file, device models, DRC and LVS decks |
| Python 3.13 | the venv; lclayout's layouts repeat from run to run only on Python 3.12 or later |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list in `signoff/pending`, which `make test` prints. Each row there names a check, cell, fault, bench or benchmark that is not met or not built yet, with its reason.

The Python packages are pinned in `requirements.txt`. lclayout 0.0.18 runs with KLayout 0.29.12, because KLayout 0.30 changed a conversion that lclayout's notch filling uses.

## Characterisation

`make models` extracts every cell with `signoff extract`, so the characteriser reads exactly the netlists that sign-off simulates, and runs ngspice on them at the two corners of the locked limits (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C with worst-case resistors and capacitors). One ngspice process with one thread sweeps all 7 slews by 7 loads of an arc, in its own folder under `build/characterise/`, and as many arcs run at once as `nproc` gives. Delays are taken at 50 %, slews from 20 % to 80 %, and the input is a straight ramp. The loads are 1, 4, 10, 24, 55, 130 and 300 fF times the cell's drive.

An arc whose output depends on a side input gets one table for each side state with its `when`, and its unconditioned table holds the greatest delay and slew of those states at each point. Leakage is given for every input state, and pin capacitance for rising and falling inputs. EINV_X4's ZN capacitance is measured with the driver off. Its disable time runs from EN's 50 % point until the driver's current has fallen to 10 % of its starting value, with ZN held 10 % off its rail through 1 ohm, because signoff does not simulate disable arcs.

The characteriser prints the ngspice time of each cell and corner and its total scaled to 2 cores. `dp12t.verilog` then writes `verilog/CELL.v` with a `specify` block whose delays are the tt Liberty's entries at one table point, named in each file's header. TAP, FILL1 and FILL2 are area-only cells in the Liberty, and the bench `benches/no_logic.sp` holds the current each draws between the rails to 1 nA in place of the logic and arcs checks.

## Layout

| Folder | Contents |
|---|---|
| `dp12t/` | cell table, row template, layout finishing, LEF writer, proofs, characteriser, Liberty and Verilog writers |
| `cells/` | hand-written CDL schematics |
| `layout/` | generator sources and `generate.py` |
| `tech/` | lclayout technology file and its generator |
| `lef/` | committed LEF views, site and routing tracks |
| `lib/`, `verilog/` | committed Liberty at tt and ss, Verilog models |
| `benches/` | signoff benches |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | row template and cell table, design-review table |
| `tests/` | unit tests, `cases/` (project inputs), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |

`make update-views` copies the rebuilt LEF, Liberty, Verilog and technology file over the committed ones. Commit them after any change to a generator source, the template or the kit's rules, because `signoff run` compares the committed views with the rebuilt ones.
