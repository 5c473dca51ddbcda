Ideal switches charging a complementary pair of plain capacitors

* Q follows IN and QB follows INB, the complement input, which lags IN by
* 40 ps, so that the input pair switches where its rails cross. Each output
* rail has a pull-up and a pull-down switch, its own capacitor and, through a
* zero-volt ammeter, a load capacitor. The two rails differ in both
* capacitors, so that taking the load of the wrong rail shows.
* tests/test_energy.py holds the same values and compares benches/energy.py
* with its hand calculation.

.param vdd=1.2
vdd SUPPLY 0 {vdd}

* Ramps of 100 ps, IN up at 1 ns and down at 3 ns, INB 40 ps later
vin IN 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vinb INB 0 PWL(0 {vdd} 1.04n {vdd} 1.14n 0 3.04n 0 3.14n {vdd})

* Switches close where IN crosses half the supply
.model on_high sw vt=0.6 vh=0 ron=1k roff=1e12
.model on_low sw vt=-0.6 vh=0 ron=1.5k roff=1e12
squp SUPPLY Q IN 0 on_high
sqdown Q 0 0 IN on_low
sqbup SUPPLY QB INB 0 on_high
sqbdown QB 0 0 INB on_low

* Own and load capacitors
cq Q 0 10f
vsenseq Q LQ 0
cloadq LQ 0 30f
cqb QB 0 15f
vsenseqb QB LQB 0
cloadqb LQB 0 20f

.control
set num_threads=1
tran 0.5p 5n

* Waveforms for benches/energy.py
set wr_singlescale
set wr_vecnames
let input = v(in)
let input_b = v(inb)
let out_q = v(q)
let out_qb = v(qb)
let supply = i(vdd)
let load_q = i(vsenseq)
let load_qb = i(vsenseqb)
wrdata energy_switch_pair.data input input_b out_q out_qb supply load_q load_qb
.endc

.end
