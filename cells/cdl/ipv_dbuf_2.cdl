* ipv_dbuf_2: CVSL differential buffer
*
* Written from the circuit. The basic circuit of "Cascode Voltage Switch
* Logic: A Differential CMOS Logic Family", Figure 1, with a one-high tree.
* A pulls N1 low through MN1 and AB pulls N2 low through MN2. MP1 and MP2
* are the cross-coupled PMOS load. An inverter on each node drives
* Q = !N1 and QB = !N2, so Q = A on legal inputs.

.SUBCKT ipv_dbuf_2 A AB Q QB VDD VSS
*.PININFO A:I AB:I Q:O QB:O VDD:B VSS:B
*.DIFFPAIR A AB
*.DIFFPAIR Q QB
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN2 N2 AB VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP1 N1 N2 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP2 N2 N1 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNQ Q N1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MPQ Q N1 VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MNQB QB N2 VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MPQB QB N2 VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
