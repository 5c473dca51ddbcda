# Constraints of ipv_dxor4_1

This file is generated. At commit 9c741c9, `$PYTHON_EXE benches/constraints_dxor4.py --liberty-step 0.012` wrote it from its own ngspice runs on the extracted netlist of ipv_dxor4_1, one run folder per worker and one thread per run.

## Method

Each setup is measured at a data slew and a PC slew of 0.113 ns, and each width at a PC slew of 0.113 ns, the middle index point of each table. Setup is measured for each pair in both directions at all eight states of the other pairs, and the low width from all sixteen data states. The high width is measured at the slowest state of each output. The worst value stands.

Each value is bisected in 8 runs, which run neither end of the bracket. Setup and the low width also take one run at a settled value, with the data edge 1.5 ns before PC or a low phase of 3 ns, whose delay the trials must keep within 10%. The bisection steps are 5.00 ps for setup, 20.00 ps for the high width and 5.00 ps for the low width, and the characteriser's step is taken as 12 ps.

A measured value agrees with the Liberty value where they differ by no more than the sum of both steps plus 2 ps, or 5% of the Liberty value, whichever is larger.

## typ_1p20V_25C

The Liberty values are read from lib/ipvane_typ_1p20V_25C.lib. The runs load Q and QB with 0.00627 pF (FO1) for setup and the swap, and with 0.113 pF (max_capacitance) for the widths, both from the Liberty.

| Figure | Worst state | Measured (ns) | Liberty (ns) | Difference (ns) | Allowed (ns) | Pass |
|---|---|---|---|---|---|---|
| setup A rise | side BCD=010 | -0.1500 | -0.1527 | +0.0027 | 0.0190 | yes |
| setup A fall | side BCD=010 | -0.1450 | -0.1487 | +0.0037 | 0.0190 | yes |
| setup AB rise | side BCD=010 | -0.1450 | -0.1487 | +0.0037 | 0.0190 | yes |
| setup AB fall | side BCD=010 | -0.1500 | -0.1527 | +0.0027 | 0.0190 | yes |
| setup B rise | side ACD=110 | -0.1000 | -0.0987 | -0.0013 | 0.0190 | yes |
| setup B fall | side ACD=010 | -0.1000 | -0.1023 | +0.0023 | 0.0190 | yes |
| setup BB rise | side ACD=010 | -0.1000 | -0.1023 | +0.0023 | 0.0190 | yes |
| setup BB fall | side ACD=110 | -0.1000 | -0.0987 | -0.0013 | 0.0190 | yes |
| setup C rise | side ABD=000 | -0.0650 | -0.0614 | -0.0036 | 0.0190 | yes |
| setup C fall | side ABD=010 | -0.0650 | -0.0659 | +0.0009 | 0.0190 | yes |
| setup CB rise | side ABD=010 | -0.0650 | -0.0659 | +0.0009 | 0.0190 | yes |
| setup CB fall | side ABD=000 | -0.0650 | -0.0614 | -0.0036 | 0.0190 | yes |
| setup D rise | side ABC=000 | -0.0450 | -0.0423 | -0.0027 | 0.0190 | yes |
| setup D fall | side ABC=001 | -0.0450 | -0.0451 | +0.0001 | 0.0190 | yes |
| setup DB rise | side ABC=001 | -0.0450 | -0.0451 | +0.0001 | 0.0190 | yes |
| setup DB fall | side ABC=000 | -0.0450 | -0.0423 | -0.0027 | 0.0190 | yes |
| min pulse width high | QB at ABCD=1111 | 1.7600 | 1.7564 | +0.0036 | 0.0878 | yes |
| min pulse width low | QB first from ABCD=0101 | 0.1600 | 0.1589 | +0.0011 | 0.0190 | yes |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 1 ns after PC rises | 1.000 | 0.978 | yes |
| A/AB swapped 0.3 ns after PC rises (listed miss) | 1.000 | 0.000 | no |
| no swap | 0.000 | 1.000 | yes |

## slow_1p08V_125C

The Liberty values are read from lib/ipvane_slow_1p08V_125C.lib. The runs load Q and QB with 0.00617 pF (FO1) for setup and the swap, and with 0.111 pF (max_capacitance) for the widths, both from the Liberty.

| Figure | Worst state | Measured (ns) | Liberty (ns) | Difference (ns) | Allowed (ns) | Pass |
|---|---|---|---|---|---|---|
| setup A rise | side BCD=010 | -0.2550 | -0.2502 | -0.0048 | 0.0190 | yes |
| setup A fall | side BCD=010 | -0.2550 | -0.2487 | -0.0063 | 0.0190 | yes |
| setup AB rise | side BCD=010 | -0.2550 | -0.2487 | -0.0063 | 0.0190 | yes |
| setup AB fall | side BCD=010 | -0.2550 | -0.2502 | -0.0048 | 0.0190 | yes |
| setup B rise | side ACD=110 | -0.1700 | -0.1684 | -0.0016 | 0.0190 | yes |
| setup B fall | side ACD=010 | -0.1700 | -0.1696 | -0.0004 | 0.0190 | yes |
| setup BB rise | side ACD=010 | -0.1700 | -0.1696 | -0.0004 | 0.0190 | yes |
| setup BB fall | side ACD=110 | -0.1700 | -0.1684 | -0.0016 | 0.0190 | yes |
| setup C rise | side ABD=000 | -0.1100 | -0.1119 | +0.0019 | 0.0190 | yes |
| setup C fall | side ABD=010 | -0.1150 | -0.1118 | -0.0032 | 0.0190 | yes |
| setup CB rise | side ABD=010 | -0.1150 | -0.1118 | -0.0032 | 0.0190 | yes |
| setup CB fall | side ABD=000 | -0.1100 | -0.1119 | +0.0019 | 0.0190 | yes |
| setup D rise | side ABC=000 | -0.0800 | -0.0739 | -0.0061 | 0.0190 | yes |
| setup D fall | side ABC=001 | -0.0750 | -0.0782 | +0.0032 | 0.0190 | yes |
| setup DB rise | side ABC=001 | -0.0750 | -0.0782 | +0.0032 | 0.0190 | yes |
| setup DB fall | side ABC=000 | -0.0800 | -0.0739 | -0.0061 | 0.0190 | yes |
| min pulse width high | QB at ABCD=1111 | 2.6200 | 2.6206 | -0.0006 | 0.1310 | yes |
| min pulse width low | QB first from ABCD=0011 | 0.2150 | 0.2131 | +0.0019 | 0.0190 | yes |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 1 ns after PC rises | 1.000 | 0.973 | yes |
| A/AB swapped 0.3 ns after PC rises (listed miss) | 1.000 | 0.000 | no |
| no swap | 0.000 | 1.000 | yes |

Every figure agrees.
