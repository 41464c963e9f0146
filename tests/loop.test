package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::cleanupTests

namespace eval loop_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases loop]
    variable work [file join $root build tests loop]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
}
source [file join $loop_tests::root study loop deck.tcl]
source [file join $loop_tests::root study loop measure.tcl]
source [file join $loop_tests::root study loop run.tcl]
source [file join $loop_tests::root sizing dldo.tcl]
file mkdir $loop_tests::work

proc loop_tests::refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error"
    }
    return $message
}

proc loop_tests::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# A waveform dict sampled every STEP from 0 to STOP, with one column per
# name and a Tcl expression of t for each.
proc loop_tests::waveform {stop step columns} {
    set waveform [dict create time {}]
    foreach {name -} $columns {
        dict set waveform $name {}
    }
    set pi [expr {acos(-1)}]
    set count [expr {round($stop / $step)}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        dict lappend waveform time $t
        foreach {name expression} $columns {
            dict lappend waveform $name [expr $expression]
        }
    }
    return $waveform
}

# SIMULATIONS
# Every run the tests need starts at once, each in its own folder with one
# thread, and is read when a test first asks for it.
proc loop_tests::start {name settings} {
    variable work
    variable pipes
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder settings.txt] w]
    puts $channel [dict merge $settings [list name $name]]
    close $channel
    dict set pipes $name [open "|[list tclsh [file join $loop_tests::root study loop run.tcl] $folder] 2>@1"]
}

proc loop_tests::figures {name} {
    variable work
    variable pipes
    variable finished
    if {![dict exists $finished $name]} {
        set pipe [dict get $pipes $name]
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            dict set finished $name [list error "$output $message"]
        } else {
            dict set finished $name [list ok [loop::read_figures [file join $work $name figures.txt]]]
        }
    }
    lassign [dict get $finished $name] status figures
    if {$status ne "ok"} {
        error "$name failed: $figures"
    }
    return $figures
}

namespace eval loop_tests {
    variable pipes [dict create]
    variable finished [dict create]
    foreach corner {tt ss_hot ff_cold} {
        start ripple_$corner [list mode steady corner $corner load 5e-3]
    }
    start delay_short [list mode delay corner tt delay_on 1e-12 delay_off 1e-12]
    start delay_long [list mode delay corner tt delay_on 300e-12 delay_off 100e-12]
    start kick_single [list mode kick corner tt settle 200e-9 window 200e-9 kick_slices 1 kick_rise 50e-12 offsets [lrepeat 8 20e-3]]
}

# READING WAVEFORMS

test loop-read-missing {a waveform file that does not exist} -body {
    loop_tests::refusal loop::read_waveform [file join $loop_tests::cases absent.txt]
} -match glob -result {no waveform */absent.txt}

test loop-read-no-header {a file without its header of names} -body {
    loop_tests::refusal loop::read_waveform [file join $loop_tests::cases no_header.txt]
} -match glob -result {*no_header.txt has no header of time and vectors}

test loop-read-garbled-number {a value that is not a number} -body {
    loop_tests::refusal loop::read_waveform [file join $loop_tests::cases garbled_number.txt]
} -match glob -result {*garbled_number.txt line 3 has "9.0O0e-01"}

test loop-read-short-line {a line with a value missing} -body {
    loop_tests::refusal loop::read_waveform [file join $loop_tests::cases short_line.txt]
} -match glob -result {*short_line.txt line 3 has 2 values, not 3}

test loop-read-good {a well-formed file reads into columns} -body {
    set waveform [loop::read_waveform [file join $loop_tests::cases good.txt]]
    list [dict keys $waveform] [loop::column $waveform V(VOUT)]
} -result {{time v(vout) v(vs)} {0.9 0.91 0.905}}

test loop-read-missing-column {a figure that needs a column the file lacks} -body {
    loop_tests::refusal loop::column [loop::read_waveform [file join $loop_tests::cases good.txt]] v(vgon)
} -result {the waveform has no v(vgon)}

# WINDOW STATISTICS

