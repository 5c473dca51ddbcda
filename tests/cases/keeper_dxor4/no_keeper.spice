* No keeper on N2: the PMOS gated by QB holds a node of the tree
*
* A few devices of each kind that the extraction writes: output inverters,
* precharge, a tree pair, footer, capacitors and a resistor. T1 is written
* drain first from N1, T2 from VDD, as Magic may write either. One line runs
* on over a continuation.
.subckt ipv_dxor4_1 A AB B BB C CB D DB PC Q QB VDD VSS
X0 VSS n1 Q VSS sg13_lv_nmos w=0.5u l=0.13u
X1 VDD n1 Q VDD sg13_lv_pmos w=0.74u l=0.13u
X2 QB n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 QB n2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X4 VDD PC n1 VDD sg13_lv_pmos w=0.3u l=0.13u
X5 n2 PC VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X6 n1 Q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u
+ as=0.1005p ps=1.34u w=0.15u l=0.13u
X7 VDD QB f VDD sg13_lv_pmos w=0.15u l=0.13u
X8 n1 A f VSS sg13_lv_nmos w=0.74u l=0.13u
X9 n2 AB f VSS sg13_lv_nmos w=0.74u l=0.13u
X10 f PC VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 n1 VSS 1.4e-15
Cw1 n2 PC 1.6e-15
R0 f VSS 10
.ends ipv_dxor4_1
