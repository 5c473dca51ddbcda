FO4 of ipv_dbuf_2 beside sg13g2_buf_2

* Each device under test has its own VDD source and drives four copies of
* itself through zero-volt ammeters. ipv_dbuf_2 drives the pair A, AB of each
* copy from its rails Q and QB. A copy of the same cell, fed by a ramp (and,
* for ipv_dbuf_2, its complement), drives the input together with three more
* copies, so that the input edge is an FO4 edge too. The deck writes the
* waveforms, and benches/energy.py prints the loads, the delays and the energy
* per input edge: for ipv_dbuf_2 less the C V^2 of the one rail that rises,
* for sg13g2_buf_2 less its load's C V^2 once per rise and fall pair. The
* delays of ipv_dbuf_2 start where its input rails A and AB cross, because the
* driving copy moves one rail well before the other.
*
* signoff supplies both cells by name. ipv_dbuf_2 comes from its layout's
* extraction. The kit cell sg13g2_buf_2 comes from the kit's layout, extracted
* as `signoff extract` extracts it.

* Supplies
vss VSS 0 0
vdrive VDRIVE 0 {vdd}
vload VLOAD 0 {vdd}
vdd_ipv VDD_IPV 0 {vdd}
vdd_kit VDD_KIT 0 {vdd}

* Ramps of 40 ps, up at 0.5 ns and down at 1.5 ns, and their complement
vramp RAMP 0 PWL(0 0 0.5n 0 0.54n {vdd} 1.5n {vdd} 1.54n 0)
vrampb RAMPB 0 PWL(0 {vdd} 0.5n {vdd} 0.54n 0 1.5n 0 1.54n {vdd})

* ipv_dbuf_2 (A AB Q QB VDD VSS)
xdrive_ipv RAMP RAMPB A_IPV AB_IPV VDRIVE VSS ipv_dbuf_2
xside_ipv1 A_IPV AB_IPV S_IPV1 SB_IPV1 VLOAD VSS ipv_dbuf_2
xside_ipv2 A_IPV AB_IPV S_IPV2 SB_IPV2 VLOAD VSS ipv_dbuf_2
xside_ipv3 A_IPV AB_IPV S_IPV3 SB_IPV3 VLOAD VSS ipv_dbuf_2
xdut_ipv A_IPV AB_IPV Q_IPV QB_IPV VDD_IPV VSS ipv_dbuf_2
vsenseq_ipv Q_IPV LQ_IPV 0
vsenseqb_ipv QB_IPV LQB_IPV 0
xload_ipv1 LQ_IPV LQB_IPV Z_IPV1 ZB_IPV1 VLOAD VSS ipv_dbuf_2
xload_ipv2 LQ_IPV LQB_IPV Z_IPV2 ZB_IPV2 VLOAD VSS ipv_dbuf_2
xload_ipv3 LQ_IPV LQB_IPV Z_IPV3 ZB_IPV3 VLOAD VSS ipv_dbuf_2
xload_ipv4 LQ_IPV LQB_IPV Z_IPV4 ZB_IPV4 VLOAD VSS ipv_dbuf_2

* sg13g2_buf_2 (X A VDD VSS)
xdrive_kit A_KIT RAMP VDRIVE VSS sg13g2_buf_2
xside_kit1 S_KIT1 A_KIT VLOAD VSS sg13g2_buf_2
xside_kit2 S_KIT2 A_KIT VLOAD VSS sg13g2_buf_2
xside_kit3 S_KIT3 A_KIT VLOAD VSS sg13g2_buf_2
xdut_kit X_KIT A_KIT VDD_KIT VSS sg13g2_buf_2
vsense_kit X_KIT L_KIT 0
xload_kit1 Z_KIT1 L_KIT VLOAD VSS sg13g2_buf_2
xload_kit2 Z_KIT2 L_KIT VLOAD VSS sg13g2_buf_2
xload_kit3 Z_KIT3 L_KIT VLOAD VSS sg13g2_buf_2
xload_kit4 Z_KIT4 L_KIT VLOAD VSS sg13g2_buf_2

.control
set num_threads=1
tran 1p 2.5n

* Waveforms for benches/energy.py, one file per cell
set wr_singlescale
set wr_vecnames
let input = v(a_ipv)
let input_b = v(ab_ipv)
let out_q = v(q_ipv)
let out_qb = v(qb_ipv)
let supply = i(vdd_ipv)
let load_q = i(vsenseq_ipv)
let load_qb = i(vsenseqb_ipv)
wrdata energy_ipv_dbuf_2.data input input_b out_q out_qb supply load_q load_qb
let input = v(a_kit)
let out_x = v(x_kit)
let supply = i(vdd_kit)
let load_x = i(vsense_kit)
wrdata energy_sg13g2_buf_2.data input out_x supply load_x
.endc

.end