test loop-statistics-sine {10 mV of amplitude at 20 MHz about 0.9 V, five whole periods} -body {
    set w [loop_tests::waveform 300e-9 0.05e-9 {v {0.9 + 0.01 * sin(2 * $pi * 20e6 * $t)}}]
    lassign [loop::statistics [dict get $w time] [dict get $w v] 50e-9 300e-9] least greatest mean
    list [loop_tests::near $least 0.89 1e-6] [loop_tests::near $greatest 0.91 1e-6] [loop_tests::near $mean 0.9 1e-6]
} -result {ok ok ok}

test loop-statistics-edges {a window edge between two points is interpolated} -body {
    set times {0 1 2}
    set values {0 10 20}
    loop::statistics $times $values 0.5 1.5
} -result {5.0 15.0 10.0}

test loop-statistics-outside {a window that runs past the end of the run} -body {
    loop_tests::refusal loop::statistics {0 1 2} {0 1 2} 1 2.5
} -result {window 1 to 2.5 lies outside the run, 0 to 2}

test loop-steady-figures {ripple and mean of a triangle, by hand} -body {
    # A triangle from 880 mV to 920 mV with a 10 ns period: 40 mV, 900 mV.
    set w [loop_tests::waveform 100e-9 0.05e-9 {
        v(vout) {0.88 + 0.04 * abs(fmod($t, 10e-9) / 5e-9 - 1)}
        v(vgon) {0.4}
        i(vin) {-5e-3}
    }]
    set figures [loop::steady_figures $w 20e-9 80e-9]
    lmap {name expected} {ripple_mv 40 mean_mv 900 vgon_mv 400 supply_ma 5} {
        loop_tests::near [dict get $figures $name] $expected 1e-6
    }
} -result {ok ok ok ok}

# SETTLING AND EXCURSIONS
# A decay of 40 mV with 100 ns of time constant from 100 ns leaves the
# 25 mV band at 100 ns + 100 ns ln(40/25) = 147.0 ns.

test loop-settling-decay {the last exit from the band, by hand} -body {
    set w [loop_tests::waveform 600e-9 0.1e-9 {v {$t < 100e-9 ? 0.9 : 0.9 + 0.04 * exp(-($t - 100e-9) / 100e-9)}}]
    loop_tests::near [loop::settling [dict get $w time] [dict get $w v] 100e-9 600e-9 0.9] [expr {100e-9 * log(40.0 / 25)}] 0.2e-9
} -result ok

test loop-settling-just-outside {a run that ends 25.1 mV from its mean has not settled} -body {
    set w [loop_tests::waveform 200e-9 1e-9 {v {0.9251}}]
    loop_tests::refusal loop::settling [dict get $w time] [dict get $w v] 0 200e-9 0.9
} -result {not settled within 25.0 mV of 0.9000 V by 200.0 ns}

test loop-settling-just-inside {a run that stays 24.9 mV from its mean settles at once} -body {
    set w [loop_tests::waveform 200e-9 1e-9 {v {0.9249}}]
    loop::settling [dict get $w time] [dict get $w v] 0 200e-9 0.9
} -result 0

