* ipv_fill_1: fill, one site wide
*
* Written from the circuit. The substrate tie joins the substrate to VSS and
* forms no device, so the netlist holds ports only.

.SUBCKT ipv_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
