namespace eval loop {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable slots 8
    variable frame 10e-9
    variable vref 0.9

    # The comparator's figures per corner come from its bench on the
    # RC-extracted layout: delays at 1 mV on the rising and falling
    # decision, and the charge each input takes at evaluation with its
    # decision-dependent part (evaluation deciding high less deciding low).
    variable comparator {
        tt      {delay_on 345e-12 delay_off 371e-12 sense_charge 18.2e-15 sense_decision -0.59e-15 vref_charge 18.2e-15 vref_decision -0.55e-15}
        ss_hot  {delay_on 522e-12 delay_off 581e-12 sense_charge 17.0e-15 sense_decision -0.70e-15 vref_charge 17.0e-15 vref_decision -0.67e-15}
        ff_cold {delay_on 248e-12 delay_off 258e-12 sense_charge 18.4e-15 sense_decision -0.31e-15 vref_charge 18.3e-15 vref_decision -0.27e-15}
    }

    variable defaults {
        mode steady
        corner tt
        load 5e-3
        settle 0.5e-6
        window 1e-6
        step_max 20e-12
        delay_on {}
        delay_off {}
        lead 7.5e-3
        tau 3e-9
        sense_capacitance 5e-12
        sense_return vout
        lead_resistance 2e3
        offsets {0 0 0 0 0 0 0 0}
        kick 1
        kick_rise 200e-12
        kick_slices 8
        replica 1
        replica_current 82.5e-6
        ota_gain 4
        ota_current 65e-6
        vgon_capacitance 35e-12
        driver_resistance 600
        rail_resistance 0.5
        load_capacitance 1e-9
    }
}

# CORNERS
# The corners are read from the locked limits, so that the study runs
# at the specification's own supplies and temperatures.
proc loop::corners {} {
    variable root
    set channel [open [file join $root signoff dldo.limits.toml]]
    set text [read $channel]
    close $channel
    set blocks {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[corner\]\]} $line]} {
            lappend blocks {}
            set inside 1
        } elseif {[regexp {^\s*\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*$} $line -> key value]} {
            lset blocks end [dict replace [lindex $blocks end] $key $value]
        }
    }
    set corners [dict create]
    foreach fields $blocks {
        foreach key {name process vdd temp} {
            if {![dict exists $fields $key]} {
                error "a corner in the limits has no $key"
            }
        }
        dict set corners [dict get $fields name] $fields
    }
    if {[dict size $corners] == 0} {
        error "no corner in the limits"
    }
    return $corners
}

proc loop::settings {overrides} {
    variable defaults
    set settings [dict merge $defaults $overrides]
    foreach key [dict keys $overrides] {
        if {![dict exists $defaults $key] && $key ni {name group seed sigma long}} {
            error "unknown setting $key"
        }
    }
    return $settings
}

# SENSE NETWORK
# A lead of k volts per segment at 1.2 V from Cc into the sense node, whose
# time constant is tau. The sense node carries its own capacitance and the
# eight coupling capacitors.
proc loop::sense_network {lead tau capacitance} {
    variable slots
    if {$lead < 0 || $slots * $lead >= 1.2} {
        error "a lead of $lead V per segment cannot be reached"
    }
    set coupling [expr {$lead * $capacitance / (1.2 - $slots * $lead)}]
    set resistance [expr {$tau / ($capacitance + $slots * $coupling)}]
    list $coupling $resistance
}

