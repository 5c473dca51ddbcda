* ipv_fill_2: fill, two sites wide
*
* Written from the circuit. The substrate tie joins the substrate to VSS and
* forms no device, so the netlist holds ports only.

.SUBCKT ipv_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