proc loop_tests::dip_and_bump {dip bump} {
    # Steady at 0.9 V, a dip at 300 ns and a bump at 350 ns, each 2 ns wide.
    set w [loop_tests::waveform 1000e-9 0.5e-9 [list v(vout) "
        0.9 - $dip * (abs(\$t - 300e-9) < 1e-9) + $bump * (abs(\$t - 350e-9) < 1e-9)
    "]]
    lmap sense {below above either} {
        format %.1f [dict get [loop::step_figures $w 200e-9 1000e-9 100e-9 $sense] excursion_mv]
    }
}

test loop-excursion-dip-larger {a 30 mV dip and a 20 mV bump} -body {
    loop_tests::dip_and_bump 0.030 0.020
} -result {30.0 20.0 30.0}

test loop-excursion-bump-larger {a 20 mV dip and a 30 mV bump} -body {
    loop_tests::dip_and_bump 0.020 0.030
} -result {20.0 30.0 30.0}

test loop-excursion-garbled-sense {a sense that is none of below, above or either} -body {
    set w [loop_tests::waveform 1000e-9 1e-9 {v(vout) {0.9}}]
    loop_tests::refusal loop::step_figures $w 200e-9 1000e-9 100e-9 down
} -result {sense is below, above or either, not down}

test loop-startup-figures {a rise to 950 mV that settles at 900 mV} -body {
    set w [loop_tests::waveform 800e-9 0.5e-9 {v(vout) {$t < 20e-9 ? 0 : 0.9 + 0.05 * exp(-($t - 100e-9) / 50e-9) * ($t > 100e-9) - 0.9 * exp(-($t - 20e-9) / 10e-9) * ($t <= 100e-9)}}]
    set figures [loop::startup_figures $w 20e-9 800e-9 300e-9]
    # Settles at 100 ns + 50 ns ln(50/25) = 134.7 ns, 114.7 ns after release.
    list [loop_tests::near [dict get $figures overshoot_mv] 50 0.1] [loop_tests::near [dict get $figures settle_ns] [expr {80 + 50 * log(2)}] 0.5]
} -result {ok ok}

# CROSSINGS AND LOOP DELAY

test loop-crossing-senses {a rise and a fall through one level} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [loop::crossing $times $values 0 0.5 rise] [loop::crossing $times $values 0 0.5 fall] [loop::crossing $times $values 1.6 0.5 rise]
} -result {0.5 1.5 2.5}

test loop-crossing-none {a level never crossed} -body {
    loop_tests::refusal loop::crossing {0 1 2} {0 1 0} 0 2 rise
} -result {no rise through 2 after 0}

test loop-delay-figures {turn-on 350 ps and turn-off 250 ps after the phase} -body {
    # The phase rises from 1.25 ns and 31.25 ns over 50 ps, so its 50%
    # points are at 1.275 ns and 31.275 ns.
    set w [loop_tests::waveform 50e-9 1e-12 {
        v(p0) {($t >= 1.25e-9) * min(1, fmod($t + 8.75e-9, 10e-9) / 50e-12) * (fmod($t + 8.75e-9, 10e-9) < 1.25e-9)}
        v(current0) {-2e-3 * ($t > 1.625e-9) * ($t < 31.525e-9)}
    }]
    set figures [loop::delay_figures $w 30.625e-9]
    list [loop_tests::near [dict get $figures loop_delay_on_ps] 350 1] [loop_tests::near [dict get $figures loop_delay_off_ps] 250 1] [dict get $figures segment_on_ma]
} -result {ok ok 2.0}

test loop-delay-never-on {a segment that never turns on gives no delay} -body {
    set w [loop_tests::waveform 50e-9 10e-12 {v(p0) {0} v(current0) {0}}]
    loop_tests::refusal loop::delay_figures $w 30.625e-9
} -result {the segment never turned on}

# RESIDUE

test loop-residue-constant {the sense node 2 mV above VOUT at every edge} -body {
    set w [loop_tests::waveform 100e-9 0.1e-9 {v(vs) {0.902} v(vout) {0.9}}]
    set figures [loop::residue_figures $w 20e-9 80e-9 1.25e-9]
    list [loop_tests::near [dict get $figures residue_mv] 2 1e-9] [dict get $figures edges]
} -result {ok 48}

test loop-residue-one-slot {only the edges of the chosen slot are read} -body {
    # 1 mV at the slot edges of P[1], that is 2.5 ns after each frame
    # start, and 0 mV elsewhere.
    set w [loop_tests::waveform 100e-9 0.05e-9 {v(vs) {0.9 + 1e-3 * (abs(fmod($t, 10e-9) - 2.5e-9) < 0.1e-9)} v(vout) {0.9}}]
    set figures [loop::residue_figures $w 20e-9 80e-9 1.25e-9 1]
    list [loop_tests::near [dict get $figures residue_mv] 1 1e-9] [dict get $figures edges]
} -result {ok 6}

test loop-residue-no-edge {a window with no slot edge} -body {
    set w [loop_tests::waveform 100e-9 0.1e-9 {v(vs) {0.9} v(vout) {0.9}}]
    loop_tests::refusal loop::residue_figures $w 20.1e-9 20.2e-9 1.25e-9
} -result {no slot edge in the window}

# LIMIT CYCLE AND WINDOW

proc loop_tests::slowest {slow_amplitude} {
    set w [loop_tests::waveform 1e-6 0.1e-9 [list v "0.9 + 0.01 * sin(2 * \$pi * 50e6 * \$t) + 0.01 * $slow_amplitude * sin(2 * \$pi * 5e6 * \$t)"]]
    format %.1f [expr {[loop::slowest_period [dict get $w time] [dict get $w v] 0 1e-6] * 1e9}]
}

test loop-slowest-period-past-quarter {a 5 MHz part at 0.26 of the 50 MHz one counts} -body {
    loop_tests::slowest 0.26
} -result 200.0

test loop-slowest-period-short-of-quarter {a 5 MHz part at 0.24 of the 50 MHz one does not} -body {
    loop_tests::slowest 0.24
} -result 20.0

test loop-slowest-period-flat {a window with no variation} -body {
    set w [loop_tests::waveform 1e-6 1e-9 {v {0.9}}]
    loop_tests::refusal loop::slowest_period [dict get $w time] [dict get $w v] 0 1e-6
} -result {no variation in the window}

test loop-window-shares {one burst in a quiet run} -body {
    # A 10 mV square wave everywhere and 15 mV more for 4 ns at 700 ns:
    # 25 mV in all, of which a 300 ns window away from the burst reads 0.4.
    set w [loop_tests::waveform 1000e-9 0.1e-9 {v {0.9 + (sin(2 * $pi * 100e6 * $t) >= 0 ? 0.005 : -0.005) + 0.015 * (abs($t - 700e-9) < 2e-9)}}]
    set shares [loop::window_shares [dict get $w time] [dict get $w v] 0 1000e-9 {300e-9 1000e-9}]
    list [loop_tests::near [dict get $shares 300e-9] 0.4 1e-9] [loop_tests::near [dict get $shares 1000e-9] 1 1e-9]
} -result {ok ok}

test loop-window-too-long {a window longer than the run} -body {
    set w [loop_tests::waveform 100e-9 0.1e-9 {v {0.9 + 0.005 * sin(2 * $pi * 100e6 * $t)}}]
    loop_tests::refusal loop::window_shares [dict get $w time] [dict get $w v] 0 100e-9 {200e-9}
} -result {a window of 200e-9 s does not fit the run}

# DECK

test loop-deck-unknown-setting {a setting the deck does not know} -body {
    loop_tests::refusal loop::deck {load_current 5e-3}
} -result {unknown setting load_current}

test loop-deck-offsets {offsets for seven comparators} -body {
    loop_tests::refusal loop::deck {offsets {0 0 0 0 0 0 0}}
} -result {offsets need 8 values}

test loop-deck-corner {a corner the limits do not hold} -body {
    loop_tests::refusal loop::deck {corner nokit}
} -result {no corner nokit}

test loop-deck-sense-return {a sense return that is neither VOUT nor VSS} -body {
    loop_tests::refusal loop::deck {sense_return vin}
} -result {sense_return is vout or vss, not vin}

test loop-corners-from-limits {the corners are the specification's} -body {
    dict map {name fields} [loop::corners] {
        list [dict get $fields process] [dict get $fields vdd] [dict get $fields temp]
    }
} -result {tt {tt 1.2 27} ss_hot {ss 1.08 125} ff_cold {ff 1.32 -40}}

test loop-sense-network-hand {5 mV per segment and 3 ns on 5 pF, by hand} -body {
    # Cc = k C / (1.2 V - 8 k) = 5e-3 * 5e-12 / 1.16 = 21.55 fF
    # R = tau / (C + 8 Cc) = 3e-9 / 5.1724e-12 = 580.0 Ohm
    lassign [loop::sense_network 5e-3 3e-9 5e-12] coupling resistance
    list [loop_tests::near $coupling 21.552e-15 0.001e-15] [loop_tests::near $resistance 580.0 0.1]
} -result {ok ok}

test loop-sense-network-just-past {a lead of 150 mV per segment leaves nothing for the sense capacitance} -body {
    # Cc = 0.1499 * 5e-12 / (1.2 - 1.1992) = 0.9369 nF
    list [loop_tests::refusal loop::sense_network 0.15 3e-9 5e-12] [loop_tests::near [lindex [loop::sense_network 0.1499 3e-9 5e-12] 0] 0.936875e-9 1e-15]
} -result {{a lead of 0.15 V per segment cannot be reached} ok}

# FIGURES OF A RUN
# A synthetic waveform.txt in its own folder, read by the figures of one
# mode as a run would be.

proc loop_tests::figures_of {name settings columns stop} {
    set folder [file join $loop_tests::work $name]
    file delete -force $folder
    file mkdir $folder
    set w [loop_tests::waveform $stop 0.5e-9 $columns]
    set channel [open [file join $folder waveform.txt] w]
    puts $channel " time [join [lrange [dict keys $w] 1 end]]"
    set keys [lrange [dict keys $w] 1 end]
    for {set i 0} {$i < [llength [dict get $w time]]} {incr i} {
        set line [lindex [dict get $w time] $i]
        foreach key $keys {
            append line " [lindex [dict get $w $key] $i]"
        }
        puts $channel $line
    }
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {loop::figures $settings} result]
    cd $here
    if {$failed} {
        return "error: $result"
    }
    return $result
}

