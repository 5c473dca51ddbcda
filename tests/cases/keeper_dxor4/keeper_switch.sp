Feedback resistors of a clocked cell fighting ideal switches

* PC rises at 1, 3 and 5 ns and falls 1 ns later, so it is high for 1 ns
* between its crossings of half the supply. Q is PC and D1, QB is PC and D2,
* with D1 high in the first and third cycles and D2 in the second. Each output
* charges its own and its load capacitor from the supply in evaluation and is
* pulled low while PC is low, and PC drives a plain capacitor through its own
* source, as in energy_switch_clocked.sp.
*
* The nodes N1 and N2 hang from the supply through the resistors RKEEPER_T1
* and RKEEPER_T2, each in series with its own 0 V source. Where its output
* evaluates, a switch of 10 ohm closes on the node at the crossing of PC and
* holds it near ground against the resistor until PC falls, which draws
* V^2 / R for the 1 ns of the high phase. When the switch opens, the node
* recharges through its resistor alone, with a time constant of 50 ps, which
* draws C V^2 in precharge. Both resistors and capacitors differ, so that a
* swapped keeper or phase shows. tests/test_keeper_dxor4.py holds the same
* values and compares benches/keeper_dxor4.py with its hand calculation.

.param vdd=1.2
vdd SUPPLY 0 {vdd}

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
.model hold_low sw vt=0.6 vh=0 ron=10 roff=1e12

* Outputs with own and load capacitors
squp SUPPLY Q CTL1 0 on_high
sqdown Q 0 0 PC on_low
sqbup SUPPLY QB CTL2 0 on_high
sqbdown QB 0 0 PC on_low
cq Q 0 10f
vsenseq Q LQ 0
cloadq LQ 0 30f
cqb QB 0 15f
vsenseqb QB LQB 0
cloadqb LQB 0 20f

* Nodes held by their feedback resistors
vkeeper_t1 SUPPLY K1 0
rkeeper_t1 K1 N1 100k
cn1 N1 0 0.5f
sn1 N1 0 CTL1 0 hold_low
vkeeper_t2 SUPPLY K2 0
rkeeper_t2 K2 N2 50k
cn2 N2 0 1f
sn2 N2 0 CTL2 0 hold_low

.control
set num_threads=1
tran 0.5p 6.55n

* Waveforms for benches/energy.py and benches/keeper_dxor4.py
set wr_singlescale
set wr_vecnames
let input = v(pc)
let out_q = v(q)
let out_qb = v(qb)
let supply = i(vdd)
let clock_supply = i(vpc)
let load_q = i(vsenseq)
let load_qb = i(vsenseqb)
wrdata energy_ipv_dxor4_1.data input out_q out_qb supply clock_supply load_q load_qb
let keeper_t1 = i(vkeeper_t1)
let keeper_t2 = i(vkeeper_t2)
wrdata keeper_ipv_dxor4_1.data keeper_t1 keeper_t2
.endc

.end
