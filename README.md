# Ipvane

Ipvane is a set of KLayout QA decks for IHP SG13G2 cell libraries. The decks check what the kit's own DRC and LVS decks leave out: the row template, pin access, tap distance, guard rings, and the circuit rules of differential Cascode Voltage Switch Logic (CVSL). You prove the decks on a tall-row library of our own, with 5.04 um rows, which is built from source and signed off in every CI run.

The library holds the tap `ipv_tap`, the fill cells `ipv_fill_1` and `ipv_fill_2`, the inverter `ipv_inv_8` and the buffer `ipv_buf_16`, whose NMOS lie in guard rings, the CVSL differential buffer `ipv_dbuf_2` and the clocked CVSL 4-way XOR `ipv_dxor4_1`. The decks are not built yet. Everything of the specification that is not built or not met stands as a row in `signoff/pending`, which every run prints.

## Set-up

You need a machine of the project's `chip` kind, which carries Magic, KLayout, ngspice, netgen, OpenSTA, Yosys, OpenROAD-flow-scripts, the IHP SG13G2 kit and `signoff`. Set three variables before you run anything. The build stops with a message when one is unset.

| Variable | What it names |
|---|---|
| `PDK_ROOT` | The folder that holds `ihp-sg13g2` |
| `PYTHON_EXE` | A Python 3.11 with the `klayout` module |
| `FLOW_HOME` | The flow folder of OpenROAD-flow-scripts, for the routed block |

Then these commands do the work.

| Command | What it does |
|---|---|
| `make` | Builds the library and the routed block from source and signs them off |
| `make test` | Builds and characterises the library, runs the tests, places and routes the block, signs off, runs the constraint bench, prints the pending list and each step's wall time |
| `make block` | Places and routes the block of every row cell, times it at both corners, measures its tap distance and writes its report under `build/block/` |
| `make constraints` | Measures the setup and pulse widths of `ipv_dxor4_1` again with its own bench, compares them with the Liberty and writes its report under `build/` |
| `make keeper` | Measures the energy per cycle of `ipv_dxor4_1` that flows through its feedback PMOS T1 and T2, with its report under `build/` |
| `make views` | Copies the rebuilt LEF and Liberty over the committed ones and writes the Verilog delays, after you have read the difference |
| `make reports` | Signs off, then rewrites every report in `reports/` from fresh runs, the block's among them. Commit first, because each report names the clean commit that made it |

`make test` needs pytest and the `liberty-parser` package. CI installs both with `bash .ci/run`, which then calls `make test`.

## Sign-off

The project needs the `signoff` command, which judges what the build made: the kit's DRC, abutment in every flip, LVS, extraction, LEF, Liberty, the specification's benches and its goals. `make` and `make test` run `signoff run signoff/ipvane.toml` whole and fail when it fails. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed has a row in `signoff/pending`, and nothing is released while that list holds a row.

## The row

The row template `templates/ipvane_tall.toml` is the specification of the row. Every generator and deck reads its numbers from there, and `ipvane/template.py` converts each length to integer nanometres once. A value off the manufacturing grid, a missing key or a garbled file stops the reader with the file and key named.

## The library

`cells/cells.toml` lists every cell of the specification with its class, its nearest kit cell and its state. Each built cell has a generator in `cells/`, a CDL netlist in `cells/cdl/` written from the circuit, a Verilog model in `cells/verilog/`, and a committed LEF in `lef/`. The Liberty files in `lib/` hold both Liberty corners on one slew axis.

| Cell | Function | Ports | State |
|---|---|---|---|
| `ipv_tap` | NWell and substrate ties, two sites wide | VDD, VSS | built |
| `ipv_fill_1`, `ipv_fill_2` | Fill of one and two sites, with the substrate tie. The block's filler pass puts them in every gap | VDD, VSS | built |
| `ipv_inv_8` | Y = !A, NMOS in a guard ring, drive of `sg13g2_inv_8` | A, Y, VDD, VSS | built |
| `ipv_buf_16` | X = A, two ringed stages, drive of `sg13g2_buf_16` | A, X, VDD, VSS | built |
| `ipv_dbuf_2` | CVSL differential buffer, Q = A and QB = AB on legal inputs | A, AB, Q, QB, VDD, VSS | built |
| `ipv_dxor4_1` | Clocked CVSL 4-way XOR, Q = PC & (A ^ B ^ C ^ D) | A, AB, B, BB, C, CB, D, DB, PC, Q, QB, VDD, VSS | built |

`doc/cells.rst` describes the row, the cells, their views and benches, and `doc/block.rst` the routed block. `reports/fo4.md` and `reports/area.md` hold the figures of the last recorded sign-off run beside the kit's cells, and `reports/block.md` those of its routed block.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ipvane/` | Template reader and kit layer numbers |
| `templates/` | Row templates |
| `cells/` | Generators, the ringed stage, Magic wrapper, LEF writer, manifest, CDL and Verilog |
| `char/` | Characteriser of static and clocked cells, Liberty writer and the Verilog delay writer |
| `lef/` | Committed LEF, written by `python -m cells.lef` |
| `lib/` | Committed Liberty at both Liberty corners, written by `python -m char.liberty`, and the timing constraints that a block's SDC sources |
| `block/` | The routed block: netlist, constraints, flow settings, track and tap scripts, its timing script, the tap measurement and the report |
| `benches/` | ngspice decks that `signoff` runs at every corner, the energy measurement that reads their waveforms, and the report script |
| `reports/` | FO4 and area tables of a sign-off run, written by `benches/report.py`, the reports of the sizing sweep, the constraint bench and the keeper bench of `ipv_dxor4_1`, and the routed block's report, each naming the commit and command that made it |
| `signoff/` | Sign-off configuration, specification and the pending list |
| `tests/` | pytest suites, with the project's own test inputs in `tests/cases/` |
| `doc/` | Cell guide, block guide, rule reference and design review |

Everything generated goes to `build/`, which git ignores.
