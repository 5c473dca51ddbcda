Ideal switches charging plain capacitors

* A pull-up and a pull-down switch charge the cell's own capacitor on OUT and,
* through a zero-volt ammeter, a load capacitor. A resistor from the supply to
* OUT leaks while OUT is low. tests/test_energy.py holds the same values and
* compares benches/energy.py with its hand calculation.

.param vdd=1.2
vdd SUPPLY 0 {vdd}

* Ramp of 20 ps, up at 1 ns and down at 3 ns
vin IN 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)

* Switches close where IN crosses half the supply
.model pull_up sw vt=-0.6 vh=0 ron=3k roff=1e12
.model pull_down sw vt=0.6 vh=0 ron=2k roff=1e12
sup SUPPLY OUT 0 IN pull_up
sdown OUT 0 IN 0 pull_down
rleak SUPPLY OUT 200k

* Own and load capacitors
cown OUT 0 10f
vsense OUT LOAD 0
cload LOAD 0 30f

.control
set num_threads=1
tran 0.5p 5n

* Waveforms for benches/energy.py
set wr_singlescale
set wr_vecnames
let input = v(in)
let out_y = v(out)
let supply = i(vdd)
let load_y = i(vsense)
wrdata energy_switch.data input out_y supply load_y
.endc

.end
