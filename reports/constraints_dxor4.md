# Constraints of ipv_dxor4_1

This file is generated. At commit e71f248 with uncommitted changes, `$PYTHON_EXE benches/constraints_dxor4.py --liberty-step 0.012` wrote it from its own ngspice runs on the extracted netlist of ipv_dxor4_1, one run folder per worker and one thread per run.

## Method

Each setup is measured at a data slew and a PC slew of 0.113 ns, and each width at a PC slew of 0.113 ns, the middle index point of each table. Setup is measured for each pair in both directions at all eight states of the other pairs, and the low width from all sixteen data states. The high width is measured at the slowest state of each output. The worst value stands.

Each value is bisected in 8 runs, which run neither end of the bracket. Setup and the low width also take one run at a settled value, with the data edge 1.5 ns before PC or a low phase of 3 ns, whose delay the trials must keep within 10%. The bisection steps are 5.00 ps for setup, 20.00 ps for the high width and 5.00 ps for the low width, and the characteriser's step is taken as 12 ps.

A measured value agrees with the Liberty value where they differ by no more than the sum of both steps plus 2 ps, or 5% of the Liberty value, whichever is larger.

## typ_1p20V_25C

The Liberty values are read from lib/ipvane_typ_1p20V_25C.lib. The runs load Q and QB with 0.00461 pF (FO1) for setup and the swap, and with 0.148 pF (max_capacitance) for the widths, both from the Liberty.

| Figure | Worst state | Measured (ns) | Liberty (ns) | Difference (ns) | Allowed (ns) | Pass |
|---|---|---|---|---|---|---|
| setup A rise | side BCD=010 | -0.1400 | -0.1383 | -0.0017 | 0.0190 | yes |
| setup A fall | side BCD=010 | -0.1400 | -0.1424 | +0.0024 | 0.0190 | yes |
| setup AB rise | side BCD=010 | -0.1400 | -0.1424 | +0.0024 | 0.0190 | yes |
| setup AB fall | side BCD=010 | -0.1400 | -0.1383 | -0.0017 | 0.0190 | yes |
| setup B rise | side ACD=010 | -0.0950 | -0.0905 | -0.0045 | 0.0190 | yes |
| setup B fall | side ACD=010 | -0.0950 | -0.0915 | -0.0035 | 0.0190 | yes |
| setup BB rise | side ACD=010 | -0.0950 | -0.0915 | -0.0035 | 0.0190 | yes |
| setup BB fall | side ACD=010 | -0.0950 | -0.0905 | -0.0045 | 0.0190 | yes |
| setup C rise | side ABD=000 | -0.0600 | -0.0559 | -0.0041 | 0.0190 | yes |
| setup C fall | side ABD=010 | -0.0600 | -0.0568 | -0.0032 | 0.0190 | yes |
| setup CB rise | side ABD=010 | -0.0600 | -0.0568 | -0.0032 | 0.0190 | yes |
| setup CB fall | side ABD=000 | -0.0600 | -0.0559 | -0.0041 | 0.0190 | yes |
| setup D rise | side ABC=000 | -0.0400 | -0.0391 | -0.0009 | 0.0190 | yes |
| setup D fall | side ABC=001 | -0.0400 | -0.0373 | -0.0027 | 0.0190 | yes |
| setup DB rise | side ABC=001 | -0.0400 | -0.0373 | -0.0027 | 0.0190 | yes |
| setup DB fall | side ABC=000 | -0.0400 | -0.0391 | -0.0009 | 0.0190 | yes |
| min pulse width high | QB at ABCD=0011 | 2.1000 | 2.0859 | +0.0141 | 0.1043 | yes |
| min pulse width low | QB first from ABCD=0101 | 0.1400 | 0.1351 | +0.0049 | 0.0190 | yes |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 1 ns after PC rises (listed miss) | 1.000 | 0.899 | no |
| A/AB swapped 0.3 ns after PC rises (listed miss) | 1.000 | 0.000 | no |
| no swap | 0.000 | 1.000 | yes |

## slow_1p08V_125C

The Liberty values are read from lib/ipvane_slow_1p08V_125C.lib. The runs load Q and QB with 0.00451 pF (FO1) for setup and the swap, and with 0.0809 pF (max_capacitance) for the widths, both from the Liberty.

| Figure | Worst state | Measured (ns) | Liberty (ns) | Difference (ns) | Allowed (ns) | Pass |
|---|---|---|---|---|---|---|
| setup A rise | side BCD=010 | -0.2450 | -0.2391 | -0.0059 | 0.0190 | yes |
| setup A fall | side BCD=010 | -0.2450 | -0.2456 | +0.0006 | 0.0190 | yes |
| setup AB rise | side BCD=010 | -0.2450 | -0.2456 | +0.0006 | 0.0190 | yes |
| setup AB fall | side BCD=010 | -0.2450 | -0.2391 | -0.0059 | 0.0190 | yes |
| setup B rise | side ACD=110 | -0.1600 | -0.1558 | -0.0042 | 0.0190 | yes |
| setup B fall | side ACD=010 | -0.1600 | -0.1667 | +0.0067 | 0.0190 | yes |
| setup BB rise | side ACD=010 | -0.1600 | -0.1667 | +0.0067 | 0.0190 | yes |
| setup BB fall | side ACD=110 | -0.1600 | -0.1558 | -0.0042 | 0.0190 | yes |
| setup C rise | side ABD=000 | -0.1000 | -0.0990 | -0.0010 | 0.0190 | yes |
| setup C fall | side ABD=010 | -0.1050 | -0.1039 | -0.0011 | 0.0190 | yes |
| setup CB rise | side ABD=010 | -0.1050 | -0.1039 | -0.0011 | 0.0190 | yes |
| setup CB fall | side ABD=000 | -0.1000 | -0.0990 | -0.0010 | 0.0190 | yes |
| setup D rise | side ABC=000 | -0.0750 | -0.0695 | -0.0055 | 0.0190 | yes |
| setup D fall | side ABC=001 | -0.0700 | -0.0671 | -0.0029 | 0.0190 | yes |
| setup DB rise | side ABC=001 | -0.0700 | -0.0671 | -0.0029 | 0.0190 | yes |
| setup DB fall | side ABC=000 | -0.0750 | -0.0695 | -0.0055 | 0.0190 | yes |
| min pulse width high | QB at ABCD=0011 | 2.0200 | 2.0131 | +0.0069 | 0.1007 | yes |
| min pulse width low | QB first from ABCD=0101 | 0.1800 | 0.1793 | +0.0007 | 0.0190 | yes |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 1 ns after PC rises | 1.000 | 0.933 | yes |
| A/AB swapped 0.3 ns after PC rises (listed miss) | 1.000 | 0.000 | no |
| no swap | 0.000 | 1.000 | yes |

Every figure agrees.
