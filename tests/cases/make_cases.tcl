set root [file dirname [file normalize [info script]]]

proc write_case {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Rows as ngspice's wrdata writes them, with the same spacing

proc table {names rows} {
    set text ""
    foreach name $names {
        append text [format " %-15s" $name]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            append text [format "% .8e " $value]
        }
        append text \n
    }
    return $text
}

# One field of one data row replaced by other text
proc garble {text row column field} {
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines [expr {$row + 1}]]]
    lset fields $column $field
    lset lines [expr {$row + 1}] " [join $fields {  }] "
    return [join $lines \n]
}

# TEMPERATURE SWEEPS
# vref = 1.25 - 2e-6 (T - 40)^2, highest at 40 C, lowest at 125 C

set parabola {}
for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
    lappend parabola [list $temperature [expr {1.25 - 2e-6 * ($temperature - 40) ** 2}]]
}
set header {temp-sweep vref}
write_case $root/tc_parabola/tc.dat [table $header $parabola]
write_case $root/tc_parabola/run.log "No. of Data Rows : 34\nTotal analysis time (seconds) = 12.41\nTotal elapsed time (seconds) = 12.5 \n"

write_case $root/tc_nan/tc.dat [garble [table $header $parabola] 20 1 nan]
write_case $root/tc_short_sweep/tc.dat [table $header [lrange $parabola 0 end-5]]
write_case $root/tc_wrong_column/tc.dat [table {temp-sweep v(vout)} $parabola]
write_case $root/tc_missing/run.log "Error: no such vector vref\n"

# DAC SWEEPS
# vout = 0.6 + 0.009375 code + 4e-6 code (63 - code), so the endpoint INL
# peaks at 4e-6 * 31 * 32 / 0.009375 LSB on codes 31 and 32

set bow {}
for {set code 0} {$code < 64} {incr code} {
    lappend bow [list $code [expr {0.6 + 0.009375 * $code + 4e-6 * $code * (63 - $code)}]]
}
set header {code vout}
write_case $root/dac_bow/dac.dat [table $header $bow]
write_case $root/dac_bow/run.log "No. of Data Rows : 1\n"
write_case $root/dac_missing_code/dac.dat [table $header [lreplace $bow 17 17]]
write_case $root/dac_inf/dac.dat [garble [table $header $bow] 20 1 inf]
set lines [split [string trimright [table $header $bow] \n] \n]
write_case $root/dac_truncated/dac.dat "[join [lrange $lines 0 end-1] \n]\n 6.30000000e+01 \n"
write_case $root/dac_few_codes/dac.dat [table $header [lrange $bow 0 1]]
write_case $root/dac_swapped/dac.dat [table {temp-sweep vref} $parabola]

# COLUMN FILES

set good [table {temp-sweep vref} {{-40 1.2} {27 1.21} {125 1.205}}]
write_case $root/columns/good.dat $good
write_case $root/columns/blank_lines.dat "\n$good\n\n"
write_case $root/columns/empty.dat ""
write_case $root/columns/blank_only.dat "\n  \n\n"
write_case $root/columns/header_only.dat [table {temp-sweep vref} {}]
write_case $root/columns/no_header.dat [join [lrange [split $good \n] 1 end] \n]
write_case $root/columns/repeated_names.dat [table {code vout vout} {{0 0.6 0.6}}]
write_case $root/columns/short_row.dat [garble $good 1 1 {}]
write_case $root/columns/long_row.dat [garble $good 1 2 1.0]
write_case $root/columns/text_field.dat [garble $good 1 1 1.21OOOOOOe+00]
write_case $root/columns/nan.dat [garble $good 1 1 nan]
write_case $root/columns/minus_nan.dat [garble $good 1 1 -nan]
write_case $root/columns/inf.dat [garble $good 1 1 inf]
write_case $root/columns/minus_inf.dat [garble $good 1 1 -inf]
write_case $root/columns/hex.dat [garble $good 1 1 0x1F]

# SETPOINT TABLES
# vout = (64 + code) / 128 of 1.04 V, with code 5 a quarter LSB high

set rows {}
for {set code 0} {$code < 64} {incr code} {
    set vout [expr {1.04 * (64 + $code) / 128.0 + ($code == 5 ? 0.25 * 1.04 / 128.0 : 0.0)}]
    lappend rows [list $code $vout 1.04]
}
write_case $root/setpoint/dac.dat [table {code vout vref} $rows]
write_case $root/setpoint_no_vref/dac.dat [table {code vout} [lmap row $rows {lrange $row 0 1}]]
write_case $root/setpoint_short/dac.dat [table {code vout vref} [lrange $rows 0 62]]
