# Ipvane taps

source [file join $::env(IPVANE_BUILD) rows.tcl]

cut_rows
tapcell -tapcell_master $ipvane_tap_cell -distance $ipvane_tap_argument
