* ipv_tap: NWell and substrate ties
*
* Written from the circuit. The ties join the wells to the rails and form
* no device, so the netlist holds ports only.

.SUBCKT ipv_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
