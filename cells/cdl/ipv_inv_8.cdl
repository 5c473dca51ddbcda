* ipv_inv_8: inverter, drive of sg13g2_inv_8
*
* Written from the circuit. Six PMOS fingers of 1.49 um give 8.94 um, and
* five NMOS fingers of 1.18 um give 5.90 um: the kit's 8.96 um and 5.92 um,
* rounded down to the 10 nm finger grid of Magic's generator.

.SUBCKT ipv_inv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=5.9u l=0.13u ng=5
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=8.94u l=0.13u ng=6
.ENDS
