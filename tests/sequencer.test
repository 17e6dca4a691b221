package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches sequencer.tcl]
set cases [file join $here cases sequencer]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# RESULT LINES

test result-clean {both result lines of a clean run are read} -body {
    set log [read_case clean.log]
    list [sequencer::read_result $log failures] [sequencer::read_result $log unknown_outputs]
} -result {0 0}

test result-failing {a failing run gives its count after the failure lines} -body {
    sequencer::read_result [read_case blank_step.log] failures
} -result 4

test result-cut-short {a log that stops before its result line fails} -body {
    sequencer::read_result [read_case cut_short.log] failures
} -returnCodes error -result {no "failures = N" line}

test result-empty {an empty log fails} -body {
    sequencer::read_result [read_case empty.log] unknown_outputs
} -returnCodes error -result {no "unknown_outputs = N" line}

test result-other-name {a log with only the other result fails} -body {
    sequencer::read_result [read_case blank_step.log] unknown_outputs
} -returnCodes error -result {no "unknown_outputs = N" line}

test result-repeated {two result lines of one name fail} -body {
    sequencer::read_result [read_case repeated.log] failures
} -returnCodes error -result {2 "failures" lines}

test result-negative {a negative count is not read} -body {
    sequencer::read_result [read_case negative.log] failures
} -returnCodes error -result {unparsed result line "failures = -1"}

test result-fraction {a fractional count is not read} -body {
    sequencer::read_result [read_case fraction.log] failures
} -returnCodes error -result {unparsed result line "failures = 2.5"}

test result-no-spaces {a result line without its spaces is not read} -body {
    sequencer::read_result [read_case no_spaces.log] failures
} -returnCodes error -result {unparsed result line "failures=0"}

test result-indented {an indented result line is not read} -body {
    sequencer::read_result [read_case indented.log] failures
} -returnCodes error -result {unparsed result line "  failures = 0"}

test result-no-value {a result line without a number is not read} -body {
    sequencer::read_result [read_case no_value.log] failures
} -returnCodes error -result {unparsed result line "failures = "}

# PROGRAM RUNS
# A program that fails is an error even when it printed a result line.

set logs [file join [file dirname $here] build seq tests]
file mkdir $logs

test run-status {a non-zero exit is an error that carries the log} -body {
    sequencer::run_program [file join $logs exit_status.log] \
        [list [info nameofexecutable] [file join $cases exit_status.tcl]]
} -returnCodes error -match glob -result "* exited with status 3, exit_status.log:\nfailures = 0\n"

test run-missing-program {a program that is not installed is an error} -body {
    sequencer::run_program [file join $logs missing.log] [list nokit -v]
} -returnCodes error -match glob -result {nokit failed: couldn't execute "nokit"*}

test run-log {a program that succeeds returns its output} -body {
    sequencer::run_program [file join $logs echo.log] \
        [list [info nameofexecutable] << {puts "unknown_outputs = 0"}]
} -result "unknown_outputs = 0\n"

cleanupTests
