package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval fit {
    namespace export lstsq diode diode_voltage resistor resistance
    variable k_over_q 8.617333262e-5
    variable kelvin 273.15
    variable t0 300.15
}

# CHECKS

proc fit::finite {what values} {
    measure::check_numbers $what $values
}

proc fit::same_length {what args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "$what: lists of [join [lmap one $args {llength $one}] { and }] items differ in length"
        }
    }
    return $length
}

proc fit::positive {what values} {
    foreach value $values {
        if {$value <= 0} {
            error "$what $value is not positive"
        }
    }
}

proc fit::distinct {values} {
    llength [lsort -real -unique $values]
}

# LINEAR LEAST SQUARES
# Householder QR on the rows, each column scaled to unit norm first, so columns of
# very different size (an offset beside a temperature squared) keep their precision.

proc fit::lstsq {rows targets} {
    set count [llength $rows]
    if {$count != [llength $targets]} {
        error "lstsq: $count rows but [llength $targets] targets"
    }
    if {$count == 0} {
        error "lstsq: no rows"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "lstsq: $count rows for $width unknowns"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "lstsq: rows differ in length"
        }
    }

    set scales {}
    for {set j 0} {$j < $width} {incr j} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $j] ** 2}] }
        if {$sum == 0} {
            error "lstsq: column $j is zero, so the problem is singular"
        }
        lappend scales [expr {sqrt($sum)}]
    }
    set a {}
    foreach row $rows {
        lappend a [lmap value $row scale $scales {expr {double($value) / $scale}}]
    }
    set b [lmap value $targets {expr {double($value)}}]

    for {set j 0} {$j < $width} {incr j} {
        set norm 0.0
        for {set i $j} {$i < $count} {incr i} { set norm [expr {$norm + [lindex $a $i $j] ** 2}] }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-12} {
            error "lstsq: column $j depends on the others, so the problem is singular"
        }
        set pivot [lindex $a $j $j]
        set alpha [expr {$pivot > 0 ? -$norm : $norm}]
        set v [list [expr {$pivot - $alpha}]]
        for {set i [expr {$j + 1}]} {$i < $count} {incr i} { lappend v [lindex $a $i $j] }
        set vv 0.0
        foreach x $v { set vv [expr {$vv + $x * $x}] }
        for {set k $j} {$k < $width} {incr k} {
            set dot 0.0
            set i $j
            foreach x $v {
                set dot [expr {$dot + $x * [lindex $a $i $k]}]
                incr i
            }
            set factor [expr {2.0 * $dot / $vv}]
            set i $j
            foreach x $v {
                lset a $i $k [expr {[lindex $a $i $k] - $factor * $x}]
                incr i
            }
        }
        set dot 0.0
        set i $j
        foreach x $v {
            set dot [expr {$dot + $x * [lindex $b $i]}]
            incr i
        }
        set factor [expr {2.0 * $dot / $vv}]
        set i $j
        foreach x $v {
            lset b $i [expr {[lindex $b $i] - $factor * $x}]
            incr i
        }
    }

    set solution [lrepeat $width 0.0]
    for {set j [expr {$width - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $b $j]
        for {set k [expr {$j + 1}]} {$k < $width} {incr k} {
            set sum [expr {$sum - [lindex $a $j $k] * [lindex $solution $k]}]
        }
        lset solution $j [expr {$sum / [lindex $a $j $j]}]
    }
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

# DIODE GROUP
# V_BE = n(T) (V_T ln(I / I_S0) - XTI V_T ln(T / T0) + EG (1 - T / T0))
# with n(T) = N (1 + TN (T - T0)). This is the ideal collector current of the kit's
# VBIC card (XTI = XIS/NF, EG = EA/NF), so base current and series resistance are
# left in the residuals. Temperatures are in C, T0 is 27 C.

proc fit::diode_terms {params celsius current} {
    variable k_over_q
    variable kelvin
    variable t0
    set kelvins [expr {$celsius + $kelvin}]
    set vt [expr {$k_over_q * $kelvins}]
    set ratio [expr {$kelvins / $t0}]
    set n [expr {[dict get $params n] * (1.0 + [dict get $params tn] * ($kelvins - $t0))}]
    set bracket [expr {$vt * (log($current) - [dict get $params lnis])
                       - [dict get $params xti] * $vt * log($ratio)
                       + [dict get $params eg] * (1.0 - $ratio)}]
    return [list $n $bracket $vt $ratio [expr {$kelvins - $t0}]]
}

proc fit::diode_voltage {params celsius current} {
    lassign [diode_terms $params $celsius $current] n bracket
    return [expr {$n * $bracket}]
}

proc fit::diode {temperatures currents voltages} {
    variable k_over_q
    variable kelvin
    variable t0
    set count [same_length diode $temperatures $currents $voltages]
    finite "diode temperatures" $temperatures
    finite "diode currents" $currents
    finite "diode voltages" $voltages
    positive "diode: current" $currents
    if {[distinct $temperatures] < 3} {
        error "diode: [distinct $temperatures] temperatures, at least 3 needed"
    }
    if {[distinct $currents] < 2} {
        error "diode: [distinct $currents] currents, at least 2 needed"
    }

    # Start: the slope against ln I at each temperature gives n(T) V_T, so N and TN.
    set slopes {}
    set offsets {}
    foreach celsius [lsort -real -unique $temperatures] {
        set rows {}
        set targets {}
        foreach t $temperatures i $currents v $voltages {
            if {$t == $celsius} {
                lappend rows [list 1.0 [expr {log($i)}]]
                lappend targets $v
            }
        }
        if {[llength $rows] < 2 || [distinct [lmap row $rows {lindex $row 1}]] < 2} {
            error "diode: at $celsius C fewer than 2 currents"
        }
        set kelvins [expr {$celsius + $kelvin}]
        lappend slopes [list 1.0 [expr {$kelvins - $t0}]]
        lappend offsets [expr {[lindex [lstsq $rows $targets] 1] / ($k_over_q * $kelvins)}]
    }
    lassign [lstsq $slopes $offsets] n nt
    set params [dict create n $n tn [expr {$nt / $n}] lnis 0.0 xti 0.0 eg 0.0]

    # Then I_S(T) with n(T) held, which is linear.
    set rows {}
    set targets {}
    foreach t $temperatures i $currents v $voltages {
        lassign [diode_terms $params $t $i] n bracket vt ratio
        lappend rows [list [expr {-$vt}] [expr {-$vt * log($ratio)}] [expr {1.0 - $ratio}]]
        lappend targets [expr {$v / $n - $vt * log($i)}]
    }
    lassign [lstsq $rows $targets] lnis xti eg
    dict set params lnis $lnis
    dict set params xti $xti
    dict set params eg $eg

    # Gauss-Newton on all five together.
    for {set step 0} {$step < 20} {incr step} {
        set rows {}
        set residuals {}
        foreach t $temperatures i $currents v $voltages {
            lassign [diode_terms $params $t $i] n bracket vt ratio dt
            set nominal [dict get $params n]
            lappend rows [list [expr {$n / $nominal * $bracket}] [expr {$nominal * $dt * $bracket}] \
                [expr {-$n * $vt}] [expr {-$n * $vt * log($ratio)}] [expr {$n * (1.0 - $ratio)}]]
            lappend residuals [expr {$v - $n * $bracket}]
        }
        set change [lstsq $rows $residuals]
        foreach name {n tn lnis xti eg} delta $change {
            dict set params $name [expr {[dict get $params $name] + $delta}]
        }
        set shift 0.0
        foreach row $rows {
            set sum 0.0
            foreach x $row delta $change { set sum [expr {$sum + $x * $delta}] }
            set shift [expr {max($shift, abs($sum))}]
        }
        if {$shift < 1e-12} {
            break
        }
    }
    if {$shift >= 1e-9} {
        error "diode: the fit did not settle ([format %.3g $shift] V change after 20 steps)"
    }

    return [dict merge $params [residuals $count [lmap t $temperatures i $currents v $voltages {
        expr {$v - [diode_voltage $params $t $i]}
    }]]]
}

# RESISTOR
# R(T) = R0 (1 + TC1 (T - T0) + TC2 (T - T0)^2), T0 at 27 C.

proc fit::resistance {params celsius} {
    variable kelvin
    variable t0
    set dt [expr {$celsius + $kelvin - $t0}]
    return [expr {[dict get $params r0] * (1.0 + [dict get $params tc1] * $dt + [dict get $params tc2] * $dt * $dt)}]
}

proc fit::resistor {temperatures resistances} {
    variable kelvin
    variable t0
    set count [same_length resistor $temperatures $resistances]
    finite "resistor temperatures" $temperatures
    finite "resistor resistances" $resistances
    positive "resistor: resistance" $resistances
    if {[distinct $temperatures] < 4} {
        error "resistor: [distinct $temperatures] temperatures, at least 4 needed"
    }
    set rows {}
    foreach celsius $temperatures {
        set dt [expr {$celsius + $kelvin - $t0}]
        lappend rows [list 1.0 $dt [expr {$dt * $dt}]]
    }
    lassign [lstsq $rows $resistances] r0 a b
    set params [dict create r0 $r0 tc1 [expr {$a / $r0}] tc2 [expr {$b / $r0}]]
    return [dict merge $params [residuals $count [lmap t $temperatures r $resistances {
        expr {$r - [resistance $params $t]}
    }]]]
}

# Root-mean-square and largest absolute residual.
proc fit::residuals {count values} {
    set sum 0.0
    set largest 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
        set largest [expr {max($largest, abs($value))}]
    }
    return [dict create rms [expr {sqrt($sum / $count)}] max $largest]
}

package provide fit 1.0
