package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]

# POST SCRIPT RUNNER
# Returns the exit status, stdout and stderr of one post script run on a
# case folder, or with SIGNOFF_DIR unset when the folder is empty.

proc run_post {script folder} {
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set error_file [makeFile {} post.stderr]
    set channel [open |[list [info nameofexecutable] $script 2> $error_file] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set error_channel [open $error_file r]
    set errors [read $error_channel]
    close $error_channel
    removeFile post.stderr
    return [list $status [string trim $output] [string trim $errors]]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name line"
    }
    return $value
}

proc near {expected actual {tolerance 1e-5}} {
    if {![string is double -strict $actual]} {
        return 0
    }
    expr {abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}
}
customMatch near near

# TC_POST

test tc-post-parabola {the curvature case gives its box TC} -body {
    lassign [run_post $scripts/tc_post.tcl $cases/tc_parabola] status output errors
    list $status [near [expr {(1.25 - 1.23555) / (1.24955 * 165) * 1e6}] [figure $output tc_ppm]] $errors
} -result {0 1 {}}

test tc-post-ngspice {ngspice's own sweep of a resistor divider gives its TC} -body {
    lassign [run_post $scripts/tc_post.tcl $cases/wrdata] status output errors
    set hot [expr {3.3 / (2 + 1e-3 * 98)}]
    set cold [expr {3.3 / (2 - 1e-3 * 67)}]
    set nominal [expr {3.3 / (2 - 1e-3 * 2)}]
    list $status [near [expr {($cold - $hot) / ($nominal * 165) * 1e6}] [figure $output tc_ppm]] $errors
} -result {0 1 {}}

test tc-post-wall-time {the rusage elapsed time is printed as wall time} -body {
    lassign [run_post $scripts/tc_post.tcl $cases/tc_parabola] status output errors
    figure $output wall_time_s
} -result 12.5

test tc-post-no-wall-time {no time line without rusage in the log} -body {
    lassign [run_post $scripts/tc_post.tcl $cases/wrdata] status output errors
    figure $output wall_time_s
} -result {no wall_time_s line}

test tc-post-missing {a missing tc.dat fails with a message and no figure} -body {
    run_post $scripts/tc_post.tcl $cases/tc_missing
} -match glob -result {1 {} {tc_post: *tc_missing/tc.dat: no such file}}

test tc-post-nan {a nan in the sweep fails} -body {
    run_post $scripts/tc_post.tcl $cases/tc_nan
} -match glob -result {1 {} {tc_post: *tc.dat line 22: vref is nan, not a finite number}}

test tc-post-short {a sweep that stops short of 125 C fails} -body {
    run_post $scripts/tc_post.tcl $cases/tc_short_sweep
} -match glob -result {1 {} {tc_post: *sweep covers -40.0 to 100.0 C, not -40 to 125 C}}

test tc-post-column {a file without vref fails} -body {
    run_post $scripts/tc_post.tcl $cases/tc_wrong_column
} -match glob -result {1 {} {tc_post: *no column vref (found temp-sweep v(vout))}}

test tc-post-unset {an unset SIGNOFF_DIR fails} -body {
    run_post $scripts/tc_post.tcl {}
} -result {1 {} {tc_post: SIGNOFF_DIR is not set}}

# DAC_POST

test dac-post-bow {the bowed DAC gives its endpoint INL} -body {
    lassign [run_post $scripts/dac_post.tcl $cases/dac_bow] status output errors
    list $status [near [expr {4e-6 * 31 * 32 / 0.009375}] [figure $output inl_lsb]] $errors
} -result {0 1 {}}

test dac-post-ngspice {ngspice's own 64-code loop of an ideal DAC gives zero INL} -body {
    lassign [run_post $scripts/dac_post.tcl $cases/wrdata] status output errors
    list $status [near 0.0 [figure $output inl_lsb] 1e-9] $errors
} -result {0 1 {}}

test dac-post-missing-code {a skipped code fails} -body {
    run_post $scripts/dac_post.tcl $cases/dac_missing_code
} -match glob -result {1 {} {dac_post: *code 18.0 where code 17 was expected*}}

test dac-post-inf {an infinite output fails} -body {
    run_post $scripts/dac_post.tcl $cases/dac_inf
} -match glob -result {1 {} {dac_post: *dac.dat line 22: vout is inf, not a finite number}}

test dac-post-truncated {a file cut off inside its last row fails} -body {
    run_post $scripts/dac_post.tcl $cases/dac_truncated
} -match glob -result {1 {} {dac_post: *dac.dat line 65: 1 fields, expected 2 (code vout)}}

test dac-post-wrong-file {a temperature sweep in place of the DAC file fails} -body {
    run_post $scripts/dac_post.tcl $cases/dac_swapped
} -match glob -result {1 {} {dac_post: *no column code (found temp-sweep vref)}}

test dac-post-few-codes {a file with only the first codes fails} -body {
    run_post $scripts/dac_post.tcl $cases/dac_few_codes
} -match glob -result {1 {} {dac_post: *2 codes, expected 64}}

test dac-post-unset {an unset SIGNOFF_DIR fails} -body {
    run_post $scripts/dac_post.tcl {}
} -result {1 {} {dac_post: SIGNOFF_DIR is not set}}

