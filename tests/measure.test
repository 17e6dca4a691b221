package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# NUMERIC MATCHING
# Figures match to a relative 1e-9, far tighter than any mistake to catch.

proc near {expected actual {tolerance 1e-9}} {
    if {![string is double -strict $actual]} {
        return 0
    }
    expr {abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc list_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach one $expected other $actual {
        if {![near $one $other]} {
            return 0
        }
    }
    return 1
}

proc dict_near {expected actual} {
    if {[dict keys $expected] ne [dict keys $actual]} {
        return 0
    }
    list_near [dict values $expected] [dict values $actual]
}

customMatch near near
customMatch list-near list_near
customMatch dict-near dict_near

# READ_COLUMNS

test read-good {ngspice's own wrdata file reads as named columns} -body {
    set columns [measure::read_columns $cases/wrdata/tc.dat]
    list [dict keys $columns] [llength [dict get $columns temp-sweep]] \
        [lindex [dict get $columns temp-sweep] 0] [lindex [dict get $columns temp-sweep] end] \
        [near [expr {3.3 / (2 - 0.067)}] [lindex [dict get $columns vref] 0] 1e-8]
} -result {{temp-sweep vref} 34 -40.0 125.0 1}

test read-order {rows keep their order and fields their columns} -body {
    measure::read_columns $cases/columns/good.dat
} -result {temp-sweep {-40.0 27.0 125.0} vref {1.2 1.21 1.205}}

test read-blank-lines {blank lines around the data are skipped} -body {
    measure::read_columns $cases/columns/blank_lines.dat
} -result {temp-sweep {-40.0 27.0 125.0} vref {1.2 1.21 1.205}}

test read-dac {the DAC loop file has code and vout columns} -body {
    set columns [measure::read_columns $cases/wrdata/dac.dat]
    list [dict keys $columns] [llength [dict get $columns code]] [lindex [dict get $columns code] end] \
        [lindex [dict get $columns vout] end]
} -result {{code vout} 64 63.0 1.190625}

test read-missing {a missing file fails} -body {
    measure::read_columns $cases/columns/absent.dat
} -returnCodes error -match glob -result {*absent.dat: no such file}

test read-empty {an empty file fails} -body {
    measure::read_columns $cases/columns/empty.dat
} -returnCodes error -match glob -result {*empty.dat: file is empty}

test read-blank-only {a file of blank lines fails} -body {
    measure::read_columns $cases/columns/blank_only.dat
} -returnCodes error -match glob -result {*blank_only.dat: file is empty}

test read-header-only {a header with no rows fails} -body {
    measure::read_columns $cases/columns/header_only.dat
} -returnCodes error -match glob -result {*header but no data rows}

test read-no-header {numbers on the first line fail} -body {
    measure::read_columns $cases/columns/no_header.dat
} -returnCodes error -match glob -result {*first line holds numbers*}

test read-repeated-names {a repeated vector name fails} -body {
    measure::read_columns $cases/columns/repeated_names.dat
} -returnCodes error -match glob -result {*repeated vector names*}

test read-short-row {a row with a missing field fails} -body {
    measure::read_columns $cases/columns/short_row.dat
} -returnCodes error -match glob -result {*short_row.dat line 3: 1 fields, expected 2*}

test read-long-row {a row with an extra field fails} -body {
    measure::read_columns $cases/columns/long_row.dat
} -returnCodes error -match glob -result {*long_row.dat line 3: 3 fields, expected 2*}

test read-text {a field that is not a number fails} -body {
    measure::read_columns $cases/columns/text_field.dat
} -returnCodes error -match glob -result {*line 3: vref is '1.21OOOOOOe+00', not a number}

test read-hex {a hexadecimal field fails} -body {
    measure::read_columns $cases/columns/hex.dat
} -returnCodes error -match glob -result {*line 3: vref is '0x1F', not a number}

foreach {name field} {nan nan minus_nan -nan inf inf minus_inf -inf} {
    test read-$name "a field of $field fails" -body {
        measure::read_columns $cases/columns/$name.dat
    } -returnCodes error -match glob -result "*line 3: vref is $field, not a finite number"
}

# BOX_TC

test tc-linear {three points with the nominal in the middle} -body {
    measure::box_tc {-40 27 125} {1.0 1.1 1.2}
} -match near -result [expr {0.2 / (1.1 * 165) * 1e6}]

test tc-falling {a falling curve gives the same positive TC} -body {
    measure::box_tc {-40 27 125} {1.2 1.1 1.0}
} -match near -result [expr {0.2 / (1.1 * 165) * 1e6}]

test tc-parabola {a curvature with its peak inside the box} -body {
    set temperatures {}
    set values {}
    for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
        lappend temperatures $temperature
        lappend values [expr {1.25 - 2e-6 * ($temperature - 40) ** 2}]
    }
    measure::box_tc $temperatures $values
} -match near -result [expr {(1.25 - 1.23555) / (1.24955 * 165) * 1e6}]

