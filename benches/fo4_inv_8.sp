FO4 of ipv_inv_8 beside sg13g2_inv_8

* Supplies
vss VSS 0 0
vdrive VDRIVE 0 {vdd}
vload VLOAD 0 {vdd}
vdd_ipv VDD_IPV 0 {vdd}
vdd_kit VDD_KIT 0 {vdd}

* Ramp of 40 ps, up at 0.5 ns and down at 1.5 ns
vramp RAMP 0 PWL(0 0 0.5n 0 0.54n {vdd} 1.5n {vdd} 1.54n 0)

* ipv_inv_8 (A Y VDD VSS)
xdrive_ipv RAMP A_IPV VDRIVE VSS ipv_inv_8
xside_ipv1 A_IPV S_IPV1 VLOAD VSS ipv_inv_8
xside_ipv2 A_IPV S_IPV2 VLOAD VSS ipv_inv_8
xside_ipv3 A_IPV S_IPV3 VLOAD VSS ipv_inv_8
xdut_ipv A_IPV Y_IPV VDD_IPV VSS ipv_inv_8
vsense_ipv Y_IPV L_IPV 0
xload_ipv1 L_IPV Z_IPV1 VLOAD VSS ipv_inv_8
xload_ipv2 L_IPV Z_IPV2 VLOAD VSS ipv_inv_8
xload_ipv3 L_IPV Z_IPV3 VLOAD VSS ipv_inv_8
xload_ipv4 L_IPV Z_IPV4 VLOAD VSS ipv_inv_8

* sg13g2_inv_8 (Y A VDD VSS)
xdrive_kit A_KIT RAMP VDRIVE VSS sg13g2_inv_8
xside_kit1 S_KIT1 A_KIT VLOAD VSS sg13g2_inv_8
xside_kit2 S_KIT2 A_KIT VLOAD VSS sg13g2_inv_8
xside_kit3 S_KIT3 A_KIT VLOAD VSS sg13g2_inv_8
xdut_kit Y_KIT A_KIT VDD_KIT VSS sg13g2_inv_8
vsense_kit Y_KIT L_KIT 0
xload_kit1 Z_KIT1 L_KIT VLOAD VSS sg13g2_inv_8
xload_kit2 Z_KIT2 L_KIT VLOAD VSS sg13g2_inv_8
xload_kit3 Z_KIT3 L_KIT VLOAD VSS sg13g2_inv_8
xload_kit4 Z_KIT4 L_KIT VLOAD VSS sg13g2_inv_8

.control
set num_threads=1
tran 1p 2.5n

* Waveforms for benches/energy.py, one file per cell
set wr_singlescale
set wr_vecnames
let input = v(a_ipv)
let out_y = v(y_ipv)
let supply = i(vdd_ipv)
let load_y = i(vsense_ipv)
wrdata energy_ipv_inv_8.data input out_y supply load_y
let input = v(a_kit)
let out_y = v(y_kit)
let supply = i(vdd_kit)
let load_y = i(vsense_kit)
wrdata energy_sg13g2_inv_8.data input out_y supply load_y
.endc

.end
