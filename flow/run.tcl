package require Tcl 8.6
package require json

namespace eval flow {
    variable directory [file dirname [file normalize [info script]]]
}

# REPORTS

proc flow::read_metrics {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string index [string trimleft $text] 0] ne "\{"
            || [catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path is not a JSON object"
    }
    return $metrics
}

proc flow::metric {path key} {
    set metrics [read_metrics $path]
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$path: $key is '$value', not a number"
    }
    return $value
}

# OpenSTA reports a slack of 1e30 when no path is constrained.
proc flow::slack {path key} {
    set value [metric $path $key]
    if {abs($value) >= 1e29} {
        error "$path: $key is $value, so no path was timed"
    }
    return $value
}

proc flow::figures {logs} {
    set final [file join $logs 6_report.json]
    set route [file join $logs 5_2_route.json]
    set violations [metric $route detailedroute__route__drc_errors]
    if {![string is entier -strict $violations] || $violations < 0} {
        error "$route: detailedroute__route__drc_errors is '$violations', not a count"
    }
    dict create \
        setup_slack_ns [slack $final finish__timing__setup__ws] \
        hold_slack_ns [slack $final finish__timing__hold__ws] \
        route_violations $violations
}

# FLOW

proc flow::tail {path count} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    join [lrange $lines end-[expr {$count - 1}] end] \n
}

proc flow::main {} {
    variable directory
    global env

    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
    }
    set project [file dirname $directory]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $project build flow work]
    }

    # Yosys keeps a Liberty cache under TMPDIR, and KLayout and the report step's GUI write
    # under HOME, so all of them are pointed into the run folder.
    file delete -force $work
    file mkdir [file join $work tmp] [file join $work home]
    set env(TMPDIR) [file join $work tmp]
    set env(XDG_RUNTIME_DIR) [file join $work tmp]
    set env(HOME) [file join $work home]

    set log [file join $work flow.log]
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $directory config.mk] \
        FLOW_HOME=$env(FLOW_HOME) WORK_HOME=$work finish]
    cd $work
    if {[catch {exec {*}$command >& $log}]} {
        puts stderr [tail $log 20]
        error "the flow stopped, see $log"
    }

    set results [file join $work results ihp-sg13g2 segref_ctrl base]
    foreach name {5_route.odb 6_final.odb 6_final.gds} {
        if {![file isfile [file join $results $name]]} {
            error "the flow wrote no $name"
        }
    }

    set figures [figures [file join $work logs ihp-sg13g2 segref_ctrl base]]
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]
    puts [format "route_violations = %d" [dict get $figures route_violations]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
