# Sizing sweep of ipv_dxor4_1

This file is generated. At commit 39b5395, `$PYTHON_EXE benches/size_dxor4.py` wrote it from 144 sizes at schematic level, each simulated at typ_1p20V_25C and slow_1p08V_125C.

The peer, an XOR4 tree of three sg13g2_xor2_1 at fanout of 4, takes 393.5 ps and 36.13 fJ per input event at typ_1p20V_25C, and 613.0 ps and 25.72 fJ at slow_1p08V_125C. A size fits where its evaluation delay is within the peer's delay at both corners. The chosen size has the least energy per cycle at the typical corner of those that fit and also switch at sf_1p08V_125C, sf_1p32V_m40C, fs_1p08V_125C, fs_1p32V_m40C, ff_1p08V_125C, ff_1p32V_m40C.

The chosen size is tree 0.74, footer 1 x, precharge 0.3, keeper 0.15, output 0.5/0.74. Its clock pin draws 3.48 fJ of its energy per cycle at typ_1p20V_25C.

tree 0.5, footer 2 x, precharge 0.15, keeper 0.15, output 0.3/0.5 fails at sf_1p08V_125C, where output qb is 0.04025 V at 1420.0 ps, more than 2% of 1.08 V from a rail.
tree 0.5, footer 2 x, precharge 0.3, keeper 0.15, output 0.3/0.5 fails at sf_1p08V_125C, where output qb is 0.03941 V at 1420.0 ps, more than 2% of 1.08 V from a rail.
tree 0.5, footer 2 x, precharge 0.15, keeper 0.15, output 0.5/0.74 fails at sf_1p08V_125C, where output qb is 0.03108 V at 1420.0 ps, more than 2% of 1.08 V from a rail.
tree 0.5, footer 2 x, precharge 0.5, keeper 0.15, output 0.3/0.5 fails at sf_1p08V_125C, where output qb is 0.03837 V at 1420.0 ps, more than 2% of 1.08 V from a rail.
tree 0.5, footer 2 x, precharge 0.3, keeper 0.15, output 0.5/0.74 fails at sf_1p08V_125C, where output qb is 0.03066 V at 1420.0 ps, more than 2% of 1.08 V from a rail.

