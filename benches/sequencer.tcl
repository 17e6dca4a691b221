namespace eval sequencer {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figure, top module, testbench
    variable benches {
        failures        segref_ctrl_tb       benches/segref_ctrl_tb.sv
        unknown_outputs segref_ctrl_reset_tb benches/segref_ctrl_reset_tb.sv
    }
}

# RESULT LINE
# A log holds exactly one "NAME = N" line. Any other line that starts with the
# name is an error rather than skipped, so a malformed result never reads as 0.

proc sequencer::read_result {log name} {
    set values {}
    foreach line [split $log \n] {
        if {![string match "$name*" [string trimleft $line]]} {
            continue
        }
        if {![regexp "^$name = (\[0-9\]+)\$" $line -> digits]} {
            error "unparsed result line \"$line\""
        }
        lappend values [scan $digits %d]
    }
    switch [llength $values] {
        0 {error "no \"$name = N\" line"}
        1 {return [lindex $values 0]}
        default {error "[llength $values] \"$name\" lines"}
    }
}

# SIMULATION
# Compiles and runs one testbench in the output folder and returns its log.

proc sequencer::run_program {log_path arguments} {
    if {[catch {exec {*}$arguments >& $log_path} message options]} {
        set log ""
        if {[file exists $log_path]} {
            set channel [open $log_path]
            set log [read $channel]
            close $channel
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[lindex $arguments 0] exited with status [lindex $code 2], [file tail $log_path]:\n$log"
        }
        error "[lindex $arguments 0] failed: $message"
    }
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    return $log
}

proc sequencer::simulate {folder top testbench} {
    variable root
    set program [file join $folder $top.vvp]
    run_program [file join $folder $top.compile.log] \
        [list iverilog -g2012 -s $top -o $program \
             [file join $root rtl segref_ctrl.sv] [file join $root $testbench]]
    return [run_program [file join $folder $top.log] [list vvp -n $program]]
}

proc sequencer::main {} {
    variable root
    variable benches

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build seq sequencer]
    }
    file mkdir $folder

    # Nothing is printed until both benches have run and both results parsed.
    set output ""
    foreach {name top testbench} $benches {
        set log [simulate $folder $top $testbench]
        if {[catch {read_result $log $name} message]} {
            error "$top: $message"
        }
        append output [string trimright $log \n] \n
    }
    foreach {name top testbench} $benches {
        read_result $output $name
    }
    puts -nonewline $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch sequencer::main message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
