# Routed block

This file is generated. At commit 5a680c3, `make block` ran OpenROAD-flow-scripts on `block/` into `build/block/`, timed the routed block in OpenSTA at each Liberty corner with its extracted parasitics, and measured its tap distance. `$PYTHON_EXE -m block.report --build build/block` wrote this file from those results.

| Figure | Value |
|---|---|
| Core | 62.40 x 55.44 um, 130 sites by 11 rows |
| Die | 100.80 x 95.76 um |
| Flow run time | 75 s, 31 s of it in the 19 steps on 2 threads |
| Largest tap distance | 9.760 um at u_in0 (ipv_dbuf_2), limit 20.000 um |
| Antenna violations after routing | 0 nets, 0 pins |

## Instances

| Cell | Instances |
|---|---|
| ipv_buf_16 | 5 |
| ipv_dbuf_2 | 12 |
| ipv_dxor4_1 | 4 |
| ipv_fill_1 | 12 |
| ipv_fill_2 | 464 |
| ipv_inv_8 | 6 |
| ipv_tap | 39 |
| All | 542 |

## Timing

Each corner is timed alone, with the constraints of `block/constraint.sdc` and the non-change and pulse-width checks of `ipv_dxor4_1` that it sets.

| Corner | Worst setup slack (ns) | Worst hold slack (ns) |
|---|---|---|
| typ | 0.546 | 0.172 |
| slow | 0.467 | 0.107 |
