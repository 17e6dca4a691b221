source [file join [file dirname [file normalize [info script]]] simulate.tcl]

# The model bench's run folders of one corner, as signoff sim leaves them under OUT/CORNER.
proc bench_files {folder corner} {
    set run [file join $folder $corner spec model $corner]
    set files [dict create run $run init [file join $folder $corner spice]]
    foreach {name file} {params model.params osdi segref.osdi header header.spice netlist cells.spice} {
        set path [file join $run $file]
        if {![file exists $path]} {
            error "$path: no such file; the model bench did not finish at $corner"
        }
        dict set files $name $path
    }
    return $files
}

proc header_value {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern [expr {$name eq "temp" ? {^\.temp\s+(\S+)\s*$} : "^\\.param $name=(\\S+)\\s*$"}]
    if {![regexp -line $pattern $text -> value] || ![measure::is_decimal $value]} {
        error "$path: no $name"
    }
    return $value
}

proc record_corner {folder corner} {
    set files [bench_files $folder $corner]
    set directory [file join $folder records $corner]
    file delete -force $directory
    file mkdir $directory
    set ::env(SPICE_USERINIT_DIR) [dict get $files init]
    set header [dict get $files header]
    set params [simulate::read_params [dict get $files params]]
    set corner_temperature [header_value $header temp]
    set corner_vdd [header_value $header vdd]
    set temperatures 166

    # TEMPERATURE, 1 C STEPS
    set sweep "dc temp -40 125 1"
    simulate::model_deck [file join $directory model.sp] $header [dict get $files osdi] $params $sweep 0
    simulate::ngspice [file join $directory model.sp]
    simulate::core_deck [file join $directory core.sp] $header [dict get $files netlist] $sweep 0
    simulate::ngspice [file join $directory core.sp]
    set model [simulate::columns [file join $directory model.dat] {temp-sweep vref} $temperatures]
    set core [simulate::columns [file join $directory core.dat] {temp-sweep vref} $temperatures]
    set rows {}
    set worst 0.0
    foreach t [dict get $model temp-sweep] other [dict get $core temp-sweep] \
            modelled [dict get $model vref] simulated [dict get $core vref] {
        if {abs($t - $other) > 1e-6} {
            error "model and core sweeps differ: $t and $other C"
        }
        set error [expr {($modelled - $simulated) * 1e3}]
        lappend rows [format "%s,%g,%.7f,%.7f,%.4f" $corner $t $modelled $simulated $error]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set worst_at $t
        }
    }
    set summary [dict create \
        temperature_error_mv $worst temperature_error_at_c $worst_at \
        model_tc_ppm [measure::box_tc [dict get $model temp-sweep] [dict get $model vref]] \
        core_tc_ppm [measure::box_tc [dict get $core temp-sweep] [dict get $core vref]]]

    # SUPPLY
    # The model has no supply term, so its V_REF at the corner's temperature stands
    # against the core at every supply.
    set reference [simulate::at $model vref $corner_temperature]
    simulate::core_deck [file join $directory supply.sp] $header [dict get $files netlist] "dc vsupply 3.0 3.6 0.05" 0
    simulate::ngspice [file join $directory supply.sp]
    set supply [simulate::columns [file join $directory supply.dat] {v-sweep vref} 13]
    set supply_rows {}
    set worst 0.0
    foreach volts [dict get $supply v-sweep] simulated [dict get $supply vref] {
        set error [expr {($reference - $simulated) * 1e3}]
        lappend supply_rows [format "%s,%.2f,%g,%.7f,%.7f,%.4f" $corner $volts $corner_temperature $reference $simulated $error]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set worst_at $volts
        }
    }
    set values [dict get $supply vref]
    dict set summary supply_error_mv $worst
    dict set summary supply_error_at_v $worst_at
    dict set summary core_supply_span_mv [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) * 1e3}]
    dict set summary corner_vdd $corner_vdd
    return [list $summary $rows $supply_rows]
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh model/records.tcl OUT CORNER..."
    }
    set corners [lassign $arguments folder]
    set folder [file normalize $folder]
    file mkdir [file join $folder records]
    set temperature_rows [list "corner,temp_c,model_vref_v,core_vref_v,error_mv"]
    set supply_rows [list "corner,vdd_v,temp_c,model_vref_v,core_vref_v,error_mv"]
    set summary {}
    set failed 0
    foreach corner $corners {
        if {[catch {record_corner $folder $corner} result]} {
            lappend summary "$corner: FAILED, $result"
            incr failed
            continue
        }
        lassign $result figures rows supply
        lappend temperature_rows {*}$rows
        lappend supply_rows {*}$supply
        lappend summary [format "%s: -40 to 125 C in 1 C steps at %s V, largest |model - core| %.3f mV at %g C; box TC %.2f ppm/C (model), %.2f ppm/C (core)" \
            $corner [dict get $figures corner_vdd] [dict get $figures temperature_error_mv] \
            [dict get $figures temperature_error_at_c] [dict get $figures model_tc_ppm] [dict get $figures core_tc_ppm]]
        lappend summary [format "%s: 3.0 to 3.6 V, core V_REF spans %.3f mV, largest |model - core| %.3f mV at %.2f V" \
            $corner [dict get $figures core_supply_span_mv] [dict get $figures supply_error_mv] [dict get $figures supply_error_at_v]]
    }
    simulate::write_file [file join $folder records vref_temperature.csv] "[join $temperature_rows \n]\n"
    simulate::write_file [file join $folder records vref_supply.csv] "[join $supply_rows \n]\n"
    simulate::write_file [file join $folder records summary.txt] "[join $summary \n]\n"
    puts [join $summary \n]
    if {$failed} {
        error "$failed of [llength $corners] corners failed"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "records: $message"
    exit 1
}
