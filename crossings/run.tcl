# Runs each block's shortest bench once at the crossings of the specification's ranges
# (crossings/segref_crossings.toml), outside CI, and writes build/crossings/summary.md
# with every row as signoff printed it. Run from the project root: make crossings, or
#   tclsh crossings/run.tcl ?-benches LIST? ?-corners LIST? ?-jobs N?

package require Tcl 8.6

set config crossings/segref_crossings.toml
set out_root build/crossings

set crossings {sf_cold_high fs_hot_low ff_hot_low ss_cold_high ff_wcs_cold ss_bcs_cold}
set short_benches {core_loop tc refbuf_loop outbuf_loop resnoise lvlshift_flip hvrail startup noise}
set long_benches {dac}

# OPTIONS

proc usage {message} {
    puts stderr "run.tcl: $message"
    puts stderr "usage: tclsh crossings/run.tcl ?-benches LIST? ?-corners LIST? ?-jobs N (1 to 4)? ?-schematic? ?-summary?"
    exit 2
}

set benches $short_benches
set corners $crossings
set jobs 2
set summary_only 0
set schematic 0
set index 0
while {$index < [llength $argv]} {
    set option [lindex $argv $index]
    switch -- $option {
        -benches - -corners - -jobs {
            if {$index + 1 >= [llength $argv]} {
                usage "$option needs a value"
            }
            set value [lindex $argv [incr index]]
            switch -- $option {
                -benches {set benches $value}
                -corners {set corners $value}
                -jobs {set jobs $value}
            }
        }
        -summary {set summary_only 1}
        -schematic {set schematic 1}
        default {usage "unknown option $option"}
    }
    incr index
}
foreach corner $corners {
    if {$corner ni $crossings} {
        usage "$corner is not a crossing ($crossings)"
    }
}
foreach bench $benches {
    if {$bench ni [concat $short_benches $long_benches]} {
        usage "$bench is not a crossing bench"
    }
}
# Four runs at once at most: the machine's cores are shared.
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
    usage "-jobs must be 1 to 4"
}

# RUNS
# Each run has its own out folder and log, so two runs never share files. A bench with a
# sweep (outbuf_loop, hvrail) would start one ngspice a case, so signoff gets one core. A
# run on the schematics of drawn blocks is kept apart from the run on their extraction.

proc run_name {bench corner {schematic 0}} {
    if {$schematic} {
        return $bench.$corner.schematic
    }
    return $bench.$corner
}

set queue {}
if {!$summary_only} {
    foreach bench $benches {
        foreach corner $corners {
            lappend queue [list $bench $corner]
        }
    }
}
set running 0
set finished 0

proc start_next {} {
    global queue running config out_root schematic
    if {[llength $queue] == 0} {
        return
    }
    lassign [lindex $queue 0] bench corner
    set queue [lrange $queue 1 end]
    set name [run_name $bench $corner $schematic]
    set log [file join $out_root $name.log]
    set command [list signoff sim $config $bench --corner $corner -j 1 \
        --out [file join $out_root $name]]
    if {$schematic} {
        lappend command --schematic
    }
    puts "start $name"
    set channel [open "|$command 2>@1" r]
    set output [open $log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list run_output $channel $output $name [clock seconds]]
    incr running
}

proc run_output {channel output name started} {
    global running finished
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    close $output
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    puts [format "done  %s, exit %s, %d s" $name $code [expr {[clock seconds] - $started}]]
    incr running -1
    start_next
    if {$running == 0} {
        set finished 1
    }
}

file mkdir $out_root
if {[llength $queue] > 0} {
    for {set slot 0} {$slot < $jobs} {incr slot} {
        start_next
    }
    vwait finished
}

# SUMMARY
# Judging stays with signoff. The table copies its row lines and the simulator's messages
# and computes nothing. A run that printed no row gets one table row with its messages.

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc simulator_messages {folder} {
    set messages {}
    foreach log [lsort [glob -nocomplain -directory $folder spec/*/*/run.log]] {
        foreach line [split [read_file $log] \n] {
            if {[regexp {^\s*(Error|ERROR|Fatal)\y|error:|[Tt]imestep too small|aborted|singular matrix|stepping failed} $line]} {
                set line [string trim $line]
                if {$line ni $messages} {
                    lappend messages $line
                }
            }
        }
    }
    return [lrange $messages 0 3]
}

proc cell_text {text} {
    return [string map {| /} [string trim $text]]
}

proc summarise {bench corner schematic} {
    global out_root
    set name [run_name $bench $corner $schematic]
    set log [file join $out_root $name.log]
    if {![file exists $log]} {
        if {$schematic} {
            return {}
        }
        return [list [list $bench $corner "" "" "" "not run"]]
    }
    set label $corner
    if {$schematic} {
        set label "$corner (schematic)"
    }
    set rows {}
    set notes {}
    foreach line [split [read_file $log] \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status rest]} {
            set value $rest
            set limit ""
            regexp {^([^(]*)\(([^)]*)\)} $rest -> value limit
            lappend rows [list $bench $label $row [cell_text $value] [cell_text $limit] \
                [cell_text $status]]
            continue
        }

        # Figure lines of the run and of each swept case, and signoff's closing line
        if {[regexp "^$bench ${corner}\[^:\]*: \[A-Za-z_\]\\w*=" $line]
                || [string match "Not a sign-off*" $line] || [string trim $line] eq ""} {
            continue
        }
        lappend notes [string trim $line]
    }
    set messages [simulator_messages [file join $out_root $name]]
    if {[llength $rows] == 0} {
        set text [join [concat $notes $messages] " / "]
        if {$text eq ""} {
            set text "no row printed"
        }
        lappend rows [list $bench $label "" "" "" [cell_text $text]]
    } elseif {[llength $messages] > 0} {
        lappend rows [list $bench $label "" "" "" [cell_text "simulator: [join $messages { / }]"]]
    }
    return $rows
}

set table {}
foreach bench [concat $short_benches $long_benches] {
    foreach corner $crossings {
        foreach netlist {0 1} {
            lappend table {*}[summarise $bench $corner $netlist]
        }
    }
}

set path [file join $out_root summary.md]
set channel [open $path w]
puts $channel "| Bench | Crossing | Row | Figure | Limit | Result |"
puts $channel "|---|---|---|---|---|---|"
foreach entry $table {
    puts $channel "| [join $entry { | }] |"
}
close $channel
puts "summary in $path"
