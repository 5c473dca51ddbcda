# Ipvane timing constraints

namespace eval ipvane {
    variable dxor4_cell ipv_dxor4_1
    variable dxor4_clock_pin PC
    variable dxor4_data_pins {A AB B BB C CB D DB}

    # Liberty time units in seconds
    variable time_units {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9 10ns 1e-8 100ns 1e-7 1us 1e-6}
}

# ipvane_dxor4_nochange clock_name liberty_paths
#
# Constrain and check every ipv_dxor4_1 whose PC takes the clock clock_name.
# Call it after create_clock, with the Ipvane Liberty of every corner in
# liberty_paths, a Tcl list of paths. It does three things.
#
# It refuses a PC that reaches the cell inverted. OpenSTA's own clock paths at
# PC say which clock edge arrives as which PC transition. The clock must rise
# at PC when it rises at its source, so a path through buffers or an even
# number of inverters passes. The proc stops with an error when PC takes the
# clock inverted, in both senses (through an XOR, for example), or together
# with another clock, and when it cannot read OpenSTA's clock paths at PC.
#
# It holds the data pins still while PC is high. The Liberty times setup
# before PC rises, but OpenSTA does not time a nochange check, and it infers no
# clock-gating check because the cell has arcs from PC only. Each data pin
# therefore gets a data check from PC rising with a hold of the high phase: the
# clock's own for an ideal clock, and for a propagated clock the latest falling
# arrival at PC less the earliest rising one. A data check pairs its hold with
# the rising edge one period before the launch, which would pass data launched
# by the rising edge of PC itself, so a multicycle pair moves the hold to the
# launching edge.
#
# It compares both phases of the clock at each PC with the min_pulse_width of
# pin PC in each Liberty file: rise_constraint for the high phase and
# fall_constraint for the low phase. OpenSTA 3.1 checks no pulse width on PC,
# so the proc reads these tables itself. The phases of an ideal clock are those
# of its waveform. For a propagated clock they are taken from the arrivals at
# PC, the earliest closing edge less the latest opening edge, with no credit
# for the common clock path. The width is interpolated at the slew of PC, the
# greatest of its rise and fall slew in OpenSTA's max analysis, and for an
# ideal clock no less than the clock's own transition (set_clock_transition).
# Outside the table it takes the end value or the linear extrapolation,
# whichever is greater. The check resolves 1 ps. Both figures are rounded to
# 0.1 ps, which absorbs OpenSTA's single-precision times, and then the phase
# is rounded down and the width up to a whole picosecond.
#
# For each corner and phase it prints a "VIOLATED" line for every PC under its
# width and a "met" line for the least margin among the others. After a
# violation it ends with an error, so a block flow that sources the SDC stops
# there. The data checks are already set by then. Otherwise it returns the
# number of instances.
#
# It does not check the following. The slew at PC comes from the corner that
# OpenSTA analyses, so with only the typical Liberty loaded the slow width is
# read at the typical slew. Clock uncertainty, and a latency set apart for the
# rising and falling edge of an ideal clock (set_clock_latency -rise or -fall),
# are not taken from the phases. The check runs once, so a clock propagated
# later, or parasitics read later, need another call. The high width is the
# cell's own evaluation; whether an output is valid long enough at its load is
# the path that STA times from the PC to Q arc. The clock paths are read from
# the tags that OpenSTA 3.1 prints; a version that writes them otherwise is
# refused rather than passed.
proc ipvane_dxor4_nochange {clock_name liberty_paths} {
    set cell $::ipvane::dxor4_cell
    set clock_pin $::ipvane::dxor4_clock_pin

    # Widths of each corner
    if {[llength $liberty_paths] == 0} {
        error "ipvane_dxor4_nochange: no Liberty file given; give the Ipvane Liberty of every corner"
    }
    set corners {}
    foreach path $liberty_paths {
        set widths [::ipvane::liberty_widths $path]
        set library [dict get $widths library]
        if {[dict exists $corners $library]} {
            error "ipvane_dxor4_nochange: library $library is given twice"
        }
        dict set corners $library $widths
    }

    # Clock and its phases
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
    set period [::ipvane::tenths [$clock period]]
    set waveform_high [expr {[::ipvane::tenths $fall] - [::ipvane::tenths $rise]}]
    set ideal_slew [expr {max([$clock slew rise max], [$clock slew fall max])}]

    # Instances of the cell
    set instances [get_cells -quiet -hierarchical -filter "ref_name == $cell"]
    if {[llength $instances] == 0} {
        error "ipvane_dxor4_nochange: no instance of $cell"
    }

    set checked {}
    sta::find_timing_cmd 0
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
        set pc [dict get $pins $clock_pin]
        set clocks {}
        foreach pin_clock [get_property $pc clocks] {
            lappend clocks [get_name $pin_clock]
        }
        if {[lsearch -exact $clocks $clock_name] < 0} {
            error "ipvane_dxor4_nochange: $name/$clock_pin is not clocked by $clock_name"
        }

        # Sense and phases at PC
        set arrivals [::ipvane::pc_arrivals "$name/$clock_pin" $pc $clock_name]
        if {[dict get $arrivals propagated]} {
            set pc_high [expr {[::ipvane::tenths [dict get $arrivals fall_early]]
                               - [::ipvane::tenths [dict get $arrivals rise_late]]}]
            set pc_low [expr {$period + [::ipvane::tenths [dict get $arrivals rise_early]]
                              - [::ipvane::tenths [dict get $arrivals fall_late]]}]
            set hold [format %.6g [sta::time_sta_ui [expr {[dict get $arrivals fall_late]
                                                             - [dict get $arrivals rise_early]}]]]
            set slew 0.0
        } else {
            set pc_high $waveform_high
            set pc_low [expr {$period - $waveform_high}]
            set hold $high
            set slew $ideal_slew
        }

        # Slew at PC
        foreach property {slew_max_rise slew_max_fall} {
            set slew [expr {max($slew, [sta::time_ui_sta [get_property $pc $property]])}]
        }
        lappend checked [dict create pin "$name/$clock_pin" high $pc_high low $pc_low hold $hold slew $slew \
                             pins $pins]
    }

    # Data held from PC rising to PC falling
    set holds {}
    foreach instance $checked {
        set pins [dict get $instance pins]
        set hold [dict get $instance hold]
        lappend holds $hold
        foreach data_pin $::ipvane::dxor4_data_pins {
            set pin [dict get $pins $data_pin]
            set_data_check -rise_from [dict get $pins $clock_pin] -to $pin -hold $hold
            set_multicycle_path 1 -setup -through $pin
            set_multicycle_path -1 -hold -through $pin
        }
    }
    set holds [lsort -real -unique $holds]
    if {[llength $holds] > 1} {
        set holds "[lindex $holds 0] to [lindex $holds end]"
    }
    puts "ipvane_dxor4_nochange: data pins of [llength $checked] $cell held for $holds after $clock_name rises at PC"

    # Phases against the widths
    set violations 0
    dict for {library widths} $corners {
        foreach phase {high low} {
            set least {}
            foreach instance $checked {
                set slew [dict get $instance slew]
                lassign [dict get $widths $phase] index values
                set width [::ipvane::tenths [::ipvane::width_at $index $values $slew]]
                set width_ps [expr {-((-$width) / 10)}]
                set phase_ps [expr {[dict get $instance $phase] / 10}]
                set line [format "%s: %s phase of %s at %s %.3f ns, min_pulse_width %.3f ns at PC slew %.3f ns" \
                              $library $phase $clock_name [dict get $instance pin] [expr {$phase_ps / 1000.0}] \
                              [expr {$width_ps / 1000.0}] [expr {$slew * 1e9}]]
                if {$phase_ps < $width_ps} {
                    puts "ipvane_dxor4_nochange: VIOLATED $line"
                    incr violations
                } elseif {$least eq "" || $phase_ps - $width_ps < [lindex $least 0]} {
                    set least [list [expr {$phase_ps - $width_ps}] $line]
                }
            }
            if {$least ne ""} {
                puts "ipvane_dxor4_nochange: met [lindex $least 1]"
            }
        }
    }
    if {$violations > 0} {
        error "ipvane_dxor4_nochange: $violations VIOLATED pulse widths on $clock_pin of $cell, clock $clock_name"
    }
    return [llength $checked]
}

