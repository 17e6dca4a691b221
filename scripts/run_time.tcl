source [file join [file dirname [file normalize [info script]]] measure.tcl]

# ngspice 45 reports no CPU time, so the elapsed time of the one-thread run stands in.
# It equals the CPU time on an idle core and runs longer when cores are shared.
if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "run_time: SIGNOFF_DIR is not set"
    exit 1
}
set seconds [measure::log_seconds [file join $::env(SIGNOFF_DIR) run.log]]
if {$seconds eq ""} {
    puts stderr "run_time: run.log has no elapsed time; the deck must end with rusage all"
    exit 1
}
puts "wall_time_s = $seconds"
