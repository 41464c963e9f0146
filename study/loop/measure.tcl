namespace eval loop {
    variable band 25e-3
    # The steady state before an event and at the end of a run is read
    # over this span.
    variable span 300e-9
}

# WAVEFORM
# A file of wrdata columns with their names on the first line and one
# shared time column. Returns a dict of name to list, with time as "time".
proc loop::read_waveform {path} {
    if {![file exists $path]} {
        error "no waveform $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [lmap name $header {string tolower $name}]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        error "$path has no header of time and vectors"
    }
    set columns [lrepeat [llength $names] {}]
    set count 0
    while {[gets $channel line] >= 0} {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            close $channel
            error "$path line [expr {$count + 1}] has [llength $line] values, not [llength $names]"
        }
        set i 0
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "$path line [expr {$count + 1}] has \"$value\""
            }
            lset columns $i end+1 $value
            incr i
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two points"
    }
    set waveform [dict create]
    foreach name $names column $columns {
        dict set waveform $name $column
    }
    return $waveform
}

proc loop::column {waveform name} {
    set name [string tolower $name]
    if {![dict exists $waveform $name]} {
        error "the waveform has no $name"
    }
    dict get $waveform $name
}

# WINDOWS
proc loop::covered {times from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "window $from to $to lies outside the run, [lindex $times 0] to [lindex $times end]"
    }
}

proc loop::value_at {times values moment} {
    if {$moment < [lindex $times 0] || $moment > [lindex $times end]} {
        error "moment $moment lies outside the run, [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $moment} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($moment - $t0) / ($t1 - $t0)}
}

# Least, greatest and time-weighted mean over a window, with the window's
# edges interpolated.
proc loop::statistics {times values from to} {
    covered $times $from $to
    set previous_time $from
    set previous [value_at $times $values $from]
    set least $previous
    set greatest $previous
    set area 0.0
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + ($t - $previous_time) * ($v + $previous) / 2}]
        set least [expr {min($least, $v)}]
        set greatest [expr {max($greatest, $v)}]
        set previous_time $t
        set previous $v
    }
    set last [value_at $times $values $to]
    set area [expr {$area + ($to - $previous_time) * ($last + $previous) / 2}]
    set least [expr {min($least, $last)}]
    set greatest [expr {max($greatest, $last)}]
    list $least $greatest [expr {$area / ($to - $from)}]
}

# Time from the event until the values last enter the band around the
# reference and stay inside it up to the end. A run that ends outside
# the band has not settled, and that is an error, not a figure.
proc loop::settling {times values event end reference {band {}}} {
    if {$band eq ""} {
        set band $loop::band
    }
    covered $times $event $end
    set last_outside $event
    foreach t $times v $values {
        if {$t < $event} {
            continue
        }
        if {$t > $end} {
            break
        }
        if {abs($v - $reference) > $band} {
            set last_outside $t
        }
    }
    if {abs([value_at $times $values $end] - $reference) > $band || $last_outside >= $end} {
        error "not settled within [expr {$band * 1e3}] mV of [format %.4f $reference] V by [format %.1f [expr {$end * 1e9}]] ns"
    }
    expr {$last_outside - $event}
}

# The first time after FROM when the values cross LEVEL in the given
# sense (rise or fall), interpolated.
proc loop::crossing {times values from level sense} {
    set previous_time {}
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        if {$previous_time ne ""} {
            set crossed [expr {$sense eq "rise" ? ($previous < $level && $v >= $level) : ($previous > $level && $v <= $level)}]
            if {$crossed} {
                return [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
            }
        }
        set previous_time $t
        set previous $v
    }
    error "no $sense through $level after $from"
}

