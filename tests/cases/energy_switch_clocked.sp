Ideal switches of a clocked cell charging plain capacitors

* PC rises at 1, 3 and 5 ns and falls 1 ns later. Q is PC and D1, QB is PC
* and D2, with D1 high in the first and third cycles and D2 in the second.
* While PC is low each node N1, N2 is recharged from the supply and both
* outputs are pulled low. In evaluation the rising output charges its own and
* its load capacitor from the supply, and its node discharges to ground. PC
* drives a plain capacitor through its own source. All capacitors differ, so
* that a missed precharge, a missed clock or the load of the wrong rail shows.
* The measurement leaves out the first cycle, from the operating point.
* tests/test_energy.py holds the same values and compares benches/energy.py
* with its hand calculation.

* A resistor from the supply leaks the same current in every state. The node
* N3, which each evaluation discharges, recharges while PC is low through a
* resistor with a time constant of about 2 ns, like an inner node of a tree
* through devices that barely conduct. Its current at a cycle's bounds, 0.5 ns
* after PC falls, is thus no leakage. The run ends 0.5 ns after the last fall,
* so each cycle holds one whole low phase of that recharge.

.param vdd=1.2
vdd SUPPLY 0 {vdd}
rleak SUPPLY 0 1meg

* Clock and data
vpc PC 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0 5n 0 5.1n {vdd} 6n {vdd}
+ 6.1n 0)
cpc PC 0 8f
vd1 D1 0 PWL(0 {vdd} 2.5n {vdd} 2.6n 0 4.5n 0 4.6n {vdd})
vd2 D2 0 PWL(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0)
bctl1 CTL1 0 V = v(pc) * v(d1) / {vdd}
bctl2 CTL2 0 V = v(pc) * v(d2) / {vdd}

* Switches close where their control crosses half the supply
.model on_high sw vt=0.6 vh=0 ron=1k roff=1e12
.model on_low sw vt=-0.6 vh=0 ron=1.5k roff=1e12
squp SUPPLY Q CTL1 0 on_high
sqdown Q 0 0 PC on_low
sqbup SUPPLY QB CTL2 0 on_high
sqbdown QB 0 0 PC on_low
sn1up SUPPLY N1 0 PC on_low
sn1down N1 0 CTL1 0 on_high
sn2up SUPPLY N2 0 PC on_low
sn2down N2 0 CTL2 0 on_high

* Slow recharge of N3
sn3up SUPPLY T3 0 PC on_low
rn3up T3 N3 200k
sn3down N3 0 PC 0 on_high

* Own, load and node capacitors
cq Q 0 10f
vsenseq Q LQ 0
cloadq LQ 0 30f
cqb QB 0 15f
vsenseqb QB LQB 0
cloadqb LQB 0 20f
cn1 N1 0 6f
cn2 N2 0 4f
cn3 N3 0 10f

.control
set num_threads=1
tran 0.5p 6.55n

* Waveforms for benches/energy.py
set wr_singlescale
set wr_vecnames
let input = v(pc)
let out_q = v(q)
let out_qb = v(qb)
let supply = i(vdd)
let clock_supply = i(vpc)
let load_q = i(vsenseq)
let load_qb = i(vsenseqb)
wrdata energy_switch_clocked.data input out_q out_qb supply clock_supply load_q load_qb
.endc

.end
