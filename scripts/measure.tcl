package require Tcl 8.6

namespace eval measure {
    namespace export read_columns box_tc inl_endpoint log_seconds read_raw_points device_noise block_noise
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

# NGSPICE BINARY RAW FILES
# Returns a dict from each asked-for scale value to a dict of every vector's value at
# the point whose scale lies within 0.1 % of it. Only real plots are read.

proc measure::read_raw_points {path scale_values} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path rb]
    set names {}
    set count ""
    set points ""
    set in_variables 0
    while {[gets $channel line] >= 0} {
        if {$line eq "Binary:"} {
            break
        }
        if {[regexp {^Flags: (.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            close $channel
            error "$path: flags '[string trim $flags]', only real plots are read"
        }
        regexp {^No\. Variables: (\d+)} $line -> count
        regexp {^No\. Points: (\d+)} $line -> points
        if {$line eq "Variables:"} {
            set in_variables 1
            continue
        }
        if {$in_variables} {
            set fields [split [string trimleft $line \t] \t]
            if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]} {
                close $channel
                error "$path: unread variable line '$line'"
            }
            lappend names [lindex $fields 1]
        }
    }
    if {$line ne "Binary:"} {
        close $channel
        error "$path: no binary data (an ascii or cut-off file)"
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        close $channel
        error "$path: header lists [llength $names] variables, expected '$count'"
    }
    set start [tell $channel]
    set size [file size $path]
    if {$size - $start != $count * $points * 8} {
        close $channel
        error "$path: [expr {$size - $start}] bytes of data, expected [expr {$count * $points * 8}]"
    }

    # The scale is the first vector of each point.
    set scale {}
    for {set point 0} {$point < $points} {incr point} {
        seek $channel [expr {$start + $point * $count * 8}]
        binary scan [read $channel 8] q value
        lappend scale $value
    }
    set result [dict create]
    foreach wanted $scale_values {
        set found -1
        set index 0
        foreach value $scale {
            if {abs($value - $wanted) <= 1e-3 * abs($wanted)} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            close $channel
            error "$path: no point at $wanted (scale from [lindex $scale 0] to [lindex $scale end])"
        }
        seek $channel [expr {$start + $found * $count * 8}]
        binary scan [read $channel [expr {$count * 8}]] q$count values
        set row [dict create]
        foreach name $names value $values {
            if {[regexp -nocase {nan|inf} $value]} {
                close $channel
                error "$path: $name is $value at $wanted, not a finite number"
            }
            dict set row $name $value
        }
        dict set result $wanted $row
    }
    close $channel
    return $result
}

# NOISE BY DEVICE AND BLOCK
# entries maps each noise vector's name (after its prefix) to its value. An OSDI
# device's own line is not its noise in this ngspice, so a device that has sources
# ("DEVICE_SOURCE" names) is the root sum of squares of them. Returns a dict from
# device to its noise.

proc measure::device_noise {entries} {
    set parent {}
    foreach {name value} $entries {
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
            set prefix [string range $name 0 [expr {$cut - 1}]]
            if {[dict exists $entries $prefix]} {
                dict set parent $name $prefix
                break
            }
        }
    }
    set devices [dict create]
    set sources [dict create]
    dict for {name value} $entries {
        check_numbers "device_noise $name" [list $value]
        if {[dict exists $parent $name]} {
            dict lappend sources [dict get $parent $name] $value
        } else {
            dict set devices $name $value
        }
    }
    dict for {device own} $devices {
        if {[dict exists $sources $device]} {
            set square 0.0
            foreach value [dict get $sources $device] {
                set square [expr {$square + $value * $value}]
            }
            dict set devices $device [expr {sqrt($square)}]
        }
    }
    return $devices
}

# Device names are LETTER.xdut.BLOCK...; each block's noise is the root sum of
# squares of its devices. A device outside the device under test is its own block.

proc measure::block_noise {devices} {
    set blocks [dict create]
    dict for {device value} $devices {
        if {![regexp {^[a-z]\.xdut\.([^.]+)\.} $device -> block]} {
            set block $device
        }
        set before [expr {[dict exists $blocks $block] ? [dict get $blocks $block] : 0.0}]
        dict set blocks $block [expr {$before + $value * $value}]
    }
    dict for {block square} $blocks {
        dict set blocks $block [expr {sqrt($square)}]
    }
    return $blocks
}

package provide measure 1.0
