FO4 of ipv_dbuf_2 beside sg13g2_buf_2 and a pair of sg13g2_buf_2

* Supplies
vss VSS 0 0
vdrive VDRIVE 0 {vdd}
vload VLOAD 0 {vdd}
vdd_ipv VDD_IPV 0 {vdd}
vdd_kit VDD_KIT 0 {vdd}
vdd_pair VDD_PAIR 0 {vdd}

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

* Pair of sg13g2_buf_2, one per rail, on one supply
xdrive_pair A_PAIR RAMP VDRIVE VSS sg13g2_buf_2
xdriveb_pair AB_PAIR RAMPB VDRIVE VSS sg13g2_buf_2
xside_pair1 S_PAIR1 A_PAIR VLOAD VSS sg13g2_buf_2
xside_pair2 S_PAIR2 A_PAIR VLOAD VSS sg13g2_buf_2
xside_pair3 S_PAIR3 A_PAIR VLOAD VSS sg13g2_buf_2
xsideb_pair1 SB_PAIR1 AB_PAIR VLOAD VSS sg13g2_buf_2
xsideb_pair2 SB_PAIR2 AB_PAIR VLOAD VSS sg13g2_buf_2
xsideb_pair3 SB_PAIR3 AB_PAIR VLOAD VSS sg13g2_buf_2
xdut_pair X_PAIR A_PAIR VDD_PAIR VSS sg13g2_buf_2
xdutb_pair XB_PAIR AB_PAIR VDD_PAIR VSS sg13g2_buf_2
vsense_pair X_PAIR L_PAIR 0
vsenseb_pair XB_PAIR LB_PAIR 0
xload_pair1 Z_PAIR1 L_PAIR VLOAD VSS sg13g2_buf_2
xload_pair2 Z_PAIR2 L_PAIR VLOAD VSS sg13g2_buf_2
xload_pair3 Z_PAIR3 L_PAIR VLOAD VSS sg13g2_buf_2
xload_pair4 Z_PAIR4 L_PAIR VLOAD VSS sg13g2_buf_2
xloadb_pair1 ZB_PAIR1 LB_PAIR VLOAD VSS sg13g2_buf_2
xloadb_pair2 ZB_PAIR2 LB_PAIR VLOAD VSS sg13g2_buf_2
xloadb_pair3 ZB_PAIR3 LB_PAIR VLOAD VSS sg13g2_buf_2
xloadb_pair4 ZB_PAIR4 LB_PAIR VLOAD VSS sg13g2_buf_2

.control
set num_threads=1
tran 1p 2.5n

* Waveforms for benches/energy.py, one file per cell or pair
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
let input = v(a_pair)
let input_b = v(ab_pair)
let out_x = v(x_pair)
let out_xb = v(xb_pair)
let supply = i(vdd_pair)
let load_x = i(vsense_pair)
let load_xb = i(vsenseb_pair)
wrdata energy_sg13g2_buf_2_pair.data input input_b out_x out_xb supply load_x load_xb
.endc

.end
