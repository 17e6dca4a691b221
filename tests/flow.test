package require tcltest 2.5
namespace import tcltest::*

set flow_script [file join [file dirname [file dirname [file normalize [info script]]]] flow run.tcl]
set flow_cases [file join [file dirname [file normalize [info script]]] cases flow]
source $flow_script

# FIGURES

test flow-good {slacks and the violation count come from the final and routing metrics} -body {
    flow::figures $flow_cases/good
} -result {setup_slack_ns 59.1718 hold_slack_ns 0.138273 route_violations 0}

test flow-missing-report {a missing routing report is an error} -body {
    flow::figures $flow_cases/missing_route
} -returnCodes error -match glob -result {*5_2_route.json is missing}

test flow-missing-key {a report without the hold slack is an error} -body {
    flow::figures $flow_cases/missing_key
} -returnCodes error -match glob -result {*has no finish__timing__hold__ws}

test flow-not-number {a slack that is not a number is an error} -body {
    flow::figures $flow_cases/not_number
} -returnCodes error -match glob -result {*finish__timing__hold__ws is 'N/A', not a number}

test flow-unconstrained {the slack of no timed path is an error} -body {
    flow::figures $flow_cases/unconstrained
} -returnCodes error -match glob -result {*no path was timed}

test flow-fractional {a violation count that is not a whole number is an error} -body {
    flow::figures $flow_cases/fractional
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors is '2.5', not a count}

test flow-truncated {a truncated report is an error} -body {
    flow::figures $flow_cases/truncated
} -returnCodes error -match glob -result {*6_report.json is not a JSON object}

test flow-not-object {a report that is a JSON array is an error} -body {
    flow::figures $flow_cases/not_object
} -returnCodes error -match glob -result {*6_report.json is not a JSON object}

test flow-empty-folder {a folder without reports is an error} -body {
    flow::figures [makeDirectory flow_empty]
} -returnCodes error -match glob -result {*is missing} -cleanup {
    removeDirectory flow_empty
}

# SCRIPT

test flow-no-flow-home {without a flow folder the script fails and prints no figure} -body {
    set saved [concat [array get ::env FLOW_HOME] [array get ::env SIGNOFF_DIR]]
    set ::env(FLOW_HOME) [file join [temporaryDirectory] nokit]
    set ::env(SIGNOFF_DIR) [makeDirectory flow_run]
    set error_file [makeFile {} flow.stderr]
    set channel [open |[list [info nameofexecutable] $flow_script 2> $error_file] r]
    set output [read $channel]
    set status [catch {close $channel}]
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    list $status [string trim $output] [string trim $errors]
} -match glob -result {1 {} {flow: FLOW_HOME does not name*}} -cleanup {
    unset -nocomplain ::env(FLOW_HOME) ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeFile flow.stderr
    removeDirectory flow_run
}

cleanupTests
