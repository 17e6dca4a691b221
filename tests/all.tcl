package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]
tcltest::configure -testdir $directory -singleproc 1 {*}$argv

# Counts add up over all files only with the single-file flag off, as
# tcltest's own runAllTests sets it.
set tcltest::testSingleFile false

set broken 0
foreach path [lsort [glob -directory $directory *.test]] {
    puts [file tail $path]
    if {[catch {source $path} message]} {
        puts stderr "[file tail $path] stopped: $message"
        incr broken
    }
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $broken}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
