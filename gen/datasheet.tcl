# Types out the datasheet's figure tables, the README's results table and the datasheet's
# plots from one signoff run of each configuration.
#
#   tclsh gen/datasheet.tcl -run build/signoff/segref -core build/signoff/segref_core -label TEXT
#
# TEXT names the run, for example "CI run of commit 1234abc, 2026-12-26".

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set corners {tt ss_cold ff_hot}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPEC ROWS
# The [[spec]] tables of our own configurations, read line by line: every key we use is
# on one line.

proc spec_rows {path locked} {
    set rows {}
    set row {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row] > 0} {
                lappend rows $row
            }
            set row [expr {$line eq {[[spec]]} ? [dict create locked $locked] : {}}]
            continue
        }
        if {[dict size $row] == 0 || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path: unread line in a spec table: $line"
        }
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set row $key $value
    }
    if {[dict size $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# VALUES
# spec/values.csv holds one line per row and place: row, where, value, unit, netlist.

proc read_values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header [lindex $lines 0]"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

proc read_pending {path} {
    set pending {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            dict set pending $key $reason
        }
    }
    return $pending
}

proc number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.1f $value]
    }
    if {$magnitude >= 10} {
        return [format %.2f $value]
    }
    if {$magnitude >= 0.1} {
        return [format %.3f $value]
    }
    return [format %.2g $value]
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

proc meets {row value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# What a bench simulated, read from its run folders rather than from signoff's netlist
# column, which says "schematic" or "configured" for benches that hold the extracted core.
proc source_of {run row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    switch -- $bench {
        sequencer {return "$bench, RTL in Icarus"}
        flow {return "$bench, routed in OpenROAD"}
    }
    set folders [glob -nocomplain -type d [file join $run spec $bench *]]
    if {[llength $folders] == 0} {
        return "$bench, not run"
    }
    set cells [file join [lindex [lsort $folders] 0] cells.spice]
    set extracted [expr {[file exists $cells] && [string match "*extracted by Magic*" [read_text $cells]]}]
    set netlist [expr {$extracted ? "extracted core" : "schematic"}]
    if {$bench eq "model"} {
        return "$bench, model against the $netlist"
    }
    return "$bench, $netlist"
}

# One line of a figure table: the value at each corner (more than one value at a corner,
# from an 'at' list, shows the worst), the source and the status.
proc table_line {run row values pending config} {
    global corners
    set name [dict get $row name]
    set cells {}
    set missed {}
    foreach corner $corners {
        set found {}
        foreach entry [expr {[dict exists $values $name] ? [dict get $values $name] : {}}] {
            lassign $entry where value unit netlist
            if {[lindex [split $where " ,"] 0] eq $corner} {
                lappend found $value
                if {![meets $row $value] && $corner ni $missed} {
                    lappend missed $corner
                }
            }
        }
        if {[llength $found] == 0} {
            lappend cells ""
        } elseif {[dict exists $row min]} {
            lappend cells [number [tcl::mathfunc::min {*}$found]]
        } else {
            lappend cells [number [tcl::mathfunc::max {*}$found]]
        }
    }
    set key "$config:spec:$name"
    if {[dict exists $pending $key] && [llength $missed] > 0} {
        set status "missed at [join $missed {, }], pending"
    } elseif {[dict exists $pending $key]} {
        set status "pending"
    } elseif {[llength $cells] == 0 || [join $cells ""] eq ""} {
        set status "no figure"
    } elseif {[llength $missed] > 0} {
        set status "missed at [join $missed {, }]"
    } else {
        set status "met"
    }
    if {[dict exists $row stretch]} {
        append status " (stretch)"
    }
    return [list [dict get $row about] [limit_text $row] {*}$cells [source_of $run $row] $status]
}

proc rst_table {title header lines} {
    set text ".. list-table:: $title\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set first 1
        foreach cell $line {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

proc markdown_table {header lines} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach line $lines {
        append text "| [join $line { | }] |\n"
    }
    return $text
}

# NOISE CONTRIBUTORS
# noise_contributors.txt is the noise bench's integrated plot: onoise_total_DEVICE and
# onoise_total_DEVICE_SOURCE for each source, which measure::device_noise adds up by
# device.

proc noise_contributors {path} {
    set entries {}
    set total ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^onoise_total = (\S+)$} $line -> value]} {
            set total $value
        } elseif {[regexp {^onoise_total_(.+) = (\S+)$} $line -> name value]} {
            lappend entries $name $value
        }
    }
    if {$total eq "" || [llength $entries] == 0} {
        fail "$path: no output noise in it"
    }
    if {[catch {measure::device_noise $entries} devices]} {
        fail "$path: $devices"
    }
    set sum 0.0
    set list {}
    dict for {device value} $devices {
        set sum [expr {$sum + $value * $value}]
        lappend list [list $device $value]
    }
    return [dict create total $total sum [expr {sqrt($sum)}] devices [lsort -real -decreasing -index 1 $list]]
}