# NOISE_POST
# Thermal noise of 10 kOhm (block one) and 40 kOhm (block two) on one node at 27 C.
# ngspice writes the raw file of cases/noise_raw/noise_probe.sp here, and the garbled
# cases are made from it: 9 vectors at 5 points (10 Hz to 100 kHz), 72 bytes a point.

set four_kt [expr {4 * 1.380649e-23 * 300.15}]
set parallel [expr {1e4 * 4e4 / 5e4}]
set raw_cases [makeDirectory noise_cases]

proc write_raw {folder bytes} {
    file mkdir $folder
    set channel [open [file join $folder noise_density.raw] wb]
    puts -nonewline $channel $bytes
    close $channel
}

file mkdir $raw_cases/good
file copy -force $cases/noise_raw/noise_probe.sp $raw_cases/good/
exec sh -c "cd '$raw_cases/good' && ngspice -b noise_probe.sp > probe.log 2>&1"
set channel [open $raw_cases/good/noise_density.raw rb]
set raw [read $channel]
close $channel
set data_start [expr {[string first "Binary:\n" $raw] + 8}]
set header [string range $raw 0 [expr {$data_start - 1}]]
set data [string range $raw $data_start end]

write_raw $raw_cases/truncated [string range $raw 0 end-8]

# vector 7 (rb_thermal) at the first point
write_raw $raw_cases/nan "$header[string replace $data 56 63 [binary format q NaN]]"

# every frequency ten times higher, so no point lies at 10 Hz
set shifted $data
for {set point 0} {$point < 5} {incr point} {
    set offset [expr {$point * 72}]
    binary scan [string range $shifted $offset [expr {$offset + 7}]] q frequency
    set shifted [string replace $shifted $offset [expr {$offset + 7}] [binary format q [expr {$frequency * 10}]]]
}
write_raw $raw_cases/no_point "$header$shifted"

write_raw $raw_cases/complex "[string map {"Flags: real" "Flags: complex"} $header]$data"

test noise-post-ngspice {ngspice's own noise of two resistors gives each block's density} -body {
    lassign [run_post $scripts/noise_post.tcl $raw_cases/good] status output errors
    set result [list $status $errors]
    foreach label {10hz 10khz} {
        lappend result [near [expr {sqrt($four_kt * $parallel) * 1e9}] [figure $output density_${label}_nv] 2e-3]
        lappend result [near [expr {sqrt($four_kt / 1e4) * $parallel * 1e9}] [figure $output density_${label}_one_nv] 2e-3]
        lappend result [near [expr {sqrt($four_kt / 4e4) * $parallel * 1e9}] [figure $output density_${label}_two_nv] 2e-3]
    }
    set result
} -result {0 {} 1 1 1 1 1 1}

test noise-post-missing {a missing raw file fails} -body {
    run_post $scripts/noise_post.tcl $raw_cases/missing
} -match glob -result {1 {} {noise_post: *noise_density.raw: no such file}}

test noise-post-truncated {a raw file cut short fails} -body {
    run_post $scripts/noise_post.tcl $raw_cases/truncated
} -match glob -result {1 {} {noise_post: *352 bytes of data, expected 360}}

test noise-post-nan {a NaN density fails} -body {
    run_post $scripts/noise_post.tcl $raw_cases/nan
} -match glob -result {1 {} {noise_post: *onoise_r.xdut.xtwo.rb_thermal is NaN at 10, not a finite number}}

test noise-post-no-point {a spectrum without a 10 Hz point fails} -body {
    run_post $scripts/noise_post.tcl $raw_cases/no_point
} -match glob -result {1 {} {noise_post: *no point at 10 (scale from 100.0 to 1000000.0*)}}

test noise-post-complex {a complex plot is not read} -body {
    run_post $scripts/noise_post.tcl $raw_cases/complex
} -match glob -result {1 {} {noise_post: *flags 'complex', only real plots are read}}

test noise-post-unset {an unset SIGNOFF_DIR fails} -body {
    run_post $scripts/noise_post.tcl {}
} -result {1 {} {noise_post: SIGNOFF_DIR is not set}}

# SETPOINT_TABLE

proc run_table {path} {
    set channel [open |[list [info nameofexecutable] $::scripts/setpoint_table.tcl $path 2>@1] r]
    set output [read $channel]
    set status [catch {close $channel}]
    return [list $status [string trim $output]]
}

test setpoint-table-codes {each code's error against (64 + code)/128 of V_REF} -body {
    lassign [run_table $cases/setpoint/dac.dat] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 1] [lindex $lines 6] [lindex $lines end]
} -result {0 65 {   0    1.040000    0.520000     +0.0000} {   5    1.040000    0.562656     +0.2500} {  63    1.040000    1.031875     +0.0000}}

test setpoint-table-no-vref {a sweep without V_REF fails} -body {
    run_table $cases/setpoint_no_vref/dac.dat
} -match glob -result {1 {setpoint_table: *no column vref (found code vout)}}

test setpoint-table-short {a sweep short of 64 codes fails} -body {
    run_table $cases/setpoint_short/dac.dat
} -match glob -result {1 {setpoint_table: *63 codes, expected 64}}

removeDirectory noise_cases

cleanupTests
