source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Prints V_REF, VOUT and the error against (64 + code)/128 of V_REF for each code of
# the dac bench's DC sweep. Usage: tclsh scripts/setpoint_table.tcl RUN_FOLDER/dac.dat

proc main {path} {
    set columns [measure::read_columns $path]
    foreach name {code vout vref} {
        if {![dict exists $columns $name]} {
            error "$path: no column $name (found [dict keys $columns])"
        }
    }
    set codes [dict get $columns code]
    if {[llength $codes] != 64} {
        error "$path: [llength $codes] codes, expected 64"
    }
    puts [format "%4s  %10s  %10s  %10s" code "V_REF (V)" "VOUT (V)" "error (LSB)"]
    foreach code $codes vout [dict get $columns vout] vref [dict get $columns vref] {
        set lsb [expr {$vref / 128.0}]
        set error [expr {($vout - (64 + $code) * $lsb) / $lsb}]
        puts [format "%4d  %10.6f  %10.6f  %+10.4f" [expr {int($code)}] $vref $vout $error]
    }
}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/setpoint_table.tcl dac.dat"
    exit 1
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "setpoint_table: $message"
    exit 1
}
