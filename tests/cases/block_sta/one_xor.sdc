# One clocked XOR4 at table points
#
# The block's constraints, with every port slew on an index point of the
# Liberty tables, so that a hand calculation reads the figures off them.

current_design one_xor

set clk_name pc
create_clock -name $clk_name -period 3.0 -waveform {0 2.0} [get_ports PC]
set_propagated_clock [all_clocks]

set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports PC]]
set_input_delay -max 0.5 -clock $clk_name -clock_fall $data_inputs
set_input_delay -min 0.3 -clock $clk_name -clock_fall $data_inputs
set_output_delay 0.1 -clock $clk_name -clock_fall [all_outputs]
set_input_transition 0.113 [all_inputs]
set_load 0.0261 [all_outputs]

source [file join $::env(IPVANE_ROOT) lib ipvane_constraints.tcl]
ipvane_dxor4_nochange $clk_name [list \
    [file join $::env(IPVANE_ROOT) lib ipvane_typ_1p20V_25C.lib] \
    [file join $::env(IPVANE_ROOT) lib ipvane_slow_1p08V_125C.lib]]