# Seconds in tenths of a picosecond
proc ::ipvane::tenths {seconds} {
    return [expr {round($seconds * 1e13)}]
}

# Width at a slew
#
# Linear between the table's points. Outside the table, the end value or the
# linear extrapolation of the end segment, whichever is greater.
proc ::ipvane::width_at {index values slew} {
    set count [llength $values]
    if {$count == 1} {
        return [lindex $values 0]
    }
    set segment 0
    while {$segment < $count - 2 && $slew > [lindex $index $segment+1]} {
        incr segment
    }
    lassign [lrange $index $segment $segment+1] first_slew last_slew
    lassign [lrange $values $segment $segment+1] first_width last_width
    set width [expr {$first_width + ($slew - $first_slew) * ($last_width - $first_width) / ($last_slew - $first_slew)}]
    if {$slew < $first_slew} {
        set width [expr {max($width, $first_width)}]
    } elseif {$slew > $last_slew} {
        set width [expr {max($width, $last_width)}]
    }
    return $width
}

# Clock paths at PC
#
# Reads the tag of each clock path that OpenSTA holds at the pin, such as
# "4 default ^max clk ^ (clock ideal) clk_src clk crpr_pin null": the PC
# transition, then the clock and its edge. Returns whether the clock is
# propagated and the earliest and latest arrival of each PC edge, in seconds.
proc ::ipvane::pc_arrivals {pin_name pin clock_name} {
    set arrivals {}
    set others {}
    set inverted 0
    set kinds {}
    foreach vertex [$pin vertices] {
        if {$vertex eq "NULL"} {
            continue
        }
        foreach transition {rise fall} {
            foreach min_max {min max} {
                set iterator [$vertex path_iterator $transition $min_max]
                while {[$iterator has_next]} {
                    set path [$iterator next]
                    set tag [$path tag]

                    # Clock paths only
                    if {![string match "*(clock*" $tag] || [string match "*genclk)*" $tag]} {
                        continue
                    }
                    if {![regexp {^\d+ \S+ ([\^v])(?:min|max) (\S+) ([\^v]) \(clock (ideal|prop)\)(?: |$)} $tag \
                              -> pc_edge path_clock clock_edge kind]} {
                        $iterator finish
                        error "ipvane_dxor4_nochange: cannot read the clock sense at $pin_name\
                               from OpenSTA's tag \"$tag\""
                    }
                    if {$path_clock ne $clock_name} {
                        dict set others $path_clock 1
                        continue
                    }
                    if {$pc_edge ne $clock_edge} {
                        set inverted 1
                        continue
                    }
                    dict set kinds $kind 1
                    set edge [expr {$pc_edge eq "^" ? "rise" : "fall"}]
                    set arrival [$path arrival]
                    if {![dict exists $arrivals ${edge}_early] || $arrival < [dict get $arrivals ${edge}_early]} {
                        dict set arrivals ${edge}_early $arrival
                    }
                    if {![dict exists $arrivals ${edge}_late] || $arrival > [dict get $arrivals ${edge}_late]} {
                        dict set arrivals ${edge}_late $arrival
                    }
                }
                $iterator finish
            }
        }
    }

    # Refusals
    if {[dict size $others] > 0} {
        set names [join [dict keys $others] {, }]
        error "ipvane_dxor4_nochange: $pin_name takes clock $names as well as $clock_name; give PC one clock"
    }
    if {$inverted && [dict size $arrivals] > 0} {
        error "ipvane_dxor4_nochange: $pin_name takes $clock_name in both senses; drive PC through buffers only"
    }
    if {$inverted} {
        error "ipvane_dxor4_nochange: $pin_name takes $clock_name inverted; drive PC through buffers only"
    }
    if {![dict exists $arrivals rise_early] || ![dict exists $arrivals fall_early] || [dict size $kinds] != 1} {
        error "ipvane_dxor4_nochange: cannot tell the sense of $clock_name at $pin_name from OpenSTA's clock paths"
    }
    dict set arrivals propagated [dict exists $kinds prop]
    return $arrivals
}

