# Feedback PMOS share of the energy of ipv_dxor4_1

This file is generated. At commit 5a680c3, `$PYTHON_EXE benches/keeper_dxor4.py --signoff build/keeper_dxor4/signoff --out build/keeper_dxor4 --report reports/keeper_dxor4.md --jobs 6` wrote it from its own ngspice runs of the sign-off bench `benches/fo4_dxor4_1.sp`, one run per corner and one thread per run, on a copy of the extracted netlist `build/extracted/ipv_dxor4_1.spice`.

## Method

T1 is the PMOS gated by Q between VDD and the input of Q's inverter, and T2 the one gated by QB. In the extracted netlist they are X21 and X20. The copy joins the source of each to VDD through a 0 V source inside the subcircuit, and every copy of the cell in the bench uses it. The runs take the kit's models as signoff writes them and the kit cells as `signoff extract` writes them.

The cycles are those that `benches/energy.py` measures for a clocked cell: the first is left out, and each runs from midway through one low phase of PC to midway through the next. The energy through T1 and T2 is VDD times the charge through both 0 V sources in a cycle, less their current at the operating point, as the mean over the cycles. Evaluation runs from PC rising through half the supply to PC falling through it, and precharge is the rest of the cycle. In evaluation the tree pulls one node low against its keeper until that node's output rises, and in precharge the same keeper helps to recharge the node once the output has fallen. The cell's energy per cycle is the total of `benches/energy.py` on the same run, and the share is the energy through T1 and T2 over it.

## Figures

| Corner | Cell (fJ per cycle) | T1 and T2 (fJ per cycle) | Share | T1 and T2 in evaluation (fJ) | T1 and T2 in precharge (fJ) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 49.84 | 10.07 | 20.2% | 8.24 | 1.83 |
| slow_1p08V_125C | 38.75 | 6.95 | 17.9% | 5.69 | 1.25 |

## Agreement with signoff

`signoff sim` of the unchanged bench, read from `build/keeper_dxor4/signoff/spec/values.csv`, gives the cell's energy per cycle beside that of these runs. They must agree within 0.5%. `make keeper` runs that `signoff sim` just before this script.

| Corner | These runs (fJ) | signoff sim (fJ) | Difference | Agrees |
|---|---|---|---|---|
| typ_1p20V_25C | 49.842 | 49.842 | -0.00% | yes |
| slow_1p08V_125C | 38.747 | 38.747 | +0.00% | yes |