proc loop_tests::step_run {droop overshoot} {
    # A dip of DROOP at 600 ns after the step at 500 ns, and a bump of
    # OVERSHOOT at 1600 ns after the release at 1500 ns, each 2 ns wide,
    # with the 10 mA level 3 mV below the 1 mA one.
    set figures [loop_tests::figures_of step_$droop [list mode load_step settle 500e-9 window 1e-6] [list \
        v(vout) "0.903 - 0.003 * (\$t > 500e-9 && \$t < 1500e-9) - $droop * (abs(\$t - 600e-9) < 1e-9) + $overshoot * (abs(\$t - 1600e-9) < 1e-9)" \
        v(vgon) {0.4 + 0.002 * (abs($t - 550e-9) < 1e-9)}] 2500e-9]
    lmap name {mean_1ma_mv mean_10ma_mv droop_mv overshoot_mv settle_ns settle_release_ns vgon_lift_mv} {
        format %.1f [dict get $figures $name]
    }
}

test loop-figures-load-step-droop-larger {a 30 mV droop and a 20 mV overshoot land on their own events} -body {
    # Droop and overshoot are read from the mean before each event, so the
    # dip 30 mV under 900 mV reads 33 mV from 903 mV, and the bump 20 mV
    # over 903 mV reads 23 mV from 900 mV.
    loop_tests::step_run 0.030 0.020
} -result {903.0 900.0 33.0 23.0 100.5 0.0 2.0}

