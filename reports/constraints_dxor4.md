# Constraints of ipv_dxor4_1

This file is generated. At commit a19b2cc, `$PYTHON_EXE benches/constraints_dxor4.py --loads 0.0047 0.15` wrote it from its own ngspice runs on the extracted netlist of ipv_dxor4_1, one run folder per worker and one thread per run.

## Method

Each setup is measured at a data slew and a PC slew of 0.113 ns, and each width at a PC slew of 0.113 ns, the middle index point of each table. Setup is measured for each pair in both directions at all eight states of the other pairs, and the low width from all sixteen data states. The high width is measured at the slowest state of each output. The worst value stands.

Each value is bisected in 8 runs, which run neither end of the bracket. Setup and the low width also take one run at a settled value, with the data edge 1.5 ns before PC or a low phase of 3 ns, whose delay the trials must keep within 10%. The bisection steps are 5.00 ps for setup, 20.00 ps for the high width and 5.00 ps for the low width, and the characteriser's step is taken as 5 ps.

A measured value agrees with the Liberty value where they differ by no more than the sum of both steps plus 2 ps, or 5% of the Liberty value, whichever is larger.

## typ_1p20V_25C

The Liberty values are read from lib/ipvane_typ_1p20V_25C.lib. The runs load Q and QB with 0.0047 pF (FO1) for setup and the swap, and with 0.15 pF (max_capacitance) for the widths, both from --loads. The Liberty gives no loads: no cell ipv_dxor4_1.

| Figure | Worst state | Measured (ns) | Liberty (ns) | Difference (ns) | Allowed (ns) | Pass |
|---|---|---|---|---|---|---|
| setup A rise | side BCD=010 | -0.1500 | no cell ipv_dxor4_1 |  |  | no |
| setup A fall | side BCD=010 | -0.1450 | no cell ipv_dxor4_1 |  |  | no |
| setup AB rise | side BCD=010 | -0.1450 | no cell ipv_dxor4_1 |  |  | no |
| setup AB fall | side BCD=010 | -0.1500 | no cell ipv_dxor4_1 |  |  | no |
| setup B rise | side ACD=110 | -0.1000 | no cell ipv_dxor4_1 |  |  | no |
| setup B fall | side ACD=010 | -0.1000 | no cell ipv_dxor4_1 |  |  | no |
| setup BB rise | side ACD=010 | -0.1000 | no cell ipv_dxor4_1 |  |  | no |
| setup BB fall | side ACD=110 | -0.1000 | no cell ipv_dxor4_1 |  |  | no |
| setup C rise | side ABD=000 | -0.0600 | no cell ipv_dxor4_1 |  |  | no |
| setup C fall | side ABD=010 | -0.0650 | no cell ipv_dxor4_1 |  |  | no |
| setup CB rise | side ABD=010 | -0.0650 | no cell ipv_dxor4_1 |  |  | no |
| setup CB fall | side ABD=000 | -0.0600 | no cell ipv_dxor4_1 |  |  | no |
| setup D rise | side ABC=000 | -0.0450 | no cell ipv_dxor4_1 |  |  | no |
| setup D fall | side ABC=001 | -0.0400 | no cell ipv_dxor4_1 |  |  | no |
| setup DB rise | side ABC=001 | -0.0400 | no cell ipv_dxor4_1 |  |  | no |
| setup DB fall | side ABC=000 | -0.0450 | no cell ipv_dxor4_1 |  |  | no |
| min pulse width high | QB at ABCD=1111 | 2.1800 | no cell ipv_dxor4_1 |  |  | no |
| min pulse width low | QB first from ABCD=0101 | 0.1650 | no cell ipv_dxor4_1 |  |  | no |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 0.3 ns after PC rises | 1.000 | 0.000 | no |
| no swap | 0.000 | 1.000 | yes |

## slow_1p08V_125C

The Liberty values are read from lib/ipvane_slow_1p08V_125C.lib. The runs load Q and QB with 0.0047 pF (FO1) for setup and the swap, and with 0.15 pF (max_capacitance) for the widths, both from --loads. The Liberty gives no loads: no cell ipv_dxor4_1.

| Figure | Worst state | Measured (ns) | Liberty (ns) | Difference (ns) | Allowed (ns) | Pass |
|---|---|---|---|---|---|---|
| setup A rise | side BCD=010 | -0.2550 | no cell ipv_dxor4_1 |  |  | no |
| setup A fall | side BCD=010 | -0.2500 | no cell ipv_dxor4_1 |  |  | no |
| setup AB rise | side BCD=010 | -0.2500 | no cell ipv_dxor4_1 |  |  | no |
| setup AB fall | side BCD=010 | -0.2550 | no cell ipv_dxor4_1 |  |  | no |
| setup B rise | side ACD=110 | -0.1700 | no cell ipv_dxor4_1 |  |  | no |
| setup B fall | side ACD=010 | -0.1650 | no cell ipv_dxor4_1 |  |  | no |
| setup BB rise | side ACD=010 | -0.1650 | no cell ipv_dxor4_1 |  |  | no |
| setup BB fall | side ACD=110 | -0.1700 | no cell ipv_dxor4_1 |  |  | no |
| setup C rise | side ABD=000 | -0.1100 | no cell ipv_dxor4_1 |  |  | no |
| setup C fall | side ABD=010 | -0.1100 | no cell ipv_dxor4_1 |  |  | no |
| setup CB rise | side ABD=010 | -0.1100 | no cell ipv_dxor4_1 |  |  | no |
| setup CB fall | side ABD=000 | -0.1100 | no cell ipv_dxor4_1 |  |  | no |
| setup D rise | side ABC=000 | -0.0750 | no cell ipv_dxor4_1 |  |  | no |
| setup D fall | side ABC=001 | -0.0750 | no cell ipv_dxor4_1 |  |  | no |
| setup DB rise | side ABC=001 | -0.0750 | no cell ipv_dxor4_1 |  |  | no |
| setup DB fall | side ABC=000 | -0.0750 | no cell ipv_dxor4_1 |  |  | no |
| min pulse width high | QB at ABCD=1111 | 3.2800 | no cell ipv_dxor4_1 |  |  | no |
| min pulse width low | QB first from ABCD=0101 | 0.2300 | no cell ipv_dxor4_1 |  |  | no |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 0.3 ns after PC rises | 1.000 | 0.000 | no |
| no swap | 0.000 | 1.000 | yes |

At least one figure disagrees, failed or was not measured.