# Each device's output noise density at 10 Hz and 10 kHz, from the noise bench's raw
# file of every source's spectrum.
proc noise_densities {path} {
    if {[catch {measure::read_raw_points $path {10 10000}} points]} {
        fail $points
    }
    set result {}
    foreach frequency {10 10000} {
        set entries [dict create]
        dict for {name value} [dict get $points $frequency] {
            if {[string match onoise_?.* $name]} {
                dict set entries [string range $name 7 end] $value
            }
        }
        dict set result $frequency [measure::device_noise $entries]
    }
    return $result
}

# Instance path of a device name. Device models are named LETTER.PATH.LETTERMODEL
# (n.xdut.xcore.x87.nsg13_hv_pmos, q.xdut.xcore.x447.qnpn13g2), which give
# xdut.xcore.x87; other names are the path itself.
proc instance_of {device} {
    if {[regexp {^[a-z]\.(.+)\.[a-z][^.]*$} $device -> path]} {
        return $path
    }
    return $device
}

# Extracted core devices carry Magic's names (X87). A MOSFET is named after the
# schematic device with the same nets, drain and source either way round; the other
# devices keep their extracted name with their model.
proc core_names {cells_path schematic_path} {
    set schematic {}
    foreach line [split [read_text $schematic_path] \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[llength $fields] >= 6 && [string match -nocase x* [lindex $fields 0]]} {
            lassign $fields name drain gate source bulk model
            set key [string tolower [list $model [lsort [list $drain $source]] $gate $bulk]]
            dict set schematic $key $name
        }
    }
    set names {}
    set inside 0
    foreach line [split [read_text $cells_path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "bgr_core"}]
            continue
        }
        if {!$inside || ![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        set name [string tolower [lindex $fields 0]]
        if {[string match sg13_hv_* [lindex $fields 5]]} {
            lassign $fields - drain gate source bulk model
            set key [string tolower [list $model [lsort [list $drain $source]] $gate $bulk]]
            if {[dict exists $schematic $key]} {
                dict set names $name [dict get $schematic $key]
                continue
            }
        }
        set model [lindex [lsearch -inline -regexp [lrange $fields 1 end] {^[a-zA-Z]\w*$}] 0]
        dict set names $name "$name ($model)"
    }
    return $names
}

# MAIN

set options [dict create -run build/signoff/segref -core build/signoff/segref_core -label ""]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option $key (options: [dict keys $options])"
    }
    dict set options $key $value
}
if {[dict get $options -label] eq ""} {
    fail "-label must name the run, for example \"CI run of commit 1234abc, 2026-12-26\""
}
set run [file normalize [dict get $options -run]]
set core_run [file normalize [dict get $options -core]]
set label [dict get $options -label]
set pending [read_pending [file join $root signoff pending]]

set locked [spec_rows [file join $root signoff segref.limits.toml] 1]
set own [spec_rows [file join $root signoff segref.toml] 0]
set core_rows [spec_rows [file join $root signoff segref_core.limits.toml] 1]
set values [read_values $run]
set core_values [read_values $core_run]

set header {Row Limit tt ss_cold ff_hot Source Status}
set specification {}
foreach row $locked {
    lappend specification [table_line $run $row $values $pending segref]
}
set core_lines {}
foreach row $core_rows {
    lappend core_lines [table_line $core_run $row $core_values $pending segref_core]
}
set project {}
foreach row $own {
    lappend project [table_line $run $row $values $pending segref]
}

# FIGURE TABLES

set text ".. Typed out by gen/datasheet.tcl from the signoff runs named below; edit the\n"
append text "   generator or rerun it, not this file.\n\n"
append text "Figures of the specification from the $label, "
append text "`signoff run signoff/segref.toml`. The source names the bench and whether it "
append text "simulated the drawn core's extraction or schematics only.\n\n"
append text [rst_table "Specification rows" $header $specification]
append text "The drawn core alone, from the same run's `signoff run signoff/segref_core.toml`:\n\n"
append text [rst_table "Drawn core" $header $core_lines]
append text "The project's own rows, from the same run:\n\n"
append text [rst_table "Project rows" $header $project]
write_text [file join $root doc datasheet_figures.rst] $text