# Liberty widths of PC
#
# A small reader of the Liberty syntax that the Ipvane files use. Returns the
# library name and, for the high and the low phase, the slew index and the
# widths in seconds. A missing file, a syntax error or a missing or garbled
# table is an error.
proc ::ipvane::liberty_widths {path} {
    set where "ipvane_dxor4_nochange: Liberty $path"
    set top [::ipvane::liberty_parse $path]

    # Library and its time unit
    set libraries [::ipvane::liberty_groups $top library]
    if {[llength $libraries] != 1 || [llength [dict get $top attributes]] > 0
        || [llength [dict get $top groups]] != 1} {
        error "$where: expected one library group and nothing else"
    }
    set library [lindex $libraries 0]
    set library_name [lindex [dict get $library arguments] 0]
    set unit [::ipvane::liberty_attribute $library time_unit "$where: library"]
    if {![dict exists $::ipvane::time_units $unit]} {
        error "$where: unknown time_unit \"$unit\""
    }
    set scale [dict get $::ipvane::time_units $unit]
    set templates {}
    foreach template [::ipvane::liberty_groups $library lu_table_template] {
        dict set templates [lindex [dict get $template arguments] 0] $template
    }

    # Cell, pin and timing
    set cell_name $::ipvane::dxor4_cell
    set pin_name $::ipvane::dxor4_clock_pin
    set cells [::ipvane::liberty_groups $library cell $cell_name]
    if {[llength $cells] != 1} {
        error "$where: [llength $cells] cells named $cell_name, expected 1"
    }
    set pins [::ipvane::liberty_groups [lindex $cells 0] pin $pin_name]
    if {[llength $pins] != 1} {
        error "$where: $cell_name has [llength $pins] pins named $pin_name, expected 1"
    }
    set timings {}
    foreach timing [::ipvane::liberty_groups [lindex $pins 0] timing] {
        set type [::ipvane::liberty_attribute $timing timing_type "$where: $cell_name/$pin_name timing" ""]
        if {$type eq "min_pulse_width"} {
            lappend timings $timing
        }
    }
    if {[llength $timings] != 1} {
        error "$where: $cell_name/$pin_name has [llength $timings] min_pulse_width timings, expected 1"
    }
    set timing [lindex $timings 0]
    set related [::ipvane::liberty_attribute $timing related_pin "$where: $cell_name/$pin_name timing" $pin_name]
    if {$related ne $pin_name} {
        error "$where: the min_pulse_width of $cell_name/$pin_name is related to $related"
    }

    # Tables of the two phases
    set widths [dict create library $library_name]
    foreach {phase key} {high rise_constraint low fall_constraint} {
        set tables [::ipvane::liberty_groups $timing $key]
        if {[llength $tables] != 1} {
            error "$where: $cell_name/$pin_name min_pulse_width has [llength $tables] $key tables, expected 1"
        }
        dict set widths $phase [::ipvane::liberty_table [lindex $tables 0] $templates $scale \
                                    "$where: $cell_name/$pin_name min_pulse_width $key"]
    }
    return $widths
}

