# Ipvane timing constraints

namespace eval ipvane {
    variable dxor4_cell ipv_dxor4_1
    variable dxor4_clock_pin PC
    variable dxor4_data_pins {A AB B BB C CB D DB}
}

# ipvane_dxor4_nochange clock_name
#
# Hold the data pins of every ipv_dxor4_1 still while PC is high. The Liberty
# times setup before PC rises, but OpenSTA does not time a nochange check, and
# it infers no clock-gating check because the cell has arcs from PC only. Each
# data pin therefore gets a data check from PC rising with a hold of the
# clock's high phase. A data check pairs its hold with the rising edge one
# period before the launch, which would pass data launched by the rising edge
# of PC itself, so a multicycle pair moves the hold to the launching edge.
# PC must take the clock in its own sense, through buffers only, because the
# high phase is read from the clock's waveform. Call it after create_clock.
proc ipvane_dxor4_nochange {clock_name} {
    set cell $::ipvane::dxor4_cell
    set clock_pin $::ipvane::dxor4_clock_pin

    # Clock and its high phase
    set clock [get_clocks -quiet $clock_name]
    if {[llength $clock] != 1 || [get_name $clock] ne $clock_name} {
        error "ipvane_dxor4_nochange: no clock $clock_name"
    }
    set waveform [$clock waveform]
    if {[llength $waveform] != 2} {
        error "ipvane_dxor4_nochange: clock $clock_name has [llength $waveform] edges in its waveform, expected 2"
    }
    lassign $waveform rise fall
    set high [format %.6g [expr {[sta::time_sta_ui $fall] - [sta::time_sta_ui $rise]}]]
    if {$high <= 0} {
        error "ipvane_dxor4_nochange: clock $clock_name has a high phase of $high"
    }

    # Instances of the cell
    set instances [get_cells -quiet -hierarchical -filter "ref_name == $cell"]
    if {[llength $instances] == 0} {
        error "ipvane_dxor4_nochange: no instance of $cell"
    }

    foreach instance $instances {
        set name [get_full_name $instance]
        if {[get_property $instance liberty_cell] eq "NULL"} {
            error "ipvane_dxor4_nochange: $name has no Liberty cell; read the Ipvane Liberty before link_design"
        }

        # Pins by name
        set pins {}
        foreach pin [get_pins -of_objects $instance] {
            dict set pins [get_property $pin lib_pin_name] $pin
        }
        foreach pin_name [list $clock_pin {*}$::ipvane::dxor4_data_pins] {
            if {![dict exists $pins $pin_name]} {
                error "ipvane_dxor4_nochange: $name has no pin $pin_name"
            }
        }

        # PC on the named clock
        set clocks {}
        foreach pin_clock [get_property [dict get $pins $clock_pin] clocks] {
            lappend clocks [get_name $pin_clock]
        }
        if {[lsearch -exact $clocks $clock_name] < 0} {
            error "ipvane_dxor4_nochange: $name/$clock_pin is not clocked by $clock_name"
        }

        # Data held from PC rising to PC falling
        foreach data_pin $::ipvane::dxor4_data_pins {
            set pin [dict get $pins $data_pin]
            set_data_check -rise_from [dict get $pins $clock_pin] -to $pin -hold $high
            set_multicycle_path 1 -setup -through $pin
            set_multicycle_path -1 -hold -through $pin
        }
    }
    puts "ipvane_dxor4_nochange: data pins of [llength $instances] $cell held for $high after $clock_name rises"
    return [llength $instances]
}