# README RESULTS

set readme_path [file join $root README.md]
set readme [read_text $readme_path]
set begin "<!-- BEGIN RESULTS: typed out by gen/datasheet.tcl -->\n"
set end "<!-- END RESULTS -->\n"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} {
    fail "$readme_path: no results block"
}
set block "Figures of the specification from the $label.\n\n"
append block [markdown_table $header $specification]
set readme "[string range $readme 0 [expr {$first + [string length $begin] - 1}]]$block[string range $readme $last end]"
write_text $readme_path $readme

# NOISE TABLE

set text ".. Typed out by gen/datasheet.tcl; edit the generator or rerun it, not this file.\n\n"
set lines {}
foreach corner $corners {
    set path [file join $run spec noise $corner noise_contributors.txt]
    set result [noise_contributors $path]
    set total [dict get $result total]
    set sum [dict get $result sum]
    if {abs($sum - $total) > 0.02 * $total} {
        fail "$path: devices add up to [number [expr {$sum * 1e6}]] uVrms, the total is [number [expr {$total * 1e6}]] uVrms"
    }
    set names [core_names [file join $run spec noise $corner cells.spice] [file join $root cells bgr_core.spice]]
    set powers {}
    foreach entry [dict get $result devices] {
        lassign $entry device rms
        set instance [instance_of $device]
        if {[regexp {^xdut\.xcore\.(x\w+)$} $instance -> extracted] && [dict exists $names $extracted]} {
            set instance "xdut.xcore.[dict get $names $extracted]"
        }
        set before [expr {[dict exists $powers $instance] ? [dict get $powers $instance] : 0.0}]
        dict set powers $instance [expr {$before + $rms * $rms}]
    }
    set ranked {}
    dict for {instance power} $powers {
        lappend ranked [list $instance $power]
    }
    set top {}
    foreach entry [lrange [lsort -real -decreasing -index 1 $ranked] 0 7] {
        lassign $entry instance power
        lappend top [list $instance [number [expr {sqrt($power) * 1e6}]] \
            [number [expr {100.0 * $power / ($total * $total)}]]]
    }
    set blocks {}
    dict for {instance power} $powers {
        set block [lindex [split $instance .] 1]
        if {$block eq ""} {
            set block $instance
        }
        set before [expr {[dict exists $blocks $block] ? [dict get $blocks $block] : 0.0}]
        dict set blocks $block [expr {$before + $power}]
    }
    set shares {}
    dict for {block power} $blocks {
        lappend shares [list $block $power]
    }
    set words {}
    foreach entry [lrange [lsort -real -decreasing -index 1 $shares] 0 3] {
        lassign $entry block power
        lappend words "$block [number [expr {100.0 * $power / ($total * $total)}]] %"
    }
    append text "At $corner the output noise is [number [expr {$total * 1e6}]] uVrms "
    append text "(the devices add up to [number [expr {$sum * 1e6}]] uVrms). The largest blocks, "
    append text "by share of the noise power: [join $words {, }]. The largest devices:\n\n"
    append text [rst_table "Largest noise contributors at $corner" {Device uVrms "Share of power (%)"} $top]
}

# DENSITIES
# The noise bench's density of each block and of the largest devices at 10 Hz and
# 10 kHz, at tt and ff_hot, so flicker and white noise are budgeted apart.

foreach corner {tt ff_hot} {
    set post [read_text [file join $run spec noise $corner post.log]]
    set lines {}
    foreach {block_name frequency} {total "" core _core refbuf _refbuf outbuf _outbuf filter _filter tree _tree string _string} {
        set row [list $block_name]
        foreach band {10hz 10khz} {
            if {[regexp -line "^density_${band}${frequency}_nv = (\\S+)\$" $post -> value]} {
                lappend row [number $value]
            } else {
                lappend row "under 1 %"
            }
        }
        lappend lines $row
    }
    append text "\n"
    append text [rst_table "Output noise density by block at $corner (nV/sqrt(Hz))" {Block "10 Hz" "10 kHz"} $lines]

    set densities [noise_densities [file join $run spec noise $corner noise_density.raw]]
    set names [core_names [file join $run spec noise $corner cells.spice] [file join $root cells bgr_core.spice]]
    set squares {}
    foreach frequency {10 10000} {
        dict for {device value} [dict get $densities $frequency] {
            set instance [instance_of $device]
            if {[regexp {^xdut\.xcore\.(x\w+)$} $instance -> extracted] && [dict exists $names $extracted]} {
                set instance "xdut.xcore.[dict get $names $extracted]"
            }
            dict set squares $instance $frequency [expr {([dict exists $squares $instance $frequency] ? [dict get $squares $instance $frequency] : 0.0) + $value * $value}]
        }
    }
    set ranked {}
    dict for {instance pair} $squares {
        set low [expr {[dict exists $pair 10] ? sqrt([dict get $pair 10]) : 0.0}]
        set high [expr {[dict exists $pair 10000] ? sqrt([dict get $pair 10000]) : 0.0}]
        lappend ranked [list $instance $low $high [expr {$low * $low / 100.0 + $high * $high}]]
    }
    set lines {}
    foreach entry [lrange [lsort -real -decreasing -index 3 $ranked] 0 7] {
        lassign $entry instance low high
        lappend lines [list $instance [number [expr {$low * 1e9}]] [number [expr {$high * 1e9}]]]
    }
    append text "\n"
    append text [rst_table "Largest device densities at $corner (nV/sqrt(Hz))" {Device "10 Hz" "10 kHz"} $lines]
}
write_text [file join $root doc datasheet_noise.rst] $text

