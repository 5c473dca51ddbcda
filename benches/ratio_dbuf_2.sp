Tree against load in ipv_dbuf_2

* Supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* Extracted cell with both inputs high
xdut VDD VDD Q QB VDD VSS ipv_dbuf_2

* Output inverter with input and output joined
xthn VM VM 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
xthp VM VM VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2

* Output inverter driven from a swept source
vlow IN 0 0
xlown OUT IN 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
xlowp OUT IN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2

* MN1 with A high and MP1 with N2 low, N1 held at the threshold
en1 N1 0 VM 0 1
vtree N1 DTREE 0
xtree DTREE VDD 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
vload DLOAD N1 0
xload DLOAD 0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

.control
set num_threads=1
op
let supply = v(vdd)
let level = 100 * max(v(xdut.n1), v(xdut.n2)) / supply
let threshold = 100 * v(vm) / supply
let ratio = i(vtree) / i(vload)
let high = 0.9 * supply
echo "fight_level_pct = $&level"
echo "threshold_pct = $&threshold"
echo "tree_load_ratio = $&ratio"

* The sweep opens a new plot, so carry the figures over as variables.
set supply_value = "$&supply"
set high_value = "$&high"
set level_value = "$&level"
dc vlow 0 $supply_value 0.001
meas dc input_low when v(out)=$high_value fall=1
let low = 100 * input_low / $supply_value
let margin = low - $level_value
echo "input_low_pct = $&low"
echo "fight_margin_pct = $&margin"
.endc

.end
