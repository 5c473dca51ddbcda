# Ipvane

Ipvane is a set of KLayout QA decks for IHP SG13G2 cell libraries. The decks check what the kit's own DRC and LVS decks leave out: the row template, pin access, tap distance, guard rings, and the circuit rules of differential Cascode Voltage Switch Logic (CVSL). You prove the decks on a tall-row library of our own, with 5.04 um rows, which is built from source and signed off in every CI run.

This release holds the foundation of both products. The library has the tap `ipv_tap`, the inverter `ipv_inv_8` and the buffer `ipv_buf_16`, whose NMOS lie in guard rings, and the first CVSL cell, the differential buffer `ipv_dbuf_2`. The decks are not built yet. What is not built stands as a row in `signoff/pending`, which every run prints.

## Set-up

You need a machine of the project's `chip` kind, which carries Magic, KLayout, ngspice, netgen, the IHP SG13G2 kit under `$PDK_ROOT`, a Python 3.11 with the `klayout` module in `$PYTHON_EXE`, and `signoff`. Then two commands do all the work.

| Command | What it does |
|---|---|
| `make` | Builds the library from source and signs it off |
| `make test` | Builds and characterises the library, runs the tests, signs off, prints the pending list and each step's wall time |

`make test` needs pytest and the `liberty-parser` package. CI installs both with `bash .ci/run`, which then calls `make test`. Every tool and package that the plan names is served on this kind of machine or by its registries, so none is replaced.

## Sign-off

The project needs the `signoff` command, which judges what the build made: the kit's DRC, abutment in every flip, LVS, extraction, LEF, Liberty and the specification's benches. `make` and `make test` run `signoff run signoff/ipvane.toml` whole and fail when it fails. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed has a row in `signoff/pending`, and nothing is released while that list holds a row.

## The row

The row template `templates/ipvane_tall.toml` is the specification of the row. Every generator and deck reads its numbers from there, and `ipvane/template.py` converts each length to integer nanometres once. A value off the manufacturing grid, a missing key or a garbled file stops the reader with the file and key named.

## The library

`cells/cells.toml` lists every cell of the specification with its class, its nearest kit cell and its state. Each built cell has a generator in `cells/`, a CDL netlist in `cells/cdl/` written from the circuit, a Verilog model in `cells/verilog/`, and a committed LEF in `lef/`.

| Cell | Function | Ports | State |
|---|---|---|---|
| `ipv_tap` | NWell and substrate ties, two sites wide, also the filler of the first block | VDD, VSS | built |
| `ipv_inv_8` | Y = !A, NMOS in a guard ring, drive of `sg13g2_inv_8` | A, Y, VDD, VSS | built |
| `ipv_buf_16` | X = A, two ringed stages, drive of `sg13g2_buf_16` | A, X, VDD, VSS | built |
| `ipv_dbuf_2` | CVSL differential buffer, Q = A and QB = AB on legal inputs | A, AB, Q, QB, VDD, VSS | built |

The generators ask Magic for each distinct transistor once and place it with `klayout.db`. The build writes flat GDS to `build/gds/` and LEF to `build/lef/`. The characteriser in `char/` simulates the extracted cells and writes Liberty at both Liberty corners to `build/lib/` (`make lib`, and `make lib JOBS=2` to hold it to two ngspice processes). After you have read a difference, `make views` copies the rebuilt LEF and Liberty over the committed files and writes the Verilog delays from the typical Liberty. Sign-off holds the committed views equal to the rebuilt ones.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ipvane/` | Template reader and kit layer numbers |
| `templates/` | Row templates |
| `cells/` | Generators, the ringed stage, Magic wrapper, LEF writer, manifest, CDL and Verilog |
| `char/` | Characteriser, Liberty writer and the Verilog delay writer |
| `lef/` | Committed LEF, written by `python -m cells.lef` |
| `lib/` | Committed Liberty at both Liberty corners, written by `python -m char.liberty` |
| `benches/` | ngspice decks that `signoff` runs at every corner, and the energy measurement that reads their waveforms |
| `signoff/` | Sign-off configuration, specification and the pending list |
| `tests/` | pytest suites |
| `doc/` | Cell description, rule reference and design review |

Everything generated goes to `build/`, which git ignores.