test tc-extremes-inside-1 {highest first, lowest inside} -body {
    measure::box_tc {-40 0 27 80 125} {1.30 1.10 1.20 1.25 1.15}
} -match near -result [expr {0.2 / (1.2 * 165) * 1e6}]

test tc-extremes-inside-2 {lowest inside, highest last} -body {
    measure::box_tc {-40 0 27 80 125} {1.15 1.25 1.20 1.10 1.30}
} -match near -result [expr {0.2 / (1.2 * 165) * 1e6}]

test tc-extremes-inside-3 {highest and lowest both inside, either order} -body {
    list [measure::box_tc {-40 0 27 80 125} {1.20 1.30 1.20 1.05 1.20}] \
        [measure::box_tc {-40 0 27 80 125} {1.20 1.05 1.20 1.30 1.20}]
} -match list-near -result [list [expr {0.25 / (1.2 * 165) * 1e6}] [expr {0.25 / (1.2 * 165) * 1e6}]]

test tc-nominal-closest {the nominal is the value nearest 27 C, not the mean} -body {
    measure::box_tc {-40 20 30 125} {1.0 2.0 4.0 1.0}
} -match near -result [expr {3.0 / (4.0 * 165) * 1e6}]

test tc-nominal-below {the nominal can lie below 27 C} -body {
    measure::box_tc {-40 25 30 125} {1.0 2.0 4.0 1.0}
} -match near -result [expr {3.0 / (2.0 * 165) * 1e6}]

test tc-nominal-tie {on a tie the lower temperature gives the nominal} -body {
    measure::box_tc {-40 26 28 125} {1.0 2.0 4.0 1.0}
} -match near -result [expr {3.0 / (2.0 * 165) * 1e6}]

test tc-span {the box width is the whole sweep} -body {
    measure::box_tc {0 27 50} {1.0 1.1 1.2}
} -match near -result [expr {0.2 / (1.1 * 50) * 1e6}]

test tc-descending {a sweep from hot to cold gives the same TC} -body {
    measure::box_tc {125 80 27 0 -40} {1.30 1.25 1.20 1.10 1.15}
} -match near -result [expr {0.2 / (1.2 * 165) * 1e6}]

test tc-two-points {fewer than 3 points fail} -body {
    measure::box_tc {-40 125} {1.2 1.2}
} -returnCodes error -result {box_tc: 2 points, at least 3 needed}

test tc-lengths {unequal lengths fail} -body {
    measure::box_tc {-40 27 125} {1.2 1.2}
} -returnCodes error -result {box_tc: 3 temperatures but 2 values}

test tc-not-monotonic {a sweep that turns back fails} -body {
    measure::box_tc {-40 50 27 125} {1.2 1.2 1.2 1.2}
} -returnCodes error -result {box_tc: temperatures are not strictly monotonic (50 then 27)}

test tc-repeated {a repeated temperature fails} -body {
    measure::box_tc {-40 27 27 125} {1.2 1.2 1.2 1.2}
} -returnCodes error -result {box_tc: temperatures are not strictly monotonic (27 then 27)}

test tc-repeated-first {a repeated first temperature fails} -body {
    measure::box_tc {-40 -40 27 125} {1.2 1.2 1.2 1.2}
} -returnCodes error -result {box_tc: temperatures are not strictly monotonic (-40 then -40)}

test tc-zero-nominal {a zero nominal fails} -body {
    measure::box_tc {-40 27 125} {0.1 0 0.1}
} -returnCodes error -result {box_tc: value 0 at 27 C is not positive}

test tc-negative-nominal {a negative nominal fails} -body {
    measure::box_tc {-40 27 125} {0.1 -1.2 0.1}
} -returnCodes error -result {box_tc: value -1.2 at 27 C is not positive}

test tc-nan {a nan value fails} -body {
    measure::box_tc {-40 27 125} {1.2 NaN 1.2}
} -returnCodes error -result {box_tc values: item 1 is NaN, not a finite number}

test tc-text {a word among the temperatures fails} -body {
    measure::box_tc {-40 room 125} {1.2 1.2 1.2}
} -returnCodes error -result {box_tc temperatures: item 1 ('room') is not a number}

# INL_ENDPOINT

proc ramp {first lsb count {changes {}}} {
    set values {}
    for {set code 0} {$code < $count} {incr code} {
        lappend values [expr {$first + $lsb * $code}]
    }
    foreach {code offset} $changes {
        lset values $code [expr {[lindex $values $code] + $offset}]
    }
    return $values
}

proc codes {count} {
    set codes {}
    for {set code 0} {$code < $count} {incr code} {
        lappend codes $code
    }
    return $codes
}