# DECK
proc loop::deck {overrides} {
    variable slots
    variable frame
    variable vref
    variable comparator
    set s [settings $overrides]
    dict with s {}
    set corners [corners]
    if {![dict exists $corners $corner]} {
        error "no corner $corner"
    }
    set c [dict get $corners $corner]
    set figures [dict get $comparator $corner]
    if {$delay_on eq ""} {
        set delay_on [dict get $figures delay_on]
    }
    if {$delay_off eq ""} {
        set delay_off [dict get $figures delay_off]
    }
    # XSPICE takes a zero delay as its default of 1 ns, and so do its bridges.
    set delay_on [expr {max(1e-12, $delay_on)}]
    set delay_off [expr {max(1e-12, $delay_off)}]
    set vin [dict get $c vdd]
    if {[llength $offsets] != $slots} {
        error "offsets need $slots values"
    }
    lassign [sense_network $lead $tau $sense_capacitance] coupling resistance
    set slot [expr {$frame / $slots}]
    set stop [expr {$settle + $window}]

    append deck "* loop model, $mode at $corner\n"
    append deck ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $c process]\n"
    append deck ".temp [dict get $c temp]\n"
    append deck ".param vref=$vref\n"
    foreach name {sense_charge sense_decision vref_charge vref_decision} {
        append deck ".param $name=[dict get $figures $name]\n"
    }

    # SUPPLY AND LOAD
    switch -- $mode {
        line_step {
            set low [lindex [lsort -real [lmap {name fields} $corners {dict get $fields vdd}]] 0]
            set high [lindex [lsort -real [lmap {name fields} $corners {dict get $fields vdd}]] end]
            set up $settle
            set down [expr {$settle + $window}]
            set stop [expr {$down + $window}]
            append deck "Vin vin_pin 0 pwl(0 $low $up $low [expr {$up + 10e-9}] $high $down $high [expr {$down + 10e-9}] $low)\n"
        }
        default {
            append deck "Vin vin_pin 0 $vin\n"
        }
    }
    append deck "Rvin vin_pin vin $rail_resistance\n"
    append deck "Rvout vseg vout $rail_resistance\n"
    append deck "Cload vout 0 $load_capacitance\n"
    switch -- $mode {
        load_step {
            set up $settle
            set down [expr {$settle + $window}]
            set stop [expr {$down + $window}]
            append deck "Iload vout 0 pwl(0 1e-3 $up 1e-3 [expr {$up + 10e-9}] 10e-3 $down 10e-3 [expr {$down + 10e-9}] 1e-3)\n"
        }
        startup {
            set release 20e-9
            append deck "Iload vout 0 pwl(0 0 $release 0 [expr {$release + 1e-12}] $load)\n"
        }
        delay {
            append deck "Vhold vout 0 $vref\n"
        }
        kick {
            append deck "Vhold vout 0 $vref\n"
        }
        default {
            append deck "Iload vout 0 $load\n"
        }
    }

    # REFERENCE AND SENSE NODE
    append deck "Vreference reference 0 $vref\n"
    append deck "Rreference reference vref 10k\n"
    append deck "Creference vref 0 5p\n"
    if {$mode eq "delay"} {
        set low [expr {$vref - 5e-3}]
        set high [expr {$vref + 5e-3}]
        set change [expr {3 * $frame + $slot / 2}]
        append deck "Vsense vs 0 pwl(0 $low $change $low [expr {$change + 10e-12}] $high)\n"
        set stop [expr {5 * $frame}]
    } else {
        append deck "Rsense vout vs $resistance\n"
        switch -- $sense_return {
            vout {append deck "Csense vs vout $sense_capacitance\n"}
            vss {append deck "Csense vs 0 $sense_capacitance\n"}
            default {error "sense_return is vout or vss, not $sense_return"}
        }
    }

    # SEGMENT BIAS
    # The OTA holds the replica's current at its target by a current into
    # VGON, proportional to the error and limited to its output current.
    set target [expr {$replica_current * $replica}]
    append deck "Vreplica replica 0 $vref\n"
    append deck "Xreplica replica vgon vin_pin vin_pin sg13_lv_pmos w=2u l=0.13u ng=1\n"
    append deck "Bota 0 vgon I = $ota_current*tanh($ota_gain*(i(Vreplica) - $target)/$ota_current)\n"
    append deck "Cvgon vin vgon $vgon_capacitance\n"

    # SLICES
    append deck ".model comparison adc_bridge(in_low=-0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)\n"
    append deck ".model phase adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)\n"
    append deck ".model held d_dff(clk_delay=1e-12 rise_delay=$delay_on fall_delay=$delay_off ic=0)\n"
    append deck ".model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)\n"
    append deck ".subckt slice p k release vs vref vin vgon vseg on current offset=0 kick=0\n"
    # A level between the bridge's thresholds is unknown to XSPICE, and an
    # unknown decision puts the segment half on, so the band is kept to 1 nV.
    append deck "Bcompare compare 0 V = tanh(1e9*(v(vref) + offset - v(vs)))\n"
    append deck "Acompare \[compare\] \[decided\] comparison\n"
    append deck "Aphase \[p release\] \[clock hold\] phase\n"
    append deck "Aheld decided clock null hold q qb held\n"
    append deck "Alevel \[q\] \[on\] level\n"
    append deck "Bpull_down gate vgon I = v(on)*(v(gate) - v(vgon))/$driver_resistance\n"
    append deck "Bpull_up gate vin I = (1 - v(on))*(v(gate) - v(vin))/$driver_resistance\n"
    append deck "Vcurrent vseg drain 0\n"
    append deck "Xsegment drain gate vin vin sg13_lv_pmos w=40u l=0.13u ng=20\n"
    append deck "Blead lead 0 V = v(vin)*v(on)\n"
    append deck "Rlead lead coupled $lead_resistance\n"
    append deck "Ccoupling coupled vs $coupling\n"
    # Each input takes its charge through 1 fF from a node driven to
    # the charge over 1 fF, which the solver handles better than a ddt.
    foreach {node name} {vs sense vref vref} {
        append deck "Ckick_$name $node kick_$name 1f\n"
        append deck "Bkick_$name kick_$name 0 V = -kick*(${name}_charge + ${name}_decision*(v(on) - 0.5))*v(k)/1e-15\n"
    }
    if {$mode eq "delay"} {
        append deck "Bcurrent current 0 V = i(Vcurrent)\n"
    } else {
        append deck "Rcurrent current 0 1\n"
    }
    append deck ".ends\n"
    if {$mode eq "startup"} {
        append deck "Vrelease release 0 pwl(0 1 $release 1 [expr {$release + 1e-12}] 0)\n"
    } else {
        append deck "Vrelease release 0 0\n"
    }
    for {set k 0} {$k < $slots} {incr k} {
        set start [expr {($k + 1) * $slot}]
        append deck "Vp$k p$k 0 pulse(0 1 $start 50p 50p [expr {$slot - 50e-12}] $frame)\n"
        append deck "Vk$k k$k 0 pulse(0 1 $start $kick_rise 50p [expr {$slot - $kick_rise}] $frame)\n"
        set kicking [expr {$k < $kick_slices ? $kick : 0}]
        append deck "X$k p$k k$k release vs vref vin vgon vseg on$k current$k slice offset=[lindex $offsets $k] kick=$kicking\n"
    }

    # RUN
    switch -- $mode {
        startup {append deck ".ic v(vout)=0 v(vs)=0\n"}
        delay {}
        kick {append deck ".ic v(vs)=$vref\n"}
        default {append deck ".ic v(vout)=$vref v(vs)=$vref\n"}
    }
    append deck ".nodeset v(vgon)=[expr {[dict get $c vdd] / 3}]\n"
    set saved {v(vout) v(vs) v(vgon) v(vref) i(Vin)}
    if {$mode eq "delay"} {
        lappend saved v(p0) v(current0)
    }
    append deck ".save $saved\n"
    append deck ".control\n"
    append deck "set num_threads=1\n"
    append deck "tran $step_max $stop 0 $step_max\n"
    append deck "set wr_singlescale\n"
    append deck "set wr_vecnames\n"
    append deck "wrdata waveform.txt $saved\n"
    append deck "echo \"loop.coupling_ff = [format %.3f [expr {$coupling * 1e15}]]\"\n"
    append deck "echo \"loop.sense_resistance_ohm = [format %.1f $resistance]\"\n"
    append deck "echo \"loop.stop_ns = [format %.1f [expr {$stop * 1e9}]]\"\n"
    append deck ".endc\n"
    append deck ".end\n"
    return $deck
}
