set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

# The figures that a run wrote, as a dict of name to value.
proc loop::read_figures {path} {
    set figures [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

# Two events of a step run, the first after SETTLE and the second a WINDOW
# later, each judged against the steady state over the span before it and
# before the end of its window.
proc loop::event_pair {waveform settle window first second} {
    variable span
    set up $settle
    set down [expr {$settle + $window}]
    set stop [expr {$down + $window}]
    list [step_figures $waveform $up $down $span $first] [step_figures $waveform $down $stop $span $second]
}

# The figures of one run, from waveform.txt in the current folder.
proc loop::figures {settings} {
    set s [settings $settings]
    set mode [dict get $s mode]
    set settle [dict get $s settle]
    set window [dict get $s window]
    set waveform [read_waveform waveform.txt]
    switch -- $mode {
        steady {
            set stop [expr {$settle + $window}]
            set figures [steady_figures $waveform $settle $stop]
            if {[dict exists $settings long]} {
                set times [column $waveform time]
                set vout [column $waveform v(vout)]
                dict set figures slowest_period_ns [expr {[slowest_period $times $vout $settle $stop] * 1e9}]
                dict for {candidate share} [window_shares $times $vout $settle $stop {150e-9 300e-9 500e-9 1000e-9 1500e-9}] {
                    dict set figures window_share_[format %.0f [expr {$candidate * 1e9}]]ns $share
                }
            }
        }
        load_step {
            lassign [event_pair $waveform $settle $window below above] step release
            set times [column $waveform time]
            set vgon [column $waveform v(vgon)]
            lassign [statistics $times $vgon [expr {$settle - $loop::span}] $settle] - - vgon_before
            lassign [statistics $times $vgon $settle [expr {$settle + 100e-9}]] - vgon_highest
            set figures [dict create \
                mean_1ma_mv [dict get $step before_mv] \
                mean_10ma_mv [dict get $step after_mv] \
                droop_mv [dict get $step excursion_mv] \
                settle_ns [dict get $step settle_ns] \
                overshoot_mv [dict get $release excursion_mv] \
                settle_release_ns [dict get $release settle_ns] \
                vgon_lift_mv [expr {($vgon_highest - $vgon_before) * 1e3}]]
        }
        line_step {
            lassign [event_pair $waveform $settle $window either either] rise fall
            set up $settle
            set down [expr {$settle + $window}]
            set times [column $waveform time]
            set vgon [column $waveform v(vgon)]
            set figures [dict create \
                mean_low_mv [dict get $rise before_mv] \
                mean_high_mv [dict get $rise after_mv] \
                deviation_up_mv [dict get $rise excursion_mv] \
                deviation_down_mv [dict get $fall excursion_mv] \
                deviation_mv [expr {max([dict get $rise excursion_mv], [dict get $fall excursion_mv])}] \
                settle_up_ns [dict get $rise settle_ns] \
                settle_down_ns [dict get $fall settle_ns] \
                settle_ns [expr {max([dict get $rise settle_ns], [dict get $fall settle_ns])}]]
            foreach {name moment} [list low [expr {$up - 1e-9}] high [expr {$down - 1e-9}]] {
                dict set figures vgon_${name}_mv [expr {[value_at $times $vgon $moment] * 1e3}]
            }
            foreach {name moment} [list up [expr {$up + 20e-9}] down [expr {$down + 20e-9}]] {
                dict set figures vgon_after_${name}_mv [expr {[value_at $times $vgon $moment] * 1e3}]
            }
        }
        startup {
            set stop [expr {$settle + $window}]
            set figures [startup_figures $waveform 20e-9 $stop $loop::span]
        }
        delay {
            set figures [delay_figures $waveform [expr {3 * $loop::frame + $loop::frame / $loop::slots / 2}]]
        }
        kick {
            set slot [expr {$loop::frame / $loop::slots}]
            set figures [residue_figures $waveform $settle [expr {$settle + $window}] $slot]
            if {[dict get $s kick_slices] == 1} {
                set figures [residue_figures $waveform $settle [expr {$settle + $window}] $slot 1]
            }
        }
        default {
            error "no figures for mode $mode"
        }
    }
    return $figures
}

proc loop::simulate {settings} {
    set channel [open deck.sp w]
    puts -nonewline $channel [deck $settings]
    close $channel
    file delete -force figures.txt waveform.txt
    catch {exec ngspice -b deck.sp > ngspice.log 2>@1}
    set log [open ngspice.log]
    set text [read $log]
    close $log
    return $text
}

# One run in the current folder: write the deck, simulate, measure, and
# write the figures as "name = value" lines to figures.txt. Any failure
# leaves no figures file. A run that stops on "timestep too small" is run
# once more with its maximum step cut by a quarter, and its figures name
# the step it used.
proc loop::run_here {settings} {
    set text [simulate $settings]
    if {[string match "*Timestep too small*" $text]} {
        file rename -force ngspice.log ngspice_first.log
        dict set settings step_max [expr {0.75 * [dict get [settings $settings] step_max]}]
        set text [simulate $settings]
    }
    if {[regexp -line {^.*(Error|error:|Timestep too small).*$} $text line]} {
        error "ngspice: $line"
    }
    if {![file exists waveform.txt]} {
        error "ngspice wrote no waveform"
    }
    set figures [figures $settings]
    dict set figures step_ps [expr {[dict get [settings $settings] step_max] * 1e12}]
    foreach line [regexp -all -inline -line {^loop\.\w+ = \S+$} $text] {
        regexp {^loop\.(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    set channel [open figures.txt.part w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
    file rename -force figures.txt.part figures.txt
    file delete waveform.txt
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    cd $folder
    set channel [open settings.txt]
    set settings [read $channel]
    close $channel
    if {[catch {loop::run_here $settings} message]} {
        puts stderr "[file tail $folder]: $message"
        exit 1
    }
}