# One width table
proc ::ipvane::liberty_table {table templates scale where} {
    set arguments [dict get $table arguments]
    if {[llength $arguments] != 1} {
        error "$where: expected one template name"
    }
    set template_name [lindex $arguments 0]
    set values [::ipvane::liberty_numbers [::ipvane::liberty_attribute $table values $where] "$where values"]

    # Scalar table
    if {$template_name eq "scalar"} {
        if {[llength $values] != 1} {
            error "$where: a scalar table holds [llength $values] values"
        }
        set index {}
    } else {

        # Template and index
        if {![dict exists $templates $template_name]} {
            error "$where: no lu_table_template $template_name"
        }
        set template [dict get $templates $template_name]
        set variable [::ipvane::liberty_attribute $template variable_1 "$where: template $template_name"]
        if {$variable ni {constrained_pin_transition related_pin_transition}
            || [::ipvane::liberty_attribute $template variable_2 "$where: template $template_name" ""] ne ""} {
            error "$where: template $template_name is not a table over the transition of PC"
        }
        set index_text [::ipvane::liberty_attribute $table index_1 $where ""]
        if {$index_text eq ""} {
            set index_text [::ipvane::liberty_attribute $template index_1 "$where: template $template_name"]
        }
        set index [::ipvane::liberty_numbers $index_text "$where index_1"]
        if {[llength $index] != [llength $values]} {
            error "$where: [llength $index] index points but [llength $values] values"
        }
        for {set point 1} {$point < [llength $index]} {incr point} {
            if {[lindex $index $point] <= [lindex $index $point-1]} {
                error "$where: index_1 does not rise"
            }
        }
        if {[lindex $index 0] < 0} {
            error "$where: index_1 starts below zero"
        }
    }
    foreach value $values {
        if {$value <= 0} {
            error "$where: a width of $value"
        }
    }

    # Seconds
    set index_seconds {}
    foreach point $index {
        lappend index_seconds [expr {$point * $scale}]
    }
    set width_seconds {}
    foreach value $values {
        lappend width_seconds [expr {$value * $scale}]
    }
    return [list $index_seconds $width_seconds]
}

