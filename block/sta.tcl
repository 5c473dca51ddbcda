# Ipvane block timing

# One corner a run
#
# ipvane_dxor4_nochange takes the phases at PC from every corner that OpenSTA
# holds, so two corners in one run would mix the slow fall with the typical
# rise.
foreach name {IPVANE_ROOT IPVANE_BUILD IPVANE_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "block_sta: $name is not set; run make block from the project's root"
        exit 2
    }
}
set root $::env(IPVANE_ROOT)
set build $::env(IPVANE_BUILD)
set corner $::env(IPVANE_CORNER)

# Design files, which a test may name apart
set design [dict create \
    IPVANE_TOP ipvane_block \
    IPVANE_NETLIST [file join $build 6_final.v] \
    IPVANE_SPEF [file join $build 6_final.spef] \
    IPVANE_SDC [file join $root block constraint.sdc]]
foreach name [dict keys $design] {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        dict set design $name $::env($name)
    }
}
set liberty_files {typ ipvane_typ_1p20V_25C.lib slow ipvane_slow_1p08V_125C.lib}
if {![dict exists $liberty_files $corner]} {
    puts "block_sta: unknown corner $corner; give one of [join [dict keys $liberty_files] {, }]"
    exit 2
}

# Routed design with its parasitics
read_liberty [file join $root lib [dict get $liberty_files $corner]]
read_verilog [dict get $design IPVANE_NETLIST]
link_design [dict get $design IPVANE_TOP]
read_spef [dict get $design IPVANE_SPEF]
read_sdc [dict get $design IPVANE_SDC]
report_parasitic_annotation

# Worst slack
foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_cmd $min_max]
    puts [format "block_sta: %s %s worst slack %.3f ns" $corner $check [sta::time_sta_ui $slack]]
}

# Paths behind the figures
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