test loop-figures-load-step-overshoot-larger {a 20 mV droop and a 30 mV overshoot} -body {
    loop_tests::step_run 0.020 0.030
} -result {903.0 900.0 23.0 33.0 0.0 100.5 2.0}

proc loop_tests::line_run {up down} {
    set figures [loop_tests::figures_of line_$up [list mode line_step settle 500e-9 window 1e-6] [list \
        v(vout) "0.9 + $up * (abs(\$t - 600e-9) < 1e-9) - $down * (abs(\$t - 1600e-9) < 1e-9)" \
        v(vgon) {$t < 500e-9 ? 0.2 : ($t < 1500e-9 ? 0.5 : 0.2)}] 2500e-9]
    lmap name {deviation_up_mv deviation_down_mv deviation_mv vgon_low_mv vgon_high_mv} {
        format %.1f [dict get $figures $name]
    }
}

test loop-figures-line-step-up-larger {12 mV on the step up and 8 mV on the step down} -body {
    loop_tests::line_run 0.012 0.008
} -result {12.0 8.0 12.0 200.0 500.0}

test loop-figures-line-step-down-larger {8 mV on the step up and 12 mV on the step down} -body {
    loop_tests::line_run 0.008 0.012
} -result {8.0 12.0 12.0 200.0 500.0}

test loop-figures-unknown-mode {a mode with no figures} -body {
    loop_tests::figures_of unknown_mode {mode steady_state} {v(vout) {0.9}} 100e-9
} -result {error: no figures for mode steady_state}

