source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) tc.dat]
    set columns [measure::read_columns $path]
    foreach name {temp-sweep vref} {
        if {![dict exists $columns $name]} {
            error "$path: no column $name (found [dict keys $columns])"
        }
    }
    set temperatures [dict get $columns temp-sweep]
    set low [tcl::mathfunc::min {*}$temperatures]
    set high [tcl::mathfunc::max {*}$temperatures]
    if {$low > -40 || $high < 125} {
        error "$path: sweep covers $low to $high C, not -40 to 125 C"
    }

    set tc [measure::box_tc $temperatures [dict get $columns vref]]
    puts [format "tc_ppm = %.6g" $tc]

    set seconds [measure::log_seconds [file join $::env(SIGNOFF_DIR) run.log]]
    if {$seconds ne ""} {
        puts "wall_time_s = $seconds"
    }
}

if {[catch main message]} {
    puts stderr "tc_post: $message"
    exit 1
}