# MISMATCH RECORDS
# Rows on every sample give each sample's value; rows on a statistic give its bounds.

set text ".. Typed out by gen/datasheet.tcl; edit the generator or rerun it, not this file.\n\n"
set lines {}
foreach name {inl_mismatch ptat_state_dac_mismatch rail_state_dac_mismatch} {
    if {![dict exists $values $name]} {
        fail "$run: no values of row $name"
    }
    set numbers {}
    foreach entry [dict get $values $name] {
        lassign $entry where value unit
        if {[string match "*sample*" $where]} {
            lappend numbers $value
        }
    }
    if {[llength $numbers] == 0} {
        fail "$run: row $name has no sample values"
    }
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    lappend lines [list $name $unit $count [number $mean] [number [tcl::mathfunc::min {*}$numbers]] [number [tcl::mathfunc::max {*}$numbers]]]
}
append text [rst_table "Rows under mismatch at tt, 30 fixed seeds" {Row Unit Values Mean Lowest Highest} $lines]
set lines {}
foreach name {setpoint_mismatch_code0 setpoint_mismatch_code63} {
    if {![dict exists $values $name]} {
        fail "$run: no values of row $name"
    }
    set bounds [lsort -real [lmap entry [dict get $values $name] {lindex $entry 1}]]
    if {[llength $bounds] != 2} {
        fail "$run: row $name has [llength $bounds] values, expected the two 3 sigma bounds"
    }
    lappend lines [list $name [number [lindex $bounds 0]] [number [lindex $bounds 1]]]
}
append text "\n"
append text [rst_table "VOUT against its own V_REF under mismatch at tt, 30 fixed seeds (LSB)" {Row "Mean - 3 sigma" "Mean + 3 sigma"} $lines]
write_text [file join $root doc datasheet_mismatch.rst] $text

# MODEL PARAMETERS
# model.params of the model bench at each corner: one "name = value" a line.

set parameters {}
foreach corner $corners {
    set path [file join $run spec model $corner model.params]
    foreach line [split [string trim [read_text $path]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "$path: unread line: $line"
        }
        dict set parameters $name $corner $value
    }
}
set lines {}
dict for {name values} $parameters {
    set line [list $name]
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            fail "model parameter $name is missing at $corner"
        }
        set value [dict get $values $corner]
        lappend line [expr {[string is entier -strict $value] ? $value : [format %.5g $value]}]
    }
    lappend lines $line
}
set text ".. Typed out by gen/datasheet.tcl; edit the generator or rerun it, not this file.\n\n"
append text "Fitted by the model bench of the $label, at each corner, from its own block "
append text "runs. The unit counts are the design's and are not fitted.\n\n"
append text [rst_table "Model parameters" [list Parameter {*}$corners] $lines]
write_text [file join $root doc datasheet_model.rst] $text

# PLOTS
# gnuplot draws each plot from two-column files written here, one per curve.

set work [file join $root build datasheet]
file mkdir $work [file join $root doc plots]

proc curve {name xs ys} {
    global work
    set path [file join $work $name.txt]
    set text ""
    foreach x $xs y $ys {
        append text "$x $y\n"
    }
    write_text $path $text
    return $path
}

proc columns {path names} {
    set columns [measure::read_columns $path]
    foreach name $names {
        if {![dict exists $columns $name]} {
            fail "$path: no column $name (found [dict keys $columns])"
        }
    }
    return $columns
}

