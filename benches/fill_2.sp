ipv_fill_2 supply current

xfill VDD VSS ipv_fill_2
vdd VDD 0 {vdd}
vss VSS 0 0

.control
op
let fill_current = abs(i(vdd)) * 1e9
echo "fill_current_na = $&fill_current"
.endc

.end