# UNIFORM SAMPLES
proc loop::resample {times values from to step} {
    covered $times $from $to
    set samples {}
    set i 0
    set count [llength $times]
    set count_wanted [expr {int(round(($to - $from) / $step))}]
    for {set n 0} {$n < $count_wanted} {incr n} {
        set moment [expr {$from + $n * $step}]
        while {$i < $count - 2 && [lindex $times [expr {$i + 1}]] < $moment} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        lappend samples [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($moment - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# LIMIT CYCLE
# The period of the lowest frequency whose amplitude in the window reaches
# a quarter of the largest one below the frame rate.
proc loop::slowest_period {times values from to {highest 100e6}} {
    set step 0.5e-9
    set samples [resample $times $values $from $to $step]
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
    set length [expr {$count * $step}]
    set amplitudes {}
    set pi [expr {acos(-1)}]
    for {set bin 1} {$bin / $length < $highest} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set angle [expr {2 * $pi * $bin / $count}]
        set n 0
        foreach sample $samples {
            set real [expr {$real + ($sample - $mean) * cos($angle * $n)}]
            set imaginary [expr {$imaginary + ($sample - $mean) * sin($angle * $n)}]
            incr n
        }
        lappend amplitudes [expr {2 * hypot($real, $imaginary) / $count}]
    }
    if {![llength $amplitudes]} {
        error "window too short for a spectrum"
    }
    set largest [tcl::mathfunc::max {*}$amplitudes]
    # Below a picovolt the spectrum is rounding error.
    if {$largest < 1e-12} {
        error "no variation in the window"
    }
    set bin 1
    foreach amplitude $amplitudes {
        if {$amplitude >= $largest / 4} {
            return [expr {$length / $bin}]
        }
        incr bin
    }
}

# For each candidate window, the least share of the whole run's ripple
# that any placement of it inside the run reads.
proc loop::window_shares {times values from to candidates} {
    set block 5e-9
    set samples [resample $times $values $from $to 0.1e-9]
    set per_block [expr {round($block / 0.1e-9)}]
    set lows {}
    set highs {}
    for {set i 0} {$i < [llength $samples] - 1} {incr i $per_block} {
        set piece [lrange $samples $i [expr {$i + $per_block}]]
        lappend lows [tcl::mathfunc::min {*}$piece]
        lappend highs [tcl::mathfunc::max {*}$piece]
    }
    set whole [expr {[tcl::mathfunc::max {*}$highs] - [tcl::mathfunc::min {*}$lows]}]
    if {$whole <= 0} {
        error "no ripple in the window"
    }
    set blocks [llength $lows]
    set shares [dict create]
    foreach candidate $candidates {
        set span [expr {round($candidate / $block)}]
        if {$span > $blocks || $span < 1} {
            error "a window of $candidate s does not fit the run"
        }
        set worst 1.0
        for {set start 0} {$start + $span <= $blocks} {incr start} {
            set last [expr {$start + $span - 1}]
            set reading [expr {[tcl::mathfunc::max {*}[lrange $highs $start $last]] - [tcl::mathfunc::min {*}[lrange $lows $start $last]]}]
            set worst [expr {min($worst, $reading / $whole)}]
        }
        dict set shares $candidate $worst
    }
    return $shares
}

# FIGURES
# Each returns a dict of figure name to value in the units of its name.
proc loop::steady_figures {waveform from to} {
    set times [column $waveform time]
    lassign [statistics $times [column $waveform v(vout)] $from $to] least greatest mean
    lassign [statistics $times [column $waveform v(vgon)] $from $to] - - vgon
    lassign [statistics $times [column $waveform i(vin)] $from $to] - - supply
    dict create \
        ripple_mv [expr {($greatest - $least) * 1e3}] \
        mean_mv [expr {$mean * 1e3}] \
        lowest_mv [expr {$least * 1e3}] \
        highest_mv [expr {$greatest * 1e3}] \
        vgon_mv [expr {$vgon * 1e3}] \
        supply_ma [expr {-$supply * 1e3}]
}

# An event at EVENT, the steady state before it over SPAN and the steady
# state after it over SPAN before END. The excursion is taken from the
# mean before, below it, above it or the larger of the two (SENSE below,
# above or either), and the settling against the mean after.
proc loop::step_figures {waveform event end span sense} {
    set times [column $waveform time]
    set vout [column $waveform v(vout)]
    lassign [statistics $times $vout [expr {$event - $span}] $event] - - before
    lassign [statistics $times $vout [expr {$end - $span}] $end] - - after
    lassign [statistics $times $vout $event [expr {$end - $span}]] least greatest
    switch -- $sense {
        below {set excursion [expr {$before - $least}]}
        above {set excursion [expr {$greatest - $before}]}
        either {set excursion [expr {max($before - $least, $greatest - $before)}]}
        default {error "sense is below, above or either, not $sense"}
    }
    dict create \
        before_mv [expr {$before * 1e3}] \
        after_mv [expr {$after * 1e3}] \
        excursion_mv [expr {$excursion * 1e3}] \
        settle_ns [expr {[settling $times $vout $event $end $after] * 1e9}]
}

# From a release at EVENT with VOUT at 0 V: the overshoot above the final
# mean, taken over SPAN before END, and the settling to it.
proc loop::startup_figures {waveform event end span} {
    set times [column $waveform time]
    set vout [column $waveform v(vout)]
    lassign [statistics $times $vout [expr {$end - $span}] $end] - - final
    lassign [statistics $times $vout $event $end] - greatest
    dict create \
        final_mv [expr {$final * 1e3}] \
        overshoot_mv [expr {($greatest - $final) * 1e3}] \
        settle_ns [expr {[settling $times $vout $event $end $final] * 1e9}]
}

# The segment's drain current flows out through its probe, so it reads
# negative. Loop delay from the 50% point of the slot phase's rise to the 50% point
# of the segment current change, for the turn-on at the first phase and
# the turn-off at the phase after TURN_OFF.
proc loop::delay_figures {waveform turn_off} {
    set times [column $waveform time]
    set phase [column $waveform v(p0)]
    set current [lmap i [column $waveform v(current0)] {expr {-$i}}]
    set on [value_at $times $current [expr {$turn_off - 1e-9}]]
    if {$on <= 0} {
        error "the segment never turned on"
    }
    set edge_on [crossing $times $phase 0 0.5 rise]
    set edge_off [crossing $times $phase $turn_off 0.5 rise]
    set rise [crossing $times $current $edge_on [expr {$on / 2}] rise]
    set fall [crossing $times $current $edge_off [expr {$on / 2}] fall]
    dict create \
        loop_delay_on_ps [expr {($rise - $edge_on) * 1e12}] \
        loop_delay_off_ps [expr {($fall - $edge_off) * 1e12}] \
        segment_on_ma [expr {$on * 1e3}]
}

# The sense node less VOUT at the start of every slot phase's rise in the
# window, or of slot INDEX's alone, averaged.
proc loop::residue_figures {waveform from to slot {index {}}} {
    set times [column $waveform time]
    set sense [column $waveform v(vs)]
    set vout [column $waveform v(vout)]
    set sum 0.0
    set count 0
    set first [expr {int(ceil($from / $slot - 1e-9))}]
    for {set n $first} {$n * $slot < $to} {incr n} {
        if {$index ne "" && ($n - 1 - $index) % $loop::slots != 0} {
            continue
        }
        set edge [expr {$n * $slot}]
        set sum [expr {$sum + [value_at $times $sense $edge] - [value_at $times $vout $edge]}]
        incr count
    }
    if {!$count} {
        error "no slot edge in the window"
    }
    dict create residue_mv [expr {$sum / $count * 1e3}] edges $count
}
