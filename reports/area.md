# Cell areas beside the kit peers

This file is generated. At commit 5a680c3, `$PYTHON_EXE benches/report.py --run build/signoff/ipvane --out reports` wrote it from the run folder of `signoff run signoff/ipvane.toml`. The run ended with `SIGNOFF OPEN`. Of the 49 input files that the run lists, the 30 that git tracks equal this tree's files, and the other 19 were not compared.

A cell's width is its area in the run over the row height of 5.04 um in the row template, and its sites are that width over the 0.48 um site. The kit peers' areas come from the kit's standard-cell LEF.

| Cell | Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|
| ipv_tap | 2 | 0.96 | 5.04 | 4.84 |
| ipv_inv_8 | 9 | 4.32 | 5.04 | 21.77 |
| ipv_buf_16 | 22 | 10.56 | 5.04 | 53.22 |
| ipv_dbuf_2 | 10 | 4.80 | 5.04 | 24.19 |
| ipv_dxor4_1 | 32 | 15.36 | 5.04 | 77.41 |
| ipv_fill_1 | 1 | 0.48 | 5.04 | 2.42 |
| ipv_fill_2 | 2 | 0.96 | 5.04 | 4.84 |

| Cell | Kit peer | Area (um2) | Kit peer area (um2) | Ratio, cell to kit peer |
|---|---|---|---|---|
| ipv_inv_8 | sg13g2_inv_8 | 21.77 | 18.14 | 1.20 |
| ipv_buf_16 | sg13g2_buf_16 | 53.22 | 45.36 | 1.17 |
| ipv_dbuf_2 | sg13g2_buf_2 | 24.19 | 9.07 | 2.67 |
| ipv_dbuf_2 | sg13g2_buf_2_pair | 24.19 | 18.14 | 1.33 |
| ipv_dxor4_1 | sg13g2_xor2_1_tree | 77.41 | 43.55 | 1.78 |
| ipv_fill_1 | sg13g2_fill_1 | 2.42 | 1.81 | 1.33 |
| ipv_fill_2 | sg13g2_fill_2 | 4.84 | 3.63 | 1.33 |

sg13g2_buf_2_pair is two sg13g2_buf_2 with one on each rail, so its area is twice that of sg13g2_buf_2.
sg13g2_xor2_1_tree is an XOR4 tree of three sg13g2_xor2_1 in two levels, so its area is three times that of sg13g2_xor2_1.
Cells with no kit peer in the library manifest: ipv_tap.