| Size (um) | typ_1p20V_25C delay (ps) | typ_1p20V_25C energy (fJ) | slow_1p08V_125C delay (ps) | slow_1p08V_125C energy (fJ) |
|---|---|---|---|---|
| tree 0.5, footer 2 x, precharge 0.15, keeper 0.15, output 0.3/0.5 (fails a skewed corner) | 354.2 | 32.59 | 513.0 | 22.09 |
| tree 0.5, footer 2 x, precharge 0.3, keeper 0.15, output 0.3/0.5 (fails a skewed corner) | 360.8 | 33.88 | 524.3 | 24.11 |
| tree 0.74, footer 1 x, precharge 0.15, keeper 0.15, output 0.3/0.5 | 260.9 | 33.93 | fails: output qb is 0.4383 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 2 x, precharge 0.15, keeper 0.15, output 0.5/0.74 (fails a skewed corner) | 358.1 | 34.70 | 515.1 | 23.36 |
| tree 0.74, footer 2 x, precharge 0.15, keeper 0.15, output 0.3/0.5 | 226.4 | 34.86 | fails: output qb is 0.4916 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.15, keeper 0.15, output 0.5/0.74 | 250.7 | 35.36 | fails: output qb is 0.3425 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.3, keeper 0.15, output 0.3/0.5 | 264.4 | 35.40 | fails: output qb is 0.03855 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 2 x, precharge 0.5, keeper 0.15, output 0.3/0.5 (fails a skewed corner) | 369.6 | 35.58 | 538.8 | 25.60 |
| tree 0.5, footer 2 x, precharge 0.3, keeper 0.15, output 0.5/0.74 (fails a skewed corner) | 364.5 | 36.01 | 525.9 | 25.50 |
| tree 0.74, footer 2 x, precharge 0.15, keeper 0.15, output 0.5/0.74 | 216.7 | 36.31 | fails: output qb is 0.4085 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.3, keeper 0.15, output 0.3/0.5 | 229.5 | 36.38 | fails: output qb is 0.04879 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.3, keeper 0.15, output 0.5/0.74 (chosen) | 254.0 | 36.87 | 387.5 | 26.42 |
| tree 0.74, footer 1 x, precharge 0.5, keeper 0.15, output 0.3/0.5 | 269.0 | 37.17 | 412.3 | 27.62 |
| tree 0.5, footer 2 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | 373.0 | 37.74 | 539.7 | 27.02 |
| tree 0.74, footer 2 x, precharge 0.3, keeper 0.15, output 0.5/0.74 | 219.6 | 37.88 | 337.1 | 26.97 |
| tree 0.74, footer 1 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | 251.1 | 37.90 | fails: output qb is 0.4034 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.5, keeper 0.15, output 0.3/0.5 | 233.5 | 38.18 | 360.0 | 28.39 |
| tree 0.5, footer 2 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | 380.8 | 38.54 | 544.2 | 23.23 |
| tree 1, footer 1 x, precharge 0.15, keeper 0.15, output 0.3/0.5 | 231.8 | 38.59 | fails: output qb is 0.8663 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 1 x, precharge 0.15, keeper 0.15, output 0.3/0.5 | 539.7 | 38.61 | 690.6 | 23.19 |
| tree 0.74, footer 1 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | 258.4 | 38.68 | 395.6 | 28.83 |
| tree 0.74, footer 2 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | 216.2 | 38.76 | fails: output qb is 0.4719 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | 254.4 | 39.48 | 387.9 | 27.92 |
| tree 0.74, footer 2 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | 223.5 | 39.72 | 344.3 | 29.64 |
| tree 0.5, footer 2 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | 387.1 | 39.86 | 554.8 | 27.86 |
| tree 0.5, footer 1 x, precharge 0.3, keeper 0.15, output 0.3/0.5 | 550.0 | 40.02 | 705.7 | 24.54 |
| tree 1, footer 1 x, precharge 0.15, keeper 0.15, output 0.5/0.74 | 214.2 | 40.16 | fails: output qb is 0.8344 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | 219.1 | 40.42 | 336.4 | 28.31 |
| tree 0.74, footer 2 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | 288.5 | 40.50 | fails: output qb is 0.5391 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 1 x, precharge 0.15, keeper 0.15, output 0.5/0.74 | 551.3 | 41.33 | 695.7 | 24.75 |
| tree 0.74, footer 1 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | 258.7 | 41.34 | 395.8 | 30.80 |
| tree 1, footer 1 x, precharge 0.3, keeper 0.15, output 0.3/0.5 | 234.3 | 41.43 | fails: output qb is 0.3913 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | 273.2 | 41.52 | fails: output qb is 0.46 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 2 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | 395.4 | 41.60 | 568.3 | 29.40 |
| tree 0.74, footer 1 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | 357.4 | 41.64 | fails: output qb is 0.4876 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.15, keeper 0.15, output 0.5/0.74 | 190.6 | 41.78 | fails: output qb is 0.8663 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 1 x, precharge 0.5, keeper 0.15, output 0.3/0.5 | 563.8 | 41.87 | fails: output qb is 1.033 V at 1420.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | 205.7 | 41.96 | fails: output qb is 0.8574 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | 292.2 | 42.10 | fails: output qb is 0.06592 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | 222.9 | 42.31 | 343.5 | 31.61 |
| tree 0.74, footer 1 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | 339.0 | 42.55 | fails: output qb is 0.3944 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.3, keeper 0.15, output 0.5/0.74 | 216.6 | 42.72 | fails: output qb is 0.1978 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 1 x, precharge 0.3, keeper 0.15, output 0.5/0.74 | 561.4 | 42.75 | 710.3 | 26.26 |
| tree 0.74, footer 2 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | 276.7 | 43.15 | 468.8 | 32.49 |
| tree 0.74, footer 1 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | 362.0 | 43.22 | fails: output qb is 0.05332 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.3, keeper 0.15, output 0.3/0.5 | 209.7 | 43.35 | fails: output qb is 0.4343 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | 182.3 | 43.42 | fails: output qb is 0.8877 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.5, keeper 0.15, output 0.3/0.5 | 237.5 | 43.73 | fails: output qb is 0.03978 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | 245.4 | 43.87 | fails: output qb is 0.8574 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | 271.0 | 43.91 | fails: output qb is 0.5165 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | 297.2 | 43.98 | 508.0 | 34.79 |
| tree 0.74, footer 1 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | 343.4 | 44.15 | 598.8 | 34.20 |
| tree 0.5, footer 1 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | 575.0 | 44.63 | fails: output qb is 1.057 V at 1420.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.3, keeper 0.15, output 0.5/0.74 | 192.8 | 44.70 | fails: output qb is 0.2489 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | 208.1 | 44.91 | fails: output qb is 0.1332 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | 214.6 | 44.93 | fails: output qb is 0.8871 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | 219.7 | 45.06 | 338.4 | 33.39 |
| tree 0.74, footer 2 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | 281.4 | 45.07 | 478.0 | 35.51 |
| tree 0.74, footer 1 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | 368.1 | 45.12 | fails: output q is 0.02383 V at 1420.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | 337.9 | 45.14 | fails: output qb is 0.4444 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | 234.8 | 45.52 | fails: output qb is 0.8759 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 2 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | 274.5 | 45.63 | 463.5 | 33.78 |
| tree 1, footer 1 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | 269.8 | 45.67 | fails: output qb is 0.4257 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.5, keeper 0.15, output 0.3/0.5 | 212.6 | 45.78 | fails: output qb is 0.04627 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | 349.2 | 46.09 | 610.6 | 36.92 |
| tree 0.5, footer 1 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | 592.5 | 46.32 | fails: output qb is 1.047 V at 1420.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | 204.4 | 46.44 | fails: output qb is 0.9042 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | 248.0 | 46.56 | fails: output qb is 0.2334 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | 342.1 | 46.81 | 593.5 | 35.65 |
| tree 1, footer 2 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | 184.4 | 46.88 | fails: output qb is 0.1862 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | 237.1 | 47.00 | fails: output qb is 0.4673 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | 195.7 | 47.17 | 301.9 | 34.84 |
| tree 1, footer 1 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | 211.2 | 47.37 | 325.5 | 35.20 |
| tree 0.74, footer 2 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | 279.0 | 47.60 | 472.4 | 37.29 |
| tree 0.5, footer 1 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | 602.3 | 47.72 | fails: output qb is 1.017 V at 1420.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | 216.9 | 48.02 | fails: output qb is 0.286 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | 273.4 | 48.06 | fails: output qb is 0.0488 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 1 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | 237.3 | 48.52 | fails: output qb is 0.1644 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.74, footer 1 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | 347.7 | 48.78 | 604.8 | 38.69 |
| tree 1, footer 1 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | 251.4 | 48.95 | 408.2 | 37.45 |
| tree 1, footer 2 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | 187.2 | 49.48 | 289.3 | 36.67 |
| tree 1, footer 2 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | 240.3 | 49.53 | fails: output qb is 0.0562 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 0.5, footer 1 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | 615.5 | 49.55 | fails: output qb is 0.9552 V at 1420.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | 206.7 | 49.99 | fails: output qb is 0.2221 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | 220.0 | 50.52 | 354.8 | 38.29 |
| tree 1, footer 1 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | 240.6 | 51.02 | 390.6 | 39.03 |
| tree 1, footer 2 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | 209.6 | 52.61 | 338.3 | 39.94 |
| tree 0.3, footer 1 x, precharge 0.15, keeper 0.15, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.15, keeper 0.15, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.3, keeper 0.15, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.3, keeper 0.15, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.5, keeper 0.15, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 1 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.15, keeper 0.15, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.15, keeper 0.15, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.15, keeper 0.15, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.3, keeper 0.15, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.3, keeper 0.15, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.3, keeper 0.15, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.5, keeper 0.15, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.5, keeper 0.15, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.5, keeper 0.15, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.3, footer 2 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 1 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.15, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.15, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.3, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.3, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.3, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.5, keeper 0.3, output 0.3/0.5 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.5, keeper 0.3, output 0.5/0.74 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 0.5, footer 2 x, precharge 0.5, keeper 0.3, output 0.74/1.12 | fails: cycle 0: 0 outputs switch, expected one |  | fails: cycle 0: 0 outputs switch, expected one |  |
| tree 1, footer 1 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | fails: output qb is 0.02614 V at 2020.0 ps, more than 2% of 1.2 V from a rail |  | fails: output qb is 0.889 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.15, keeper 0.15, output 0.3/0.5 | fails: output qb is 0.02836 V at 2020.0 ps, more than 2% of 1.2 V from a rail |  | fails: output qb is 0.8921 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
| tree 1, footer 2 x, precharge 0.15, keeper 0.3, output 0.3/0.5 | fails: output qb is 0.03649 V at 2020.0 ps, more than 2% of 1.2 V from a rail |  | fails: output qb is 0.9128 V at 2020.0 ps, more than 2% of 1.08 V from a rail |  |
