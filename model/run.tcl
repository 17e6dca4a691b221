source [file join [file dirname [file normalize [info script]]] simulate.tcl]

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path: no such file"
        }
    }
    set start [clock milliseconds]
    set count [llength $simulate::temperatures]

    # BLOCKS
    simulate::diode_deck $directory $header
    simulate::resistor_deck $directory $header
    simulate::channel_deck $directory $header
    foreach deck {diodes resistor channels} {
        simulate::ngspice [file join $directory $deck.sp]
    }

    # FIT
    lassign [simulate::fit_blocks $directory] params residuals
    simulate::write_params [file join $directory model.params] $params
    dict for {name value} $params {
        puts [format "param_%s = %.10g" $name $value]
    }
    dict for {block result} $residuals {
        set scale [expr {[string match q* $block] ? 1e6 : 1.0}]
        set unit [expr {[string match q* $block] ? "uv" : "ohm"}]
        puts [format "fit_%s_rms_%s = %.4g" $block $unit [expr {[dict get $result rms] * $scale}]]
        puts [format "fit_%s_max_%s = %.4g" $block $unit [expr {[dict get $result max] * $scale}]]
    }

    # MODEL AND TRANSISTORS
    set osdi [simulate::compile $directory]
    set sweep [simulate::temperature_sweep]
    simulate::model_deck [file join $directory model.sp] $header $osdi $params $sweep
    simulate::ngspice [file join $directory model.sp]
    simulate::core_deck [file join $directory core.sp] $header $netlist $sweep
    simulate::ngspice [file join $directory core.sp]
    foreach name {model core} {
        set columns [simulate::columns [file join $directory $name.dat] {temp-sweep vref vbe1 vbe8} $count]
        set nominal [simulate::columns [file join $directory ${name}_27.dat] {temp-sweep vref vbe1 vbe8} 1]
        dict for {column values} $nominal {
            dict lappend columns $column {*}$values
        }
        set $name $columns
    }

    # COMPARISON
    set worst 0.0
    foreach t [dict get $model temp-sweep] other [dict get $core temp-sweep] \
            modelled [dict get $model vref] simulated [dict get $core vref] {
        if {abs($t - $other) > 1e-6} {
            error "model and core sweeps differ: $t and $other C"
        }
        set difference [expr {abs($modelled - $simulated)}]
        if {$difference > $worst} {
            set worst $difference
            set where $t
        }
    }
    puts [format "vref_error_mv = %.4f" [expr {$worst * 1e3}]]
    puts [format "vref_error_at_c = %g" $where]
    puts [format "model_vref_27_v = %.6f" [simulate::at $model vref 27]]
    puts [format "core_vref_27_v = %.6f" [simulate::at $core vref 27]]
    puts [format "core_ptat_27_mv = %.4f" [expr {([simulate::at $core vbe1 27] - [simulate::at $core vbe8 27]) * 1e3}]]
    puts [format "model_ptat_27_mv = %.4f" [expr {([simulate::at $model vbe1 27] - [simulate::at $model vbe8 27]) * 1e3}]]
    puts [format "wall_time_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