proc plot {name title xlabel ylabel curves {extra ""}} {
    global root work
    set script "set terminal pngcairo size 640,460 font 'sans,10' noenhanced\n"
    append script "set output '[file join $root doc plots $name.png]'\n"
    append script "set title '$title'\nset xlabel '$xlabel'\nset ylabel '$ylabel'\nset grid\nset key below\n$extra\n"
    set parts {}
    foreach {path legend style} $curves {
        lappend parts "'$path' using 1:2 with $style title '$legend'"
    }
    append script "plot [join $parts {, }]\n"
    write_text [file join $work $name.gp] $script
    if {[catch {exec gnuplot [file join $work $name.gp] 2>@1} message]} {
        fail "gnuplot on $name: $message"
    }
}

set colour {tt "lc rgb '#1f5fa8'" ss_cold "lc rgb '#2a9d3a'" ff_hot "lc rgb '#c8322d'"}
set vref_curves {}
set noise_curves {}
set psrr_curves {}
set inl_curves {}
set startup_curves {}
foreach corner $corners {
    set core [columns [file join $run spec model $corner core.dat] {temp-sweep vref}]
    lappend vref_curves [curve vref_$corner [dict get $core temp-sweep] [dict get $core vref]] "$corner, transistors" "lines [dict get $colour $corner]"
    set model [columns [file join $run spec model $corner model.dat] {temp-sweep vref}]
    lappend vref_curves [curve model_$corner [dict get $model temp-sweep] [dict get $model vref]] "$corner, model" "points pt 6 ps 0.8 [dict get $colour $corner]"

    set noise [columns [file join $run spec noise $corner noise.dat] {frequency noise1.onoise_spectrum}]
    set density {}
    foreach value [dict get $noise noise1.onoise_spectrum] {
        lappend density [expr {$value * 1e9}]
    }
    lappend noise_curves [curve noise_$corner [dict get $noise frequency] $density] $corner "lines [dict get $colour $corner]"

    set psrr [columns [file join $run spec psrr $corner psrr.dat] {frequency vdb(vout)}]
    set rejection {}
    foreach value [dict get $psrr vdb(vout)] {
        lappend rejection [expr {-$value}]
    }
    lappend psrr_curves [curve psrr_$corner [dict get $psrr frequency] $rejection] $corner "lines [dict get $colour $corner]"

    set dac [columns [file join $run spec dac $corner dac.dat] {code vout}]
    set codes [dict get $dac code]
    set outputs [dict get $dac vout]
    set lsb [expr {([lindex $outputs end] - [lindex $outputs 0]) / ([lindex $codes end] - [lindex $codes 0])}]
    set inl {}
    foreach code $codes value $outputs {
        lappend inl [expr {($value - [lindex $outputs 0] - $lsb * ($code - [lindex $codes 0])) / $lsb}]
    }
    lappend inl_curves [curve inl_$corner $codes $inl] $corner "linespoints pt 7 ps 0.4 [dict get $colour $corner]"

    set startup [columns [file join $run spec startup $corner startup.dat] {time v(xdut.vref) v(vout)}]
    set microseconds {}
    foreach value [dict get $startup time] {
        lappend microseconds [expr {$value * 1e6}]
    }
    lappend startup_curves [curve startup_vout_$corner $microseconds [dict get $startup v(vout)]] "VOUT, $corner" "lines [dict get $colour $corner]"
    if {$corner eq "tt"} {
        set supply [columns [file join $run spec startup $corner startup.dat] {time v(vdd)}]
        lappend startup_curves [curve startup_vdd $microseconds [dict get $supply v(vdd)]] "VDD, tt" "lines dt 2 lc rgb '#555555'"
        lappend startup_curves [curve startup_vref $microseconds [dict get $startup v(xdut.vref)]] "V_REF, tt" "lines dt 3 lc rgb '#000000'"
    }
}

plot vref_temperature "V_REF against temperature, extracted core and model ($label)" \
    "Temperature (C)" "V_REF (V)" $vref_curves
plot noise_density "Output noise density at code 63 ($label)" "Frequency (Hz)" "Noise (nV/sqrt(Hz))" \
    $noise_curves "set logscale xy"
plot psrr "Supply rejection at VOUT, code 63 ($label)" "Frequency (Hz)" "PSRR (dB)" $psrr_curves "set logscale x"
plot inl "DAC INL, endpoint fit, 64 codes ($label)" "Code" "INL (LSB)" $inl_curves
plot startup "Start-up, 100 us supply ramp, code 63 ($label)" "Time (us)" "Voltage (V)" $startup_curves

puts "datasheet: tables and plots written"
