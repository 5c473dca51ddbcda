ipv_tap supply current

xtap VDD VSS ipv_tap
vdd VDD 0 {vdd}
vss VSS 0 0

.control
op
let tap_current = abs(i(vdd)) * 1e9
echo "tap_current_na = $&tap_current"
.endc

.end
