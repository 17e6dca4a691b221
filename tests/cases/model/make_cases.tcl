# Block results for the model fit, made from known parameters with the fit's own
# equations. Run from anywhere: tclsh tests/cases/model/make_cases.tcl

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file dirname $here]]] model fit.tcl]

proc write_case {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Columns as ngspice's wrdata writes them, with more digits
proc table {names columns} {
    set text ""
    foreach name $names {
        append text [format " %-19s" $name]
    }
    append text \n
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        foreach column $columns {
            append text [format "% .12e  " [lindex $column $row]]
        }
        append text \n
    }
    return $text
}

# KNOWN PARAMETERS
# Group saturation currents are whole groups (32, 256 and 16 units).
set groups [dict create \
    vbe1 {n 1.024 tn 1.7e-4 lnis -35.47 xti 2.25 eg 1.037} \
    vbe8 {n 1.023 tn 1.75e-4 lnis -33.40 xti 2.18 eg 1.040} \
    vbeo {n 1.025 tn 1.65e-4 lnis -36.15 xti 2.26 eg 1.035}]
set unit {r0 461.44 tc1 8.5e-5 tc2 3.7e-7}
set channels [dict create \
    rtest0 {r0 75028 tc1 -2.294e-3 tc2 2.10e-6} \
    rtest1 {r0 75025 tc1 -2.294e-3 tc2 2.10e-6} \
    rtest2 {r0 75054 tc1 -2.292e-3 tc2 2.10e-6} \
    rtest3 {r0 73.76 tc1 4.16e-3 tc2 4.5e-6}]
set temperatures {}
for {set celsius -40} {$celsius <= 125} {incr celsius 5} { lappend temperatures $celsius }
set currents {5e-6 7e-6 10e-6 14e-6 20e-6 28e-6 40e-6}

proc block_set {folder} {
    global groups unit channels temperatures currents
    set index 0
    foreach current $currents {
        set columns [list $temperatures]
        dict for {name params} $groups {
            lappend columns [lmap t $temperatures {fit::diode_voltage $params $t $current}]
        }
        write_case [file join $folder diodes_$index.dat] [table {temp-sweep vbe1 vbe8 vbeo} $columns]
        incr index
    }
    write_case [file join $folder resistor.dat] [table {temp-sweep runit} \
        [list $temperatures [lmap t $temperatures {fit::resistance $unit $t}]]]
    set columns [list $temperatures]
    dict for {name params} $channels {
        lappend columns [lmap t $temperatures {fit::resistance $params $t}]
    }
    write_case [file join $folder channels.dat] [table [list temp-sweep {*}[dict keys $channels]] $columns]
}

# BLOCK SETS
# Each damaged case holds only the file that differs from the good set.
block_set [file join $here blocks]

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# A diode sweep a row short, as a run that stopped early leaves it
set lines [read_lines [file join $here blocks diodes_3.dat]]
write_case [file join $here short_sweep diodes_3.dat] [join [lrange $lines 0 end-1] \n]\n

# The gate-only channel missing
set columns [list $temperatures]
dict for {name params} [dict remove $channels rtest3] {
    lappend columns [lmap t $temperatures {fit::resistance $params $t}]
}
write_case [file join $here missing_channel channels.dat] [table {temp-sweep rtest0 rtest1 rtest2} $columns]

# A failed point in the resistor sweep
set lines [read_lines [file join $here blocks resistor.dat]]
lset lines 5 [regsub {\S+\s*$} [lindex $lines 5] "nan  "]
write_case [file join $here resistor_nan resistor.dat] [join $lines \n]\n

# PARAMETER FILES
write_case [file join $here params good.params] [join {
    "is1 = 1.22698413387e-17" "n1 = 1.02388220893" "tn1 = 0.000167043343331" "xti1 = 2.24514212848"
    "eg1 = 1.03686251096" "is8 = 1.21503214788e-17" "n8 = 1.02346549332" "tn8 = 0.000174215383824"
    "xti8 = 2.17552359385" "eg8 = 1.04034550263" "iso = 1.24436149942e-17" "no = 1.02446708511"
    "tno = 0.000165164483728" "xtio = 2.26299332162" "ego = 1.03542572827" "runit = 461.442132685"
    "tc1 = 8.50489453979e-05" "tc2 = 3.69656283557e-07" "units1 = 32" "units8 = 256" "unitso = 16"
    "r1_units = 8" "r2_units = 55" ""} \n]
write_case [file join $here params garbled.params] "is1 = 1.2e-17\nn1 1.02\n"
write_case [file join $here params missing.params] "is1 = 1.2e-17\nn1 = 1.02\n"
write_case [file join $here params nan.params] "is1 = nan\n"
