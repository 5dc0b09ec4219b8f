# dp12t

dp12t is a datapath cell library for IHP SG13G2 on a 12-track row (5.04 um high, 0.48 um site). Its core is the 28-transistor mirror full adder FA_X2 and its variant without output inverters, FAI_X2, with multiplexers, tri-state drivers, an inverter, a buffer, tie cells, a tap cell and fillers around it. Every cell is generated from the project's own sources, lclayout where it can place and route the cell and klayout.db where it cannot, and signed off with the kit's DRC and LVS.

## Build and test

On a fresh machine, two commands do all the set-up:

```
make        # Python packages into build/venv, the lclayout technology file, every cell's GDS and LEF
make test   # make, the unit tests, then signoff run signoff/dp12t.toml, then signoff/pending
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

## Layout

| Folder | Contents |
|---|---|
| `dp12t/` | cell table, row template, layout finishing, LEF writer, checks |
| `cells/` | hand-written CDL schematics |
| `layout/` | generator sources and `generate.py` |
| `tech/` | lclayout technology file and its generator |
| `lef/` | committed LEF views, site and routing tracks |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | row template and cell table, design-review table |
| `tests/` | unit tests, `cases/` (project inputs), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |

`make update-views` copies rebuilt LEF and the rebuilt technology file over the committed ones. Commit them after any change to a generator source, the template or the kit's rules, because `signoff run` compares the committed views with the rebuilt ones.
