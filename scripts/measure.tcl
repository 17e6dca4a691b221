package require Tcl 8.6

namespace eval measure {
    namespace export read_columns box_tc inl_endpoint log_seconds
}

# NUMBER CHECKS
# Tcl's own number parser takes nan, inf, hex and octal, none of which
# ngspice writes for a valid result, so fields are matched as plain decimals.

proc measure::is_decimal {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

proc measure::check_numbers {what numbers} {
    set index 0
    foreach number $numbers {
        if {![is_decimal $number]} {
            if {[regexp -nocase {^[+-]?(nan|inf)} $number]} {
                error "$what: item $index is $number, not a finite number"
            }
            error "$what: item $index ('$number') is not a number"
        }
        incr index
    }
}

# WRDATA FILES

proc measure::read_columns {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read ($channel)"
    }
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} {
            lappend rows $number $line
        }
    }
    if {[llength $rows] == 0} {
        error "$path: file is empty"
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $rows 1]]
    foreach name $names {
        if {[is_decimal $name]} {
            error "$path: first line holds numbers, not a header of vector names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: repeated vector names in the header ($names)"
    }
    if {[llength $rows] == 2} {
        error "$path: header but no data rows"
    }

    # data rows
    set width [llength $names]
    set columns [lrepeat $width {}]
    foreach {number line} [lrange $rows 2 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] fields, expected $width ($names)"
        }
        for {set column 0} {$column < $width} {incr column} {
            set field [lindex $fields $column]
            if {![is_decimal $field]} {
                set name [lindex $names $column]
                if {[regexp -nocase {^[+-]?(nan|inf)} $field]} {
                    error "$path line $number: $name is $field, not a finite number"
                }
                error "$path line $number: $name is '$field', not a number"
            }
            lset columns $column end+1 [expr {double($field)}]
        }
    }

    set result [dict create]
    foreach name $names values $columns {
        dict set result $name $values
    }
    return $result
}

# BOX-METHOD TC
# TC = (Vmax - Vmin) / (Vnom (Tmax - Tmin)) in ppm/C, with Vnom the value at
# the temperature closest to 27 C (the lower one on a tie).

proc measure::box_tc {temperatures values} {
    if {[llength $temperatures] != [llength $values]} {
        error "box_tc: [llength $temperatures] temperatures but [llength $values] values"
    }
    if {[llength $temperatures] < 3} {
        error "box_tc: [llength $temperatures] points, at least 3 needed"
    }
    check_numbers "box_tc temperatures" $temperatures
    check_numbers "box_tc values" $values

    set direction [expr {[lindex $temperatures 1] > [lindex $temperatures 0] ? 1 : -1}]
    set previous {}
    foreach temperature $temperatures {
        if {$previous ne "" && ($temperature - $previous) * $direction <= 0} {
            error "box_tc: temperatures are not strictly monotonic ($previous then $temperature)"
        }
        set previous $temperature
    }

    set nominal_index 0
    for {set index 1} {$index < [llength $temperatures]} {incr index} {
        set offset [expr {abs([lindex $temperatures $index] - 27.0)}]
        set best [expr {abs([lindex $temperatures $nominal_index] - 27.0)}]
        if {$offset < $best || ($offset == $best && [lindex $temperatures $index] < [lindex $temperatures $nominal_index])} {
            set nominal_index $index
        }
    }
    set nominal [lindex $values $nominal_index]
    set nominal_temperature [lindex $temperatures $nominal_index]
    if {$nominal <= 0} {
        error "box_tc: value $nominal at $nominal_temperature C is not positive"
    }

    set highest [tcl::mathfunc::max {*}$values]
    set lowest [tcl::mathfunc::min {*}$values]
    set span [expr {abs([lindex $temperatures end] - [lindex $temperatures 0])}]
    return [expr {($highest - $lowest) / ($nominal * $span) * 1e6}]
}

# ENDPOINT-FIT INL
# Returns a dict: worst (largest |INL| in LSB), signed (its value with sign)
# and code (where it occurs, the lowest code on a tie).

proc measure::inl_endpoint {codes values} {
    if {[llength $codes] != [llength $values]} {
        error "inl_endpoint: [llength $codes] codes but [llength $values] values"
    }
    if {[llength $codes] < 2} {
        error "inl_endpoint: [llength $codes] codes, at least 2 needed"
    }
    check_numbers "inl_endpoint codes" $codes
    check_numbers "inl_endpoint values" $values

    set integers {}
    foreach code $codes {
        if {$code != round($code)} {
            error "inl_endpoint: code $code is not an integer"
        }
        lappend integers [expr {round($code)}]
    }
    set previous {}
    foreach code $integers {
        if {$previous ne "" && $code <= $previous} {
            error "inl_endpoint: codes are not strictly increasing ($previous then $code)"
        }
        set previous $code
    }

    set first_code [lindex $integers 0]
    set first_value [lindex $values 0]
    set lsb [expr {double([lindex $values end] - $first_value) / ([lindex $integers end] - $first_code)}]
    if {$lsb == 0} {
        error "inl_endpoint: first and last codes give the same value, so the LSB is zero"
    }

    set worst -1.0
    foreach code $integers value $values {
        set inl [expr {($value - ($first_value + $lsb * ($code - $first_code))) / $lsb}]
        if {abs($inl) > $worst} {
            set worst [expr {abs($inl)}]
            set signed $inl
            set worst_code $code
        }
    }
    return [dict create worst $worst signed $signed code $worst_code]
}

# RUN LOG
# ngspice prints "Total elapsed time (seconds) = N" only when the deck calls
# rusage. It is wall-clock time, as is its "Total analysis time".

proc measure::log_seconds {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set seconds {}
    foreach {line value} [regexp -all -inline -line {^\s*Total elapsed time \(seconds\) = (\S+)} $text] {
        if {[is_decimal $value]} {
            set seconds $value
        }
    }
    return $seconds
}

package provide measure 1.0
