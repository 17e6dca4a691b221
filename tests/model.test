package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model simulate.tcl]
set cases [file join $root tests cases model]

proc near {expected actual {tolerance 1e-9}} {
    if {![string is double -strict $actual]} {
        return 0
    }
    expr {abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# Relative match of every key in expected
proc params_near {expected actual tolerance} {
    dict for {name value} $expected {
        if {![dict exists $actual $name]} {
            return "no $name"
        }
        set other [dict get $actual $name]
        if {abs($other - $value) > $tolerance * abs($value)} {
            return "$name: $other, expected $value"
        }
    }
    return ok
}

# The good block set with one case's damaged files laid over it
proc overlay {case} {
    global cases root
    set folder [file join $root build model_test_[pid] $case]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $cases blocks *]] { file copy $path $folder }
    foreach path [glob [file join $cases $case *]] { file copy -force $path $folder }
    return $folder
}

# LEAST SQUARES

test lstsq-exact {a consistent system is solved exactly} -body {
    set solution [fit::lstsq {{1 0} {0 1} {1 1}} {2 3 5}]
    list [near 2 [lindex $solution 0]] [near 3 [lindex $solution 1]]
} -result {1 1}

test lstsq-scaled {columns of very different size keep their precision} -body {
    set rows {}
    set targets {}
    foreach x {-65 -30 0 30 65 98} {
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend targets [expr {460.0 + 0.04 * $x + 1.7e-4 * $x * $x}]
    }
    lassign [fit::lstsq $rows $targets] a b c
    list [near 460 $a 1e-12] [near 0.04 $b 1e-9] [near 1.7e-4 $c 1e-7]
} -result {1 1 1}

