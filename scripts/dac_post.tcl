source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) dac.dat]
    set columns [measure::read_columns $path]
    foreach name {code vout} {
        if {![dict exists $columns $name]} {
            error "$path: no column $name (found [dict keys $columns])"
        }
    }

    # codes 0 to 63 in order
    set codes [dict get $columns code]
    set expected 0
    foreach code $codes {
        if {$code != $expected} {
            error "$path: code $code where code $expected was expected (codes 0 to 63 in order)"
        }
        incr expected
    }
    if {$expected != 64} {
        error "$path: $expected codes, expected 64"
    }

    set inl [measure::inl_endpoint $codes [dict get $columns vout]]
    puts [format "inl_lsb = %.6g" [dict get $inl worst]]

    set seconds [measure::log_seconds [file join $::env(SIGNOFF_DIR) run.log]]
    if {$seconds ne ""} {
        puts "wall_time_s = $seconds"
    }
}

if {[catch main message]} {
    puts stderr "dac_post: $message"
    exit 1
}
