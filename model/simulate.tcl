package require Tcl 8.6

set model_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $model_folder] scripts measure.tcl]
source [file join $model_folder fit.tcl]

namespace eval simulate {
    variable folder $::model_folder
    variable root [file dirname $::model_folder]

    # The design's numbers, never fitted
    variable design [dict create units1 32 units8 256 unitso 16 r1_units 8 r2_units 55]

    variable temperatures {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} { lappend temperatures $celsius }
    variable currents {5e-6 7e-6 10e-6 14e-6 20e-6 28e-6 40e-6}

    # Test channels: mux input, node, and the node's voltage while its resistance is
    # taken. The gates are driven from the control rail, 17/6 of V_REF.
    variable channels {0 vbe1 0.65 1 vbe8 0.59 2 vref 1.04 3 vout 0.78}
    variable rail 2.947
    variable test_current 1e-6
}

# NGSPICE
# Lines that void a run
proc simulate::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open|^Too (few|many) parameters|doAnalyses: } $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc simulate::ngspice {deck} {
    set directory [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {
        cd_run $directory [list ngspice -b [file tail $deck]] [file tail $log]
    } message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice on [file tail $deck] failed ($message); see $log"
    }
    set errors [log_errors $text]
    if {[llength $errors]} {
        error "ngspice on [file tail $deck]: [lindex $errors 0]; see $log"
    }
    return $text
}

# One thread a run, whatever starts it
proc simulate::cd_run {directory command log} {
    set here [pwd]
    set ::env(OMP_NUM_THREADS) 1
    cd $directory
    try {
        exec {*}$command > $log 2>@1
    } finally {
        cd $here
    }
}

proc simulate::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc simulate::deck_head {title header} {
    return "* $title\n.include \"$header\"\n"
}

# Every file a sweep wrote, with the rows it must hold.
proc simulate::columns {path names count} {
    set columns [measure::read_columns $path]
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "$path: no column $name (found [dict keys $columns])"
        }
    }
    set rows [llength [dict get $columns [lindex $names 0]]]
    if {$rows != $count} {
        error "$path: $rows rows, expected $count"
    }
    return $columns
}

proc simulate::temperature_sweep {} {
    variable temperatures
    return "dc temp [lindex $temperatures 0] [lindex $temperatures end] 5"
}

# BLOCK DECKS
# Each diode group is its own units, driven by one current source, as in the core.
# The units are written as the extraction writes them, with no selft, so they keep
# the kit's self-heating as the extracted core does (the schematic turns it off).
proc simulate::diode_deck {directory header} {
    variable design
    variable currents
    set text [deck_head "Diode groups of bgr_core, each at its own current" $header]
    foreach {group node} {1 vbe1 8 vbe8 o vbeo} {
        append text "i$group 0 $node 10u\n"
        for {set unit 0} {$unit < [dict get $design units$group]} {incr unit} {
            append text "xq${group}_$unit $node $node 0 0 npn13G2 Nx=1\n"
        }
    }
    append text ".control\nsave vbe1 vbe8 vbeo\nset wr_singlescale\nset wr_vecnames\n"
    set index 0
    foreach current $currents {
        foreach group {1 8 o} { append text "alter i$group dc=$current\n" }
        append text "[temperature_sweep]\nwrdata diodes_$index.dat vbe1 vbe8 vbeo\n"
        incr index
    }
    append text "rusage all\n.endc\n.end\n"
    write_file [file join $directory diodes.sp] $text
}

proc simulate::resistor_deck {directory header} {
    set text [deck_head "One rppd unit of R1 and R2" $header]
    append text "iunit 0 top 15u\nvbottom bottom 0 0.6\nxunit top bottom 0 rppd w=2u l=3.3u\n"
    append text ".control\nsave top bottom\n[temperature_sweep]\nlet runit = (v(top) - v(bottom)) / 15u\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata resistor.dat runit\n.endc\n.end\n"
    write_file [file join $directory resistor.sp] $text
}

# One mux a channel and current sign, so each channel's resistance is the
# difference of two drops and leakage cancels.
proc simulate::channel_deck {directory header} {
    variable root
    variable channels
    variable rail
    variable test_current
    set text [deck_head "Test channels of testmux, one at a time" $header]
    append text ".include \"[file join $root cells testmux.spice]\"\nvsupply vdd 0 {vdd}\nvrail rail 0 $rail\n"
    foreach {index node volts} $channels {
        append text "v$node $node 0 $volts\n"
    }
    set inputs [lmap {index node volts} $channels {set node}]
    set saved {}
    foreach {index node volts} $channels {
        foreach sign {p m} current [list $test_current -$test_current] {
            set gates {}
            set bars {}
            for {set other 0} {$other < 4} {incr other} {
                lappend gates [expr {$other == $index ? "rail" : "0"}]
                lappend bars [expr {$other == $index ? "0" : "rail"}]
            }
            append text "xmux_${index}$sign vdd 0 [join $inputs] [join $gates] [join $bars] out_${index}$sign testmux\n"
            append text "itest_${index}$sign out_${index}$sign 0 $current\n"
            lappend saved out_${index}$sign
        }
    }
    append text ".control\nsave [join $saved]\n[temperature_sweep]\n"
    set names {}
    foreach {index node volts} $channels {
        append text "let rtest$index = (v(out_${index}m) - v(out_${index}p)) / [expr {2 * $test_current}]\n"
        lappend names rtest$index
    }
    append text "set wr_singlescale\nset wr_vecnames\nwrdata channels.dat [join $names]\n.endc\n.end\n"
    write_file [file join $directory channels.sp] $text
}