test lstsq-short {fewer rows than unknowns fail} -body {
    fit::lstsq {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -result {lstsq: 2 rows for 3 unknowns}

test lstsq-dependent {a column that repeats another fails} -body {
    fit::lstsq {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -result {lstsq: column 1 depends on the others, so the problem is singular}

test lstsq-zero {a zero column fails} -body {
    fit::lstsq {{1 0} {2 0} {3 0}} {1 2 3}
} -returnCodes error -result {lstsq: column 1 is zero, so the problem is singular}

test lstsq-ragged {rows of different length fail} -body {
    fit::lstsq {{1 0} {2} {3 1}} {1 2 3}
} -returnCodes error -result {lstsq: rows differ in length}

# DIODE AND RESISTOR FITS

set known_diode {n 1.024 tn 1.7e-4 lnis -35.47 xti 2.25 eg 1.037}

test diode-at-t0 {at 27 C the group voltage is N V_T ln(I / I_S0)} -body {
    set expected [expr {1.024 * 8.617333262e-5 * 300.15 * (log(15e-6) + 35.47)}]
    near $expected [fit::diode_voltage $known_diode 27 15e-6] 1e-12
} -result 1

proc synthetic {params temperatures currents} {
    set data {{} {} {}}
    foreach t $temperatures {
        foreach i $currents {
            lassign $data ts is vs
            lappend ts $t
            lappend is $i
            lappend vs [fit::diode_voltage $params $t $i]
            set data [list $ts $is $vs]
        }
    }
    return $data
}

test diode-recovers {exact data give back the parameters they were made from} -body {
    set result [fit::diode {*}[synthetic $known_diode {-40 0 27 60 90 125} {5e-6 14e-6 40e-6}]]
    list [params_near $known_diode $result 1e-8] [expr {[dict get $result max] < 1e-12}]
} -result {ok 1}

test diode-recovers-skewed {a start far from the answer still settles} -body {
    set skewed {n 1.2 tn -5e-4 lnis -30 xti 4 eg 1.2}
    set result [fit::diode {*}[synthetic $skewed {-40 -10 27 80 125} {1e-6 1e-5 1e-4}]]
    params_near $skewed $result 1e-8
} -result ok

test diode-one-current {a single current cannot give n(T)} -body {
    fit::diode {*}[synthetic $known_diode {-40 27 125} {10e-6}]
} -returnCodes error -result {diode: 1 currents, at least 2 needed}

test diode-two-temperatures {two temperatures cannot give XTI and EG} -body {
    fit::diode {*}[synthetic $known_diode {-40 125} {5e-6 40e-6}]
} -returnCodes error -result {diode: 2 temperatures, at least 3 needed}

test diode-lone-current {a temperature with one current fails} -body {
    lassign [synthetic $known_diode {-40 27 125} {5e-6 40e-6}] t i v
    fit::diode [lrange $t 0 end-1] [lrange $i 0 end-1] [lrange $v 0 end-1]
} -returnCodes error -result {diode: at 125 C fewer than 2 currents}

test diode-negative-current {a current of the wrong sign fails} -body {
    fit::diode {-40 27 125 -40} {1e-6 1e-6 1e-6 -1e-6} {0.7 0.6 0.5 0.7}
} -returnCodes error -result {diode: current -1e-6 is not positive}

test diode-lengths {lists of different length fail} -body {
    fit::diode {-40 27 125} {1e-6 1e-6} {0.7 0.6 0.5}
} -returnCodes error -result {diode: lists of 3 and 2 and 3 items differ in length}

test diode-nan {a voltage that is not a number fails} -body {
    fit::diode {-40 27 125} {1e-6 1e-6 2e-6} {0.7 nan 0.5}
} -returnCodes error -result {diode voltages: item 1 is nan, not a finite number}

test resistor-recovers {a quadratic R(T) comes back exactly} -body {
    set known {r0 461.44 tc1 8.5e-5 tc2 3.7e-7}
    set temperatures {-40 -10 27 60 95 125}
    set result [fit::resistor $temperatures [lmap t $temperatures {fit::resistance $known $t}]]
    list [params_near $known $result 1e-9] [expr {[dict get $result max] < 1e-9}]
} -result {ok 1}

test resistor-three-temperatures {three points leave no residual to judge, so they fail} -body {
    fit::resistor {-40 27 125} {450 460 470}
} -returnCodes error -result {resistor: 3 temperatures, at least 4 needed}

test resistor-negative {a negative resistance fails} -body {
    fit::resistor {-40 0 27 125} {450 455 -460 470}
} -returnCodes error -result {resistor: resistance -460 is not positive}

# BLOCK FILES

test blocks-recover {the fit of a whole block set gives back its parameters per unit} -body {
    lassign [simulate::fit_blocks [file join $cases blocks]] params residuals
    list \
        [params_near [dict create is1 [expr {exp(-35.47) / 32}] n1 1.024 tn1 1.7e-4 xti1 2.25 eg1 1.037 \
            is8 [expr {exp(-33.40) / 256}] n8 1.023 tn8 1.75e-4 xti8 2.18 eg8 1.040 \
            iso [expr {exp(-36.15) / 16}] no 1.025 tno 1.65e-4 xtio 2.26 ego 1.035] $params 1e-6] \
        [params_near {runit 461.44 tc1 8.5e-5 tc2 3.7e-7 rtest0 75028 tctest0 -2.294e-3 tc2test0 2.10e-6
            rtest3 73.76 tctest3 4.16e-3 tc2test3 4.5e-6} $params 1e-6] \
        [dict get $params units8] [dict get $params r2_units] \
        [expr {[dict get $residuals q8 max] < 1e-9}]
} -result {ok ok 256 55 1}

test blocks-short-sweep {a diode sweep a row short fails} -body {
    simulate::fit_blocks [overlay short_sweep]
} -returnCodes error -match glob -result {*diodes_3.dat: 33 rows, expected 34}

test blocks-missing-channel {a channel missing from its file fails} -body {
    simulate::fit_blocks [overlay missing_channel]
} -returnCodes error -match glob -result {*channels.dat: no column rtest3 (found temp-sweep rtest0 rtest1 rtest2)}

test blocks-nan {a failed resistor point fails} -body {
    simulate::fit_blocks [overlay resistor_nan]
} -returnCodes error -match glob -result {*resistor.dat line 6: runit is nan, not a finite number}

test blocks-missing-file {a block that wrote nothing fails} -body {
    set folder [overlay blocks]
    file delete [file join $folder channels.dat]
    simulate::fit_blocks $folder
} -returnCodes error -match glob -result {*channels.dat: no such file}

# PARAMETER FILES

test params-read {a parameter file reads back as a dictionary} -body {
    set params [simulate::read_params [file join $cases params good.params]]
    list [dict size $params] [dict get $params r2_units] [dict get $params eg8]
} -result {23 55 1.04034550263}

test params-garbled {a line that is not name = number fails} -body {
    simulate::read_params [file join $cases params garbled.params]
} -returnCodes error -match glob -result {*garbled.params line 2: 'n1 1.02' is not 'name = number'}

test params-nan {a value that is not a number fails} -body {
    simulate::read_params [file join $cases params nan.params]
} -returnCodes error -match glob -result {*nan.params line 1: 'is1 = nan' is not 'name = number'}

test params-missing {a file without every fitted parameter fails} -body {
    simulate::read_params [file join $cases params missing.params]
} -returnCodes error -match glob -result {*missing.params: no parameter tn1}

test params-absent {an absent file fails} -body {
    simulate::read_params [file join $cases params absent.params]
} -returnCodes error -match glob -result {*absent.params: no such file}

# LOGS

test log-errors {error lines are found and warnings pass} -body {
    simulate::log_errors [join {
        "Warning: singular matrix:  check nodes a and b"
        "Error: unknown subckt: xq1 vbe1 vbe1 0 0 npn13g2"
        "doAnalyses: TRAN:  Timestep too small"
        "Note: No compatibility mode selected!"
        "errors = 0"
        "OSDI(debug) n.xcore.x86.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"
    } \n]
} -result {{Error: unknown subckt: xq1 vbe1 vbe1 0 0 npn13g2} {doAnalyses: TRAN:  Timestep too small}}

# FAILED RUNS

test ngspice-error {a deck that ngspice cannot read fails} -body {
    set folder [file join $root build model_test_[pid] broken]
    file mkdir $folder
    simulate::write_file [file join $folder broken.sp] "* broken\n.include nokit.spice\n.end\n"
    simulate::ngspice [file join $folder broken.sp]
} -returnCodes error -match glob -result {ngspice on broken.sp*}

# Exit status and standard error of a script run with some SIGNOFF variables
proc run_script {script arguments settings} {
    global root
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $settings
    set status [catch {exec [info nameofexecutable] [file join $root model $script] {*}$arguments 2>@1} output options]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test run-unset {the bench fails outside signoff} -body {
    run_script run.tcl {} {}
} -result {1 {model: SIGNOFF_DIR is not set}}

test run-no-header {the bench fails when its header is missing} -body {
    set folder [file join $root build model_test_[pid] noheader]
    file mkdir $folder
    run_script run.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $cases params good.params]]
} -match glob -result {1 {model: */noheader/header.spice: no such file}}

test records-usage {the records need a folder and corners} -body {
    run_script records.tcl {} {}
} -result {1 {records: usage: tclsh model/records.tcl OUT CORNER...}}

test records-missing-bench {a corner whose bench did not finish is recorded as failed} -body {
    set folder [file join $root build model_test_[pid] records]
    file mkdir $folder
    lassign [run_script records.tcl [list $folder tt] {}] status last
    set channel [open [file join $folder records summary.txt] r]
    set summary [string trim [read $channel]]
    close $channel
    list $status $last [string match {tt: FAILED, *model.params: no such file; the model bench did not finish at tt} $summary]
} -result {1 {records: 1 of 1 corners failed} 1}

# COMPILED MODEL
# The Verilog-A model against the same equations solved here by bisection.

proc reference {params celsius} {
    set groups {}
    foreach suffix {1 8 o} units [list [dict get $params units1] [dict get $params units8] [dict get $params unitso]] {
        dict set groups $suffix [dict create n [dict get $params n$suffix] tn [dict get $params tn$suffix] \
            lnis [expr {log($units * [dict get $params is$suffix])}] \
            xti [dict get $params xti$suffix] eg [dict get $params eg$suffix]]
    }
    set unit [fit::resistance [dict create r0 [dict get $params runit] tc1 [dict get $params tc1] \
        tc2 [dict get $params tc2]] $celsius]
    set r1 [expr {[dict get $params r1_units] * $unit}]
    set r2 [expr {[dict get $params r2_units] * $unit}]
    set low 1e-7
    set high 1e-3
    for {set step 0} {$step < 200} {incr step} {
        set current [expr {0.5 * ($low + $high)}]
        set balance [expr {[fit::diode_voltage [dict get $groups 1] $celsius $current]
                           - [fit::diode_voltage [dict get $groups 8] $celsius $current] - $current * $r1}]
        if {$balance > 0} { set low $current } else { set high $current }
    }
    return [expr {[fit::diode_voltage [dict get $groups o] $celsius $current] + $current * $r2}]
}

proc run_model {params name} {
    global root
    set folder [file join $root build model_test_[pid] $name]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    simulate::write_file $header ".option reltol=1e-6\n.temp 27\n.param vdd=3.3\n"
    set osdi [simulate::compile $folder]
    simulate::model_deck [file join $folder model.sp] $header $osdi $params "dc temp -40 125 5"
    simulate::ngspice [file join $folder model.sp]
    return [simulate::columns [file join $folder model.dat] {temp-sweep vref vbe1 vbe8 vout tpin} 34]
}

test model-reference {the compiled model solves the core as the equations say} -body {
    set params [simulate::read_params [file join $cases params good.params]]
    set columns [run_model $params reference]
    set worst 0.0
    foreach t [dict get $columns temp-sweep] vref [dict get $columns vref] vout [dict get $columns vout] \
            tpin [dict get $columns tpin] {
        set worst [expr {max($worst, abs($vref - [reference $params $t]))}]
        if {![near [expr {127 / 128.0 * $vref}] $vout 1e-7]} {
            return "VOUT $vout at $t C is not 127/128 of $vref"
        }
    }
    list [expr {$worst < 1e-6}] [expr {abs([simulate::at $columns vref 25] - 1.042) < 0.01}]
} -result {1 1}

test model-tpin {the VREF channel drops its resistance into the pin's load} -body {
    set params [dict merge [simulate::read_params [file join $cases params good.params]] \
        {rtest2 75e3 tctest2 -2.3e-3 tc2test2 0}]
    set columns [run_model $params tpin]
    set result {}
    foreach celsius {-40 125} {
        set resistance [expr {75e3 * (1 - 2.3e-3 * $celsius + 2.3e-3 * 27)}]
        set vref [simulate::at $columns vref $celsius]
        lappend result [near [expr {$vref * 1e9 / (1e9 + $resistance)}] [simulate::at $columns tpin $celsius] 1e-7]
    }
    set result
} -result {1 1}

test model-r2-units {one R2 unit fewer lowers V_REF by one unit's share of I R2} -body {
    set params [simulate::read_params [file join $cases params good.params]]
    set short [dict replace $params r2_units 54]
    set full [simulate::at [run_model $params full] vref 25]
    set shorter [simulate::at [run_model $short short] vref 25]
    set expected [expr {[reference $params 25] - [reference $short 25]}]
    list [near $expected [expr {$full - $shorter}] 1e-4] [expr {$full - $shorter > 5e-3}]
} -result {1 1}

file delete -force [file join $root build model_test_[pid]]
cleanupTests
