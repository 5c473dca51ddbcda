* ipv_dxor4_1: clocked CVSL 4-way XOR
*
* Written from the circuit. The clocked circuit of "Cascode Voltage Switch
* Logic: A Differential CMOS Logic Family", Figures 5 and 6. While PC is low,
* MPC1 and MPC2 precharge N1 and N2 high and the footer MNF is off, so Q and
* QB are low. When PC rises, the four-high tree pulls N1 low where
* A ^ B ^ C ^ D is 1, and N2 low otherwise. T1 and T2 hold the other node
* high, each gated from its own node's output. Q = !N1 and QB = !N2.
*
* Each tree level is one row of shared diffusion: level A runs P0 N1 P1 N2 P0
* under gates A AB A AB, level B R0 P1 R1 P0 R0 under B BB B BB, level C
* S1 R0 S0 R1 S1 under C CB C CB, and level D S1 F S0 under D DB. P, R and S
* carry the parity of B ^ C ^ D, C ^ D and D.
*
* The sizes are those that the sizing sweep of benches/size_dxor4.py chose:
* the least energy per cycle within the delay of an XOR4 tree of three
* sg13g2_xor2_1, switching at every skewed corner. The footer's 0.74 um is
* drawn as two fingers.

.SUBCKT ipv_dxor4_1 A AB B BB C CB D DB PC Q QB VDD VSS
*.PININFO A:I AB:I B:I BB:I C:I CB:I D:I DB:I PC:I Q:O QB:O VDD:B VSS:B
*.DIFFPAIR A AB
*.DIFFPAIR B BB
*.DIFFPAIR C CB
*.DIFFPAIR D DB
*.DIFFPAIR Q QB
MNA1 N1 A P0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA2 N1 AB P1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA3 N2 A P1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA4 N2 AB P0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB1 P1 B R0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB2 P1 BB R1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB3 P0 B R1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB4 P0 BB R0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNC1 R0 C S1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNC2 R0 CB S0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNC3 R1 C S0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNC4 R1 CB S1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MND1 S1 D F VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MND2 S0 DB F VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNF F PC VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2
MPC1 N1 PC VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPC2 N2 PC VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MT1 N1 Q VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MT2 N2 QB VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNQ Q N1 VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MPQ Q N1 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNQB QB N2 VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MPQB QB N2 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
.ENDS
