# Ipvane parity block constraints

current_design ipvane_block

# Clock on PC
#
# The high phase is the longer, because it holds the evaluation and the
# output buffers up to the latch that reads them.
set clk_name pc
set clk_port_name PC
set clk_period 3.0
set clk_high 2.0
create_clock -name $clk_name -period $clk_period -waveform [list 0 $clk_high] [get_ports $clk_port_name]
set_propagated_clock [all_clocks]

# Ports change while PC is low
#
# Data is launched elsewhere by PC falling through a tree like this block's,
# and reaches the ports 0.3 to 0.5 ns after the edge at PC. It must be valid
# before PC rises and unchanged until PC falls. The outputs go to a latch that
# closes when PC falls, with a setup of 0.1 ns.
set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports $clk_port_name]]
set_input_delay -max 0.5 -clock $clk_name -clock_fall $data_inputs
set_input_delay -min 0.3 -clock $clk_name -clock_fall $data_inputs
set_output_delay 0.1 -clock $clk_name -clock_fall [all_outputs]
set_driving_cell -lib_cell ipv_buf_16 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Non-change and pulse-width checks of ipv_dxor4_1
#
# The flow copies this file before it reads it, so the Ipvane root comes from
# the environment that block/config.mk exports.
if {![info exists ::env(IPVANE_ROOT)] || $::env(IPVANE_ROOT) eq ""} {
    error "constraint.sdc: IPVANE_ROOT is not set; run the flow through block/Makefile"
}
source [file join $::env(IPVANE_ROOT) lib ipvane_constraints.tcl]
ipvane_dxor4_nochange $clk_name [list \
    [file join $::env(IPVANE_ROOT) lib ipvane_typ_1p20V_25C.lib] \
    [file join $::env(IPVANE_ROOT) lib ipvane_slow_1p08V_125C.lib]]
