source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Output noise density of each block at 10 Hz and 10 kHz, in nV per root hertz, from
# the noise bench's spectrum of every source, so flicker and white noise are budgeted
# apart.

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) noise_density.raw]
    set points [measure::read_raw_points $path {10 10000}]
    foreach {frequency label} {10 10hz 10000 10khz} {
        set entries [dict create]
        set total ""
        dict for {name value} [dict get $points $frequency] {
            if {$name eq "onoise_spectrum"} {
                set total $value
            } elseif {[string match onoise_* $name]} {
                dict set entries [string range $name 7 end] $value
            }
        }
        if {$total eq "" || [dict size $entries] == 0} {
            error "$path: no output noise at $frequency Hz"
        }
        puts [format "density_%s_nv = %.4g" $label [expr {$total * 1e9}]]
        set blocks [measure::block_noise [measure::device_noise $entries]]
        foreach {block value} [lsort -stride 2 -index 1 -real -decreasing $blocks] {
            if {$value >= 0.01 * $total && [regexp {^x(\w+)$} $block -> name]} {
                puts [format "density_%s_%s_nv = %.4g" $label $name [expr {$value * 1e9}]]
            }
        }
    }

    set seconds [measure::log_seconds [file join $::env(SIGNOFF_DIR) run.log]]
    if {$seconds ne ""} {
        puts "wall_time_s = $seconds"
    }
}

if {[catch main message]} {
    puts stderr "noise_post: $message"
    exit 1
}