# FIT
# Returns the model card's parameters and the fit residuals.
proc simulate::fit_blocks {directory} {
    variable design
    variable temperatures
    variable currents
    variable channels
    set count [llength $temperatures]
    set params [dict create]
    set residuals [dict create]

    foreach group {1 8 o} { set data($group) {{} {} {}} }
    set index 0
    foreach current $currents {
        set columns [columns [file join $directory diodes_$index.dat] {temp-sweep vbe1 vbe8 vbeo} $count]
        foreach group {1 8 o} node {vbe1 vbe8 vbeo} {
            lassign $data($group) t i v
            lappend t {*}[dict get $columns temp-sweep]
            lappend i {*}[lrepeat $count $current]
            lappend v {*}[dict get $columns $node]
            set data($group) [list $t $i $v]
        }
        incr index
    }
    foreach group {1 8 o} {
        set result [fit::diode {*}$data($group)]
        dict set params is$group [expr {exp([dict get $result lnis]) / [dict get $design units$group]}]
        foreach name {n tn xti eg} {
            dict set params $name$group [dict get $result $name]
        }
        dict set residuals q$group [dict filter $result key rms max]
    }

    set columns [columns [file join $directory resistor.dat] {temp-sweep runit} $count]
    set result [fit::resistor [dict get $columns temp-sweep] [dict get $columns runit]]
    dict set params runit [dict get $result r0]
    dict set params tc1 [dict get $result tc1]
    dict set params tc2 [dict get $result tc2]
    dict set residuals runit [dict filter $result key rms max]

    set names [lmap {index node volts} $channels {string cat rtest $index}]
    set columns [columns [file join $directory channels.dat] [list temp-sweep {*}$names] $count]
    foreach {index node volts} $channels {
        set result [fit::resistor [dict get $columns temp-sweep] [dict get $columns rtest$index]]
        dict set params rtest$index [dict get $result r0]
        dict set params tctest$index [dict get $result tc1]
        dict set params tc2test$index [dict get $result tc2]
        dict set residuals rtest$index [dict filter $result key rms max]
    }

    return [list [dict merge $params $design] $residuals]
}

# Parameters as name = value lines, and back.
proc simulate::write_params {path params} {
    set text ""
    dict for {name value} $params {
        append text [format "%s = %.12g\n" $name $value]
    }
    write_file $path $text
}

proc simulate::read_params {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![measure::is_decimal $value]} {
            error "$path line $number: '$line' is not 'name = number'"
        }
        dict set params $name $value
    }
    foreach name [list is1 n1 tn1 xti1 eg1 is8 n8 tn8 xti8 eg8 iso no tno xtio ego runit tc1 tc2] {
        if {![dict exists $params $name]} {
            error "$path: no parameter $name"
        }
    }
    return $params
}

# MODEL
proc simulate::compile {directory} {
    variable folder
    set osdi [file join $directory segref.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $folder segref.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

proc simulate::model_card {params} {
    set text ".model segref_fitted segref"
    dict for {name value} $params {
        append text [format "\n+ %s=%.12g" $name $value]
    }
    return "$text\n"
}

# The model alone, VREF, VBE1 and VBE8 over a temperature sweep. TPIN carries the
# VREF channel into a 1 GOhm load.
proc simulate::model_deck {path header osdi params sweep {nominal 1}} {
    set text [deck_head "Segref model, fitted from the blocks" $header]
    append text [model_card $params]
    append text "vsupply vdd 0 {vdd}\nnref vdd 0 vref vbe1 vbe8 vout tpin segref_fitted code=63 en=4\nrload tpin 0 1e9\n"
    append text ".control\npre_osdi $osdi\nsave vref vbe1 vbe8 vout tpin\n$sweep\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata [file rootname [file tail $path]].dat vref vbe1 vbe8 vout tpin\n"
    if {$nominal} {
        append text "dc temp 27 27 1\nwrdata [file rootname [file tail $path]]_27.dat vref vbe1 vbe8 vout tpin\n"
    }
    append text ".endc\n.end\n"
    write_file $path $text
}

# The extracted core with the start-up as in the tc bench. The nodeset starts Newton
# at the design point, which takes the sweep from minutes to seconds.
proc simulate::core_deck {path header netlist sweep {nominal 1}} {
    variable root
    set text [deck_head "bgr_core transistors with their start-up" $header]
    append text ".include \"$netlist\"\n.include \"[file join $root cells bgr_startup.spice]\"\n"
    append text "vsupply vdd 0 {vdd}\nxcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core\nxstart vdd 0 vref pb pc ng bgr_startup\n"
    append text ".nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 0.95}\n"
    append text ".control\nsave vref vbe1 vbe8\n$sweep\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata [file rootname [file tail $path]].dat vref vbe1 vbe8\n"
    if {$nominal} {
        append text "dc temp 27 27 1\nwrdata [file rootname [file tail $path]]_27.dat vref vbe1 vbe8\n"
    }
    append text "rusage all\n.endc\n.end\n"
    write_file $path $text
}

# Value at a temperature from a sweep's columns.
proc simulate::at {columns name celsius} {
    foreach t [dict get $columns temp-sweep] value [dict get $columns $name] {
        if {abs($t - $celsius) < 1e-6} {
            return $value
        }
    }
    error "no $name at $celsius C"
}

package provide simulate 1.0
