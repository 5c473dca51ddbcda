# Constraints of ipv_dxor4_1

This file is generated. At commit 5a680c3, `$PYTHON_EXE benches/constraints_dxor4.py --liberty-step 0.012 --jobs 6 --report reports/constraints_dxor4.md` wrote it from its own ngspice runs on the extracted netlist of ipv_dxor4_1, one run folder per worker and one thread per run.

## Method

Each setup is measured at a data slew and a PC slew of 0.113 ns, and each width at a PC slew of 0.113 ns, the middle index point of each table. Every run loads Q and QB with FO1, the least load of the delay tables from PC, but for the low width at max_capacitance, which loads each output with its own max_capacitance. Setup is measured for each pair in both directions at all eight states of the other pairs, and the low width at each load from all sixteen data states. The worst value stands.

The high width is the shortest high phase of PC, from its rising to its falling 50% crossing, after which the cell's own evaluation is complete. At the falling 50% crossing of PC the node that falls (N1 where Q is selected, N2 where QB is) must be below 10% of VDD and the selected output past 50% of VDD. It is measured at the slowest data state of each output, the state whose evaluation completes last in a run with PC held high, and the greater of the two outputs stands.

Each value is bisected in 8 runs, which run neither end of the bracket. Setup and the low width also take one run at a settled value, with the data edge 1.5 ns before PC or a low phase of 3 ns, whose delay the trials must keep within 10%. The delay runs until the selected output has passed 50% of VDD and the other is below 10%. The bisection steps are 5.00 ps for setup, 10.00 ps for the high width and 5.00 ps for the low width, and the characteriser's step is taken as 12 ps.

A measured value agrees with the Liberty value where they differ by no more than the sum of both steps plus 2 ps, or 5% of the Liberty value, whichever is larger. The Liberty gives one low width for every load, so the greater of the two low widths must agree with it, and the other may lie anywhere below it, which its allowed column marks as the allowance above. A swap run that is a listed miss at a corner is shown but does not decide the verdict; where it passes, its row says so as an unexpected pass.

## typ_1p20V_25C

The Liberty values are read from lib/ipvane_typ_1p20V_25C.lib. Every run, for setup, both widths and the swap, loads Q and QB with 0.00461 pF (FO1) from the Liberty. The low width at max_capacitance loads Q with 0.148 pF and QB with 0.148 pF from the Liberty.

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
| min pulse width high | QB at ABCD=0011 | 0.4300 | 0.4287 | +0.0013 | 0.0240 | yes |
| min pulse width low at FO1 | QB first from ABCD=0011 | 0.1250 | 0.1965 | -0.0715 | 0.0190 above | yes |
| min pulse width low at max_capacitance | QB first from ABCD=0000 | 0.1950 | 0.1965 | -0.0015 | 0.0190 | yes |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 1 ns after PC rises (listed miss) | 1.000 | 0.899 | no, listed miss |
| A/AB swapped 0.3 ns after PC rises (listed miss) | 1.000 | 0.000 | no, listed miss |
| no swap | 0.000 | 1.000 | yes |

## slow_1p08V_125C

The Liberty values are read from lib/ipvane_slow_1p08V_125C.lib. Every run, for setup, both widths and the swap, loads Q and QB with 0.00451 pF (FO1) from the Liberty. The low width at max_capacitance loads Q with 0.125889 pF and QB with 0.125362 pF from the Liberty.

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
| min pulse width high | QB at ABCD=0011 | 0.6400 | 0.6375 | +0.0025 | 0.0319 | yes |
| min pulse width low at FO1 | QB first from ABCD=0000 | 0.1700 | 0.2747 | -0.1047 | 0.0190 above | yes |
| min pulse width low at max_capacitance | QB first from ABCD=0000 | 0.2800 | 0.2747 | +0.0053 | 0.0190 | yes |

The swap holds B, C and D low and reads Q and QB as PC starts to fall, at FO1.

| Run | Q (share of VDD) | QB (share of VDD) | Pass |
|---|---|---|---|
| A/AB swapped 1 ns after PC rises | 1.000 | 0.933 | yes |
| A/AB swapped 0.3 ns after PC rises (listed miss) | 1.000 | 0.000 | no, listed miss |
| no swap | 0.000 | 1.000 | yes |

38 of 38 figures agree; 3 of 3 counted swap runs pass; 3 listed misses, 0 unexpected passes.