test inl-single {one code off by 0.3 LSB} -body {
    measure::inl_endpoint [codes 64] [ramp 0.6 0.009375 64 {10 0.0028125}]
} -match dict-near -result {worst 0.3 signed 0.3 code 10}

test inl-bow {a bow peaks on codes 31 and 32, the lower is reported} -body {
    set values {}
    foreach code [codes 64] {
        lappend values [expr {0.6 + 0.009375 * $code + 4e-6 * $code * (63 - $code)}]
    }
    measure::inl_endpoint [codes 64] $values
} -match dict-near -result [list worst [expr {4e-6 * 31 * 32 / 0.009375}] signed [expr {4e-6 * 31 * 32 / 0.009375}] code 31]

test inl-gain-offset {gain and offset errors alone give zero INL} -body {
    dict get [measure::inl_endpoint [codes 64] [ramp 0.55 0.0091 64]] worst
} -match near -result 0.0

test inl-endpoint-line {the line runs through the end codes, not through zero} -body {
    measure::inl_endpoint [codes 64] [ramp 0.6 0.009375 64 {32 0.0046875}]
} -match dict-near -result {worst 0.5 signed 0.5 code 32}

foreach {name first last result} {
    first-positive  0.2  -0.4 {worst 0.4 signed -0.4 code 62}
    first-negative  -0.4 0.2  {worst 0.4 signed -0.4 code 1}
    last-negative   0.4  -0.2 {worst 0.4 signed 0.4 code 1}
    last-positive   -0.2 0.4  {worst 0.4 signed 0.4 code 62}
} {
    test inl-inner-$name "worst at the first or last inner code ($first at 1, $last at 62)" -body {
        measure::inl_endpoint [codes 64] [ramp 0.6 0.01 64 [list 1 [expr {$first * 0.01}] 62 [expr {$last * 0.01}]]]
    } -match dict-near -result $result
}

test inl-tie {an exact tie goes to the lower code} -body {
    measure::inl_endpoint {0 1 2 3 4} {0.0 1.5 2.0 2.5 4.0}
} -match dict-near -result {worst 0.5 signed 0.5 code 1}

test inl-gaps {codes with gaps use the code distance} -body {
    measure::inl_endpoint {3 5 9} {1.0 1.3 1.6}
} -match dict-near -result {worst 1.0 signed 1.0 code 5}

test inl-falling {a falling DAC keeps the sign along its own steps} -body {
    measure::inl_endpoint [codes 64] [ramp 1.2 -0.01 64 {10 -0.003}]
} -match dict-near -result {worst 0.3 signed 0.3 code 10}

test inl-float-codes {codes written as floats are taken as integers} -body {
    measure::inl_endpoint {0.0 1.0 2.0} {0.0 1.5 2.0}
} -match dict-near -result {worst 0.5 signed 0.5 code 1}

test inl-one-code {fewer than 2 codes fail} -body {
    measure::inl_endpoint {0} {0.6}
} -returnCodes error -result {inl_endpoint: 1 codes, at least 2 needed}

test inl-lengths {unequal lengths fail} -body {
    measure::inl_endpoint {0 1 2} {0.6 0.7}
} -returnCodes error -result {inl_endpoint: 3 codes but 2 values}

test inl-unsorted {unsorted codes fail} -body {
    measure::inl_endpoint {0 2 1 3} {0.6 0.62 0.61 0.63}
} -returnCodes error -result {inl_endpoint: codes are not strictly increasing (2 then 1)}

test inl-repeated {a repeated code fails} -body {
    measure::inl_endpoint {0 1 1 2} {0.6 0.61 0.61 0.62}
} -returnCodes error -result {inl_endpoint: codes are not strictly increasing (1 then 1)}

test inl-zero-lsb {equal end values fail} -body {
    measure::inl_endpoint {0 1 2} {0.6 0.7 0.6}
} -returnCodes error -result {inl_endpoint: first and last codes give the same value, so the LSB is zero}

test inl-fraction {a fractional code fails} -body {
    measure::inl_endpoint {0 1.5 2} {0.6 0.7 0.8}
} -returnCodes error -result {inl_endpoint: code 1.5 is not an integer}

test inl-inf {an infinite value fails} -body {
    measure::inl_endpoint {0 1 2} {0.6 Inf 0.8}
} -returnCodes error -result {inl_endpoint values: item 1 is Inf, not a finite number}

# RUN LOG

test log-elapsed {the elapsed-time line of rusage is read} -body {
    measure::log_seconds $cases/tc_parabola/run.log
} -result 12.5

test log-none {a log without rusage gives nothing} -body {
    measure::log_seconds $cases/dac_bow/run.log
} -result {}

test log-missing {a missing log gives nothing} -body {
    measure::log_seconds $cases/columns/absent.log
} -result {}

cleanupTests
