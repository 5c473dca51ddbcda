Tree against load in ipv_dbuf_2

* The cell is ratioed: to flip, its tree must pull a node low against a load
* PMOS that is still on. Two figures show the margin at each corner.
*
* The fight level is measured on the extracted cell. With both inputs high,
* both trees conduct and both loads stay on, so N1 and N2 settle where the
* tree balances the fully-on load. A latch that flips needs this level well
* below the output inverter's threshold.
*
* The current ratio is taken at the flip point, with N1 held at half the supply,
* the tree device on and the load fully on. It uses separate devices with the
* sizes of the cell's schematic, because the extracted cell has no node that a
* source can hold.

vdd VDD 0 {vdd}
vss VSS 0 0

* Fight level on the extracted cell
xdut VDD VDD Q QB VDD VSS ipv_dbuf_2

* Current ratio: MN1 with A high, MP1 with N2 low
vn1 N1 0 {vdd / 2}
vtree N1 DTREE 0
xtree DTREE VDD 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
vload DLOAD N1 0
xload DLOAD 0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

.control
set num_threads=1
op
let level = 100 * max(v(xdut.n1), v(xdut.n2)) / v(vdd)
let ratio = i(vtree) / i(vload)
echo "fight_level_pct = $&level"
echo "tree_load_ratio = $&ratio"
.endc

.end