# Numbers of an index or values attribute
proc ::ipvane::liberty_numbers {text where} {
    set numbers {}
    foreach word [regexp -all -inline {[^\s,]+} $text] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
            error "$where: \"$word\" is not a number"
        }
        lappend numbers [expr {double($word)}]
    }
    if {[llength $numbers] == 0} {
        error "$where: no numbers"
    }
    return $numbers
}

# Subgroups of a type, optionally by name
proc ::ipvane::liberty_groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || $name in [dict get $child arguments])} {
            lappend found $child
        }
    }
    return $found
}

# One attribute of a group
#
# Without a default, a missing attribute is an error; an attribute given twice
# always is. A complex attribute's arguments are joined with commas.
proc ::ipvane::liberty_attribute {group name where args} {
    set found {}
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] > 1} {
        error "$where: $name given [llength $found] times"
    }
    if {[llength $found] == 0} {
        if {[llength $args] == 0} {
            error "$where: no $name"
        }
        return [lindex $args 0]
    }
    return [lindex $found 0]
}

# Liberty file as nested groups
proc ::ipvane::liberty_parse {path} {
    set where "ipvane_dxor4_nochange: Liberty $path"
    if {[catch {open $path r} channel]} {
        error "$where: cannot read: $channel"
    }
    set text [read $channel]
    close $channel

    # Comments, continuations and tokens
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first "/*" $text] >= 0} {
        error "$where: a comment is not closed"
    }
    regsub -all {\\\r?\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[^\s(){};:,"]+|[(){};:,"]} $text]
    if {[lsearch -exact $tokens "\""] >= 0} {
        error "$where: a string is not closed"
    }
    if {[llength $tokens] == 0} {
        error "$where: empty"
    }
    set position 0
    set top [::ipvane::liberty_statements $tokens position 0 $where]
    return [dict create type file arguments {} attributes [lindex $top 0] groups [lindex $top 1]]
}

# Statements up to the end of a group
#
# Returns the attributes as a flat list of names and values, and the groups.
proc ::ipvane::liberty_statements {tokens position_name depth where} {
    upvar 1 $position_name position
    set attributes {}
    set groups {}
    set count [llength $tokens]
    while {$position < $count} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            if {$depth == 0} {
                error "$where: a \} closes no group"
            }
            incr position
            return [list $attributes $groups]
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$where: \"$name\" where a name was expected"
        }
        incr position
        set next [lindex $tokens $position]
        incr position

        # Simple attribute
        if {$next eq ":"} {
            set value {}
            while {$position < $count && [lindex $tokens $position] ni {; \{ \} ( ) : ,}} {
                lappend value [string trim [lindex $tokens $position] "\""]
                incr position
            }
            if {[llength $value] == 0 || [lindex $tokens $position] ne ";"} {
                error "$where: attribute $name is not a value ended by ;"
            }
            incr position
            lappend attributes $name [join $value " "]
            continue
        }
        if {$next ne "("} {
            error "$where: $name is followed by \"$next\""
        }

        # Arguments
        set arguments {}
        while {$position < $count && [lindex $tokens $position] ne ")"} {
            set token [lindex $tokens $position]
            if {$token in {( \{ \} ; :}} {
                error "$where: \"$token\" in the arguments of $name"
            }
            if {$token ne ","} {
                lappend arguments [string trim $token "\""]
            }
            incr position
        }
        if {$position >= $count} {
            error "$where: the arguments of $name are not closed"
        }
        incr position

        # Group or complex attribute
        if {[lindex $tokens $position] eq "\{"} {
            incr position
            lassign [::ipvane::liberty_statements $tokens position [expr {$depth + 1}] $where] \
                group_attributes group_groups
            lappend groups [dict create type $name arguments $arguments \
                                attributes $group_attributes groups $group_groups]
        } else {
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            lappend attributes $name [join $arguments ","]
        }
    }
    if {$depth > 0} {
        error "$where: the file ends inside a group"
    }
    return [list $attributes $groups]
}
