# FO4 delay and energy beside the kit peers

This file is generated. At commit 5a680c3, `$PYTHON_EXE benches/report.py --run build/signoff/ipvane --out reports` wrote it from the run folder of `signoff run signoff/ipvane.toml`. The run ended with `SIGNOFF OPEN`. Of the 49 input files that the run lists, the 30 that git tracks equal this tree's files, and the other 19 were not compared.

Every figure comes from the sign-off benches at a fanout of 4, at both Liberty corners. The load is the charge into the four load inputs in the output's rise, over VDD. A delay runs from the input's 50% point, or the crossing of the two input rails of a differential cell, to the output's 50% point. Total energy is the energy drawn from the cell's VDD per input event, less leakage. Internal energy also leaves out the C V^2 of each output's load in the event where that output rises.

Cells of class tap, fill or tie have no FO4 figures: ipv_tap, ipv_fill_1, ipv_fill_2.

## ipv_inv_8

ipv_inv_8 stands beside sg13g2_inv_8, its kit peer in the library manifest.

| Corner | Cell | Load (fF) | Rise delay (ps) | Fall delay (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | ipv_inv_8 | 93.34 | 55.30 | 62.06 |
| typ_1p20V_25C | sg13g2_inv_8 | 95.24 | 56.99 | 64.14 |
| slow_1p08V_125C | ipv_inv_8 | 89.58 | 86.94 | 96.35 |
| slow_1p08V_125C | sg13g2_inv_8 | 91.45 | 89.98 | 100.03 |

| Corner | Cell | Total energy (fJ) | Internal energy (fJ) |
|---|---|---|---|
| typ_1p20V_25C | ipv_inv_8 | 79.37 | 12.16 |
| typ_1p20V_25C | sg13g2_inv_8 | 80.56 | 11.98 |
| slow_1p08V_125C | ipv_inv_8 | 62.19 | 9.94 |
| slow_1p08V_125C | sg13g2_inv_8 | 63.13 | 9.79 |

## ipv_buf_16

ipv_buf_16 stands beside sg13g2_buf_16, its kit peer in the library manifest.

| Corner | Cell | Load (fF) | Rise delay (ps) | Fall delay (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | ipv_buf_16 | 72.09 | 64.79 | 67.57 |
| typ_1p20V_25C | sg13g2_buf_16 | 70.91 | 65.48 | 68.73 |
| slow_1p08V_125C | ipv_buf_16 | 69.27 | 102.75 | 106.07 |
| slow_1p08V_125C | sg13g2_buf_16 | 68.07 | 104.30 | 108.44 |

| Corner | Cell | Total energy (fJ) | Internal energy (fJ) |
|---|---|---|---|
| typ_1p20V_25C | ipv_buf_16 | 116.54 | 64.63 |
| typ_1p20V_25C | sg13g2_buf_16 | 115.39 | 64.34 |
| slow_1p08V_125C | ipv_buf_16 | 91.92 | 51.52 |
| slow_1p08V_125C | sg13g2_buf_16 | 90.98 | 51.28 |

## ipv_dbuf_2

ipv_dbuf_2 stands beside sg13g2_buf_2, its kit peer in the library manifest.
It also stands beside sg13g2_buf_2_pair, two sg13g2_buf_2 with one on each rail.

| Corner | Cell | Load (fF) | Rise delay (ps) | Fall delay (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | ipv_dbuf_2 Q | 12.36 | 13.35 | 117.28 |
| typ_1p20V_25C | ipv_dbuf_2 QB | 12.54 | 14.36 | 118.35 |
| typ_1p20V_25C | sg13g2_buf_2 | 12.14 | 77.72 | 78.10 |
| typ_1p20V_25C | sg13g2_buf_2_pair X | 12.14 | 75.01 | 80.68 |
| typ_1p20V_25C | sg13g2_buf_2_pair XB | 12.14 | 75.01 | 80.68 |
| slow_1p08V_125C | ipv_dbuf_2 Q | 11.89 | 24.11 | 184.06 |
| slow_1p08V_125C | ipv_dbuf_2 QB | 12.07 | 25.80 | 185.77 |
| slow_1p08V_125C | sg13g2_buf_2 | 11.72 | 124.80 | 124.37 |
| slow_1p08V_125C | sg13g2_buf_2_pair X | 11.72 | 121.55 | 127.57 |
| slow_1p08V_125C | sg13g2_buf_2_pair XB | 11.72 | 121.55 | 127.57 |

| Corner | Cell | Total energy (fJ) | Internal energy (fJ) |
|---|---|---|---|
| typ_1p20V_25C | ipv_dbuf_2 | 57.36 | 39.43 |
| typ_1p20V_25C | sg13g2_buf_2 | 18.42 | 9.68 |
| typ_1p20V_25C | sg13g2_buf_2_pair | 36.84 | 19.35 |
| slow_1p08V_125C | ipv_dbuf_2 | 45.02 | 31.04 |
| slow_1p08V_125C | sg13g2_buf_2 | 14.60 | 7.76 |
| slow_1p08V_125C | sg13g2_buf_2_pair | 29.20 | 15.52 |

## ipv_dxor4_1

ipv_dxor4_1 stands beside sg13g2_xor2_1_tree, an XOR4 tree of three sg13g2_xor2_1 in two levels.
The kit has no cell of its function, so sg13g2_xor2_1_tree stands in place of sg13g2_xor2_1, its kit peer in the library manifest.
ipv_dxor4_1 is clocked. Its evaluation and precharge delays run from the 50% point of PC rising and falling to the output's 50% point, each the worst over the cycles in which that output rises, and its load is the mean over those cycles. Its energy is per cycle of PC, with one data pair moving in each precharge, and holds the C V^2 that PC draws from its driver, which the clock energy gives alone. Its internal energy leaves out the C V^2 of the load of the output that rises. Each peer's energy is per input event.

| Corner | Cell | Load (fF) | Evaluation delay (ps) | Precharge delay (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | ipv_dxor4_1 Q | 8.00 | 298.83 | 243.40 |
| typ_1p20V_25C | ipv_dxor4_1 QB | 8.48 | 336.07 | 273.59 |
| slow_1p08V_125C | ipv_dxor4_1 Q | 7.90 | 472.10 | 392.94 |
| slow_1p08V_125C | ipv_dxor4_1 QB | 8.37 | 531.96 | 443.33 |

| Corner | Cell | Total energy (fJ) | Internal energy (fJ) | Clock energy (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C | ipv_dxor4_1 | 49.84 | 37.98 | 6.20 |
| slow_1p08V_125C | ipv_dxor4_1 | 38.75 | 29.26 | 4.89 |

| Corner | Cell | Load (fF) | Rise delay (ps) | Fall delay (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_xor2_1_tree | 19.78 | 348.98 | 252.60 |
| slow_1p08V_125C | sg13g2_xor2_1_tree | 18.97 | 552.98 | 406.83 |

| Corner | Cell | Total energy (fJ) | Internal energy (fJ) |
|---|---|---|---|
| typ_1p20V_25C | sg13g2_xor2_1_tree | 32.45 | 18.21 |
| slow_1p08V_125C | sg13g2_xor2_1_tree | 25.66 | 14.60 |
