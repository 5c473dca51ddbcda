FO4 of ipv_dxor4_1 beside an XOR4 tree of three sg13g2_xor2_1

* Supplies
vss VSS 0 0
vdrive VDRIVE 0 {vdd}
vload VLOAD 0 {vdd}
vdd_ipv VDD_IPV 0 {vdd}
vdd_tree VDD_TREE 0 {vdd}

* Static data levels
vlow LOW 0 0
vhigh HIGH 0 {vdd}

* PC ramps of 40 ps, up at 2.5, 8.5, 14.5, 20.5 and 26.5 ns and down 2 ns
* later. The waveforms start at 0, where PC is low and the supply current is
* the cell's leakage. The first cycle brings the inner nodes to the state that
* the cycle before leaves, and benches/energy.py leaves it out. The high phase
* lets the slow corner's evaluation end before its middle, where the clock's
* and the load's charge are taken. The low phase lets the outputs settle well
* before the bounds of a cycle.
vclock CLOCK 0 PWL(0 0 2.5n 0 2.54n {vdd} 4.5n {vdd} 4.54n 0 8.5n 0 8.54n {vdd} 10.5n {vdd} 10.54n 0
+ 14.5n 0 14.54n {vdd} 16.5n {vdd} 16.54n 0 20.5n 0 20.54n {vdd} 22.5n {vdd} 22.54n 0
+ 26.5n 0 26.54n {vdd} 28.5n {vdd} 28.54n 0)

* Data ramps of 40 ps, A moving 1.7 ns before each PC rise after the first,
* and its complement
vdata DATA 0 PWL(0 0 6.8n 0 6.84n {vdd} 12.8n {vdd} 12.84n 0 18.8n 0 18.84n {vdd} 24.8n {vdd} 24.84n 0)
vdatab DATAB 0 PWL(0 {vdd} 6.8n {vdd} 6.84n 0 12.8n 0 12.84n {vdd} 18.8n {vdd} 18.84n 0 24.8n 0 24.84n {vdd})

* Tree input ramp of 40 ps, up at 8 ns and down at 18 ns
vramp RAMP 0 PWL(0 0 8n 0 8.04n {vdd} 18n {vdd} 18.04n 0)

* ipv_dxor4_1 (A AB B BB C CB D DB PC Q QB VDD VSS)
* The ammeter on PC has its plus node on the pin, as a source that drives
* it, so that the charge PC draws reads as a supply's does.
xclock_ipv PCD_IPV CLOCK VDRIVE VSS sg13g2_buf_1
vclock_ipv PC_IPV PCD_IPV 0
xdata_ipv A_IPV DATA VDRIVE VSS sg13g2_buf_1
xdatab_ipv AB_IPV DATAB VDRIVE VSS sg13g2_buf_1
xdut_ipv A_IPV AB_IPV LOW HIGH LOW HIGH LOW HIGH PC_IPV Q_IPV QB_IPV VDD_IPV VSS ipv_dxor4_1
vsenseq_ipv Q_IPV LQ_IPV 0
vsenseqb_ipv QB_IPV LQB_IPV 0

* Loads held in precharge, the state in which a cell takes new data
xload_ipv1 LQ_IPV LQB_IPV LOW HIGH LOW HIGH LOW HIGH LOW Z_IPV1 ZB_IPV1 VLOAD VSS ipv_dxor4_1
xload_ipv2 LQ_IPV LQB_IPV LOW HIGH LOW HIGH LOW HIGH LOW Z_IPV2 ZB_IPV2 VLOAD VSS ipv_dxor4_1
xload_ipv3 LQ_IPV LQB_IPV LOW HIGH LOW HIGH LOW HIGH LOW Z_IPV3 ZB_IPV3 VLOAD VSS ipv_dxor4_1
xload_ipv4 LQ_IPV LQB_IPV LOW HIGH LOW HIGH LOW HIGH LOW Z_IPV4 ZB_IPV4 VLOAD VSS ipv_dxor4_1

* XOR4 tree of three sg13g2_xor2_1 (X A B VDD VSS), A moving, B, C and D low
xdrive_tree A_TREE RAMP LOW VDRIVE VSS sg13g2_xor2_1
xside_tree1 S_TREE1 A_TREE LOW VLOAD VSS sg13g2_xor2_1
xside_tree2 S_TREE2 A_TREE LOW VLOAD VSS sg13g2_xor2_1
xside_tree3 S_TREE3 A_TREE LOW VLOAD VSS sg13g2_xor2_1
xfirst_tree XAB_TREE A_TREE LOW VDD_TREE VSS sg13g2_xor2_1
xsecond_tree XCD_TREE LOW LOW VDD_TREE VSS sg13g2_xor2_1
xlast_tree X_TREE XAB_TREE XCD_TREE VDD_TREE VSS sg13g2_xor2_1
vsense_tree X_TREE L_TREE 0
xload_tree1 Z_TREE1 L_TREE LOW VLOAD VSS sg13g2_xor2_1
xload_tree2 Z_TREE2 L_TREE LOW VLOAD VSS sg13g2_xor2_1
xload_tree3 Z_TREE3 L_TREE LOW VLOAD VSS sg13g2_xor2_1
xload_tree4 Z_TREE4 L_TREE LOW VLOAD VSS sg13g2_xor2_1

.control
set num_threads=1
tran 1p 30.5n

* Waveforms for benches/energy.py, one file per cell or tree
set wr_singlescale
set wr_vecnames
let input = v(pc_ipv)
let out_q = v(q_ipv)
let out_qb = v(qb_ipv)
let supply = i(vdd_ipv)
let clock_supply = i(vclock_ipv)
let load_q = i(vsenseq_ipv)
let load_qb = i(vsenseqb_ipv)
wrdata energy_ipv_dxor4_1.data input out_q out_qb supply clock_supply load_q load_qb
let input = v(a_tree)
let out_x = v(x_tree)
let supply = i(vdd_tree)
let load_x = i(vsense_tree)
wrdata energy_sg13g2_xor2_1_tree.data input out_x supply load_x
.endc

.end
