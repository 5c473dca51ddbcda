* ipv_buf_16: buffer, drive of sg13g2_buf_16
*
* Written from the circuit. The first stage has the kit cell's widths in four
* NMOS fingers of 1.11 um and six PMOS fingers of 1.12 um. The output stage has
* nine NMOS fingers of 1.31 um (11.79 um for the kit's 11.84 um) and twelve
* PMOS fingers of 1.49 um (17.88 um for the kit's 17.92 um), the tallest
* fingers that the row allows on Magic's 10 nm finger grid.

.SUBCKT ipv_buf_16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=4.44u l=0.13u ng=4
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=6.72u l=0.13u ng=6
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=11.79u l=0.13u ng=9
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=17.88u l=0.13u ng=12
.ENDS