test loop-figures-unsettled-step {a step run that ends 30 mV from its mean} -body {
    loop_tests::figures_of unsettled [list mode load_step settle 500e-9 window 1e-6] {
        v(vout) {0.9 - 0.03 * ($t > 2490e-9)}
        v(vgon) {0.4}
    } 2500e-9
} -match glob -result {error: not settled within 25.0 mV of 0.89?? V by 2500.0 ns}

# AGAINST A SECOND SIMULATION AND BY HAND

test loop-delay-second-simulation {300 ps on and 100 ps off of comparator delay add to the loop delay} -body {
    set short [loop_tests::figures delay_short]
    set long [loop_tests::figures delay_long]
    set on [expr {[dict get $long loop_delay_on_ps] - [dict get $short loop_delay_on_ps]}]
    set off [expr {[dict get $long loop_delay_off_ps] - [dict get $short loop_delay_off_ps]}]
    puts [format "loop delay at tt: driver alone %.1f ps on, %.1f ps off" [dict get $short loop_delay_on_ps] [dict get $short loop_delay_off_ps]]
    list [loop_tests::near $on 299 5] [loop_tests::near $off 99 5]
} -result {ok ok}

# One comparator's evaluation charge q, drawn over r = 50 ps from the start
# of its slot, seen at the start of the next slot on a sense node of
# capacitance C and time constant tau, with the charge of earlier frames
# drawn and given back 1.25 ns later.
proc loop_tests::single_kick_by_hand {q capacitance tau} {
    set slot 1.25e-9
    set frame 10e-9
    set rise 50e-12
    set fall 50e-12
    set draw [expr {$tau / $rise * (1 - exp(-$rise / $tau))}]
    set give [expr {$tau / $fall * (1 - exp(-$fall / $tau))}]
    set sum [expr {-$draw * exp(-($slot - $rise) / $tau)}]
    for {set m 1} {$m < 20} {incr m} {
        set sum [expr {$sum - $draw * exp(-($m * $frame + $slot - $rise) / $tau) + $give * exp(-($m * $frame - $fall) / $tau)}]
    }
    expr {$q / $capacitance * $sum}
}

test loop-kick-by-hand {one comparator's kick at the next slot edge against the hand value} -body {
    set defaults $loop::defaults
    set sense [dict get $defaults sense_capacitance]
    lassign [loop::sense_network [dict get $defaults lead] [dict get $defaults tau] $sense] coupling resistance
    # The sense node carries C_VS, eight Cc and eight 1 fF kick capacitors.
    set capacitance [expr {$sense + 8 * $coupling + 8e-15}]
    set q [dict get $loop::comparator tt sense_charge]
    set by_hand [expr {1e3 * [loop_tests::single_kick_by_hand $q $capacitance [expr {$resistance * $capacitance}]]}]
    set measured [dict get [loop_tests::figures kick_single] residue_mv]
    puts [format "single kick at the next slot edge, tt: %.3f mV simulated, %.3f mV by hand" $measured $by_hand]
    loop_tests::near $measured $by_hand [expr {0.05 * abs($by_hand)}]
} -result ok

# SIZING SHEET AGAINST THE LOOP MODEL
# The sheet's I_seg T / (N C) against the ripple the loop model finds at
# 5 mA with the comparator's measured delays, within a factor of 2.

foreach corner {tt ss_hot ff_cold} {
    test sizing-ripple-against-loop-$corner "the sheet's ripple within 2x of the loop model at $corner" -body {
        set inputs [sizing::read_inputs [file join $loop_tests::root sizing dldo.inputs]]
        set sheet [sizing::ripple_mv $inputs]
        set model [dict get [loop_tests::figures ripple_$corner] ripple_mv]
        set ratio [expr {$model / $sheet}]
        puts [format "ripple at %s, 5 mA: sheet %.2f mV, loop model %.2f mV, ratio %.2f" $corner $sheet $model $ratio]
        expr {$ratio <= 2 && $ratio >= 0.5 ? "ok" : [format "ratio %.2f" $ratio]}
    } -result ok
}

cleanupTests
