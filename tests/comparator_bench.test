source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Each test runs a netlisted bench deck with ngspice, as signoff would:
# the deck's own comparator and model library are dropped and a behavioural
# stand-in from tests/cases/comparator_bench takes the cell's place.

namespace eval bench {
    variable decks [file join $layout::root build bench]
    variable cases [file join $layout::root tests cases comparator_bench]
    variable spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable runs 0
    variable done [dict create]
    variable figures [dict create \
        comparator {
            delay_rise_1mv_ps delay_fall_1mv_ps delay_1mv_ps
            delay_rise_3mv_ps delay_fall_3mv_ps delay_3mv_ps
            delay_rise_10mv_ps delay_fall_10mv_ps delay_10mv_ps
            delay_rise_30mv_ps delay_fall_30mv_ps delay_30mv_ps
            kickback_mv wrong_decisions vin_current_ua
            vref_evaluation_fc vref_reset_fc vref_decision_fc
            sense_evaluation_fc sense_reset_fc sense_decision_fc
        } \
        comparator_offset {offset_mv}]
}

proc bench::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The deck less its title, its own comparator and the kit's model library.
proc bench::body {text} {
    set kept {}
    set inside 0
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\.subckt\s+comparator\s} $line]} {
            set inside 1
        }
        if {!$inside && ![regexp -nocase {^\.lib\s+\S*cornerMOS} $line]} {
            lappend kept $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    join $kept \n
}

# Runs BENCH with the stand-in file STANDIN ("" for none), its parameters
# set as given, after EDIT (a command that takes and returns the deck's
# text). Returns {code ... figures ... errors ...}.
proc bench::run {name standin {parameters {}} {edit {}}} {
    variable done
    set key [list $name $standin $parameters $edit]
    if {[dict exists $done $key]} {
        return [dict get $done $key]
    }
    set text [read_text [file join $bench::decks $name.spice]]
    if {$edit ne ""} {
        set text [{*}$edit $text]
    }
    set folder [file join $layout::work comparator_bench run[incr bench::runs]]
    file delete -force $folder
    file mkdir $folder
    file copy $bench::spiceinit $folder
    set deck "* $name with the stand-in $standin\n"
    if {[string match cell* $standin]} {
        append deck [cell_header [lindex $standin 1]]
    } elseif {$standin ne ""} {
        append deck [read_text [file join $bench::cases $standin.spice]] \n
    }
    dict for {parameter value} $parameters {
        append deck ".param $parameter=$value\n"
    }
    append deck [body $text] \n
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $here
    set log [read_text [file join $folder run.log]]
    set figures [dict create]
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]
                && $figure in [dict get $bench::figures $name]} {
            dict set figures $figure $value
        }
        if {[regexp {^\s*(Error|ERROR)\y} $line]} {
            lappend errors [string trim $line]
        }
    }
    set result [dict create code $code figures $figures errors $errors folder $folder]
    dict set done $key $result
    return $result
}

# The comparator as drawn in the schematic, at the typical corner, with the
# mismatch of one fixed seed where SEED is given.
proc bench::cell_header {seed} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set netlist [file join $layout::root build netlist comparator.spice]
    if {$seed eq ""} {
        set text ".lib $models mos_tt\n"
    } else {
        set text ".lib $models mos_tt_mismatch\n.option seed=$seed\n"
    }
    append text ".temp 27\n.include $netlist\n"
}

# One figure, rounded to DIGITS decimals, or why there is none.
proc bench::figure {name standin parameters figure {digits 1}} {
    set result [run $name $standin $parameters]
    if {![dict exists $result figures $figure]} {
        return "no $figure: [lindex [dict get $result errors] 0]"
    }
    format %.${digits}f [dict get $result figures $figure]
}

# "failed" for a run that printed no figure, or the figures it printed.
proc bench::verdict {name standin {parameters {}} {edit {}}} {
    set result [run $name $standin $parameters $edit]
    set printed [dict keys [dict get $result figures]]
    expr {$printed eq "" ? "failed" : "printed $printed"}
}

# The first error that ngspice or the deck printed.
proc bench::reason {name standin {parameters {}} {edit {}}} {
    lindex [dict get [run $name $standin $parameters $edit] errors] 0
}

proc bench::within {value expected tolerance} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# The vref node falls by nearly Q / 5 pF in each evaluation and recovers
# through 10 kOhm in between. The deepest point is at the end of the
# eleventh evaluation, the last one of the 1 mV block.
proc bench::kickback_by_hand {current} {
    set r 10e3
    set c 5e-12
    set tau [expr {$r * $c}]
    set evaluation 1.25e-9
    set period 10e-9
    set depth 0.0
    for {set cycle 0} {$cycle <= 10} {incr cycle} {
        if {$cycle > 0} {
            set depth [expr {$depth * exp(-($period - $evaluation) / $tau)}]
        }
        set depth [expr {$depth * exp(-$evaluation / $tau) + $current * $r * (1 - exp(-$evaluation / $tau))}]
    }
    expr {$depth * 1e3}
}

# DELAY
# The decision crosses half of VIN as long after the clock as the stand-in
# says, plus 0.7 ps for its 1 ps time constant.

set slow_fall {standin_rise 300p standin_fall 400p}
set slow_rise {standin_rise 400p standin_fall 300p}

test comparator-bench-delay-slow-fall {rise 300 ps and fall 400 ps give 400 ps} -body {
    bench::within [bench::figure comparator behavioural $slow_fall delay_1mv_ps] 400 2
} -result ok

test comparator-bench-delay-slow-rise {rise 400 ps and fall 300 ps give 400 ps} -body {
    bench::within [bench::figure comparator behavioural $slow_rise delay_1mv_ps] 400 2
} -result ok

test comparator-bench-delay-pair {each edge keeps its own delay} -body {
    list [bench::within [bench::figure comparator behavioural $slow_fall delay_rise_1mv_ps] 300 2] \
        [bench::within [bench::figure comparator behavioural $slow_fall delay_fall_1mv_ps] 400 2] \
        [bench::within [bench::figure comparator behavioural $slow_rise delay_rise_1mv_ps] 400 2] \
        [bench::within [bench::figure comparator behavioural $slow_rise delay_fall_1mv_ps] 300 2]
} -result {ok ok ok ok}

test comparator-bench-delay-every-overdrive {the worse edge at 3, 10 and 30 mV} -body {
    lmap overdrive {3mv 10mv 30mv} {
        bench::within [bench::figure comparator behavioural $slow_rise delay_${overdrive}_ps] 400 2
    }
} -result {ok ok ok}

test comparator-bench-delay-one-ps-apart {rise 301 ps against fall 300 ps} -body {
    bench::within [bench::figure comparator behavioural {standin_rise 301p standin_fall 300p} delay_1mv_ps 2] 301 1
} -result ok

# KICKBACK AND CHARGE
# 0.4 uA while the clock is high takes 0.5 fC from vref in each evaluation.

set kick {standin_vref_kick 0.4u}

test comparator-bench-kickback-by-hand {kickback against the hand calculation} -body {
    bench::within [bench::figure comparator behavioural $kick kickback_mv 4] \
        [bench::kickback_by_hand 0.4e-6] [expr {0.02 * [bench::kickback_by_hand 0.4e-6]}]
} -result ok

# Each evaluation lowers vref by 4 mV (1 - exp(-0.025)) = 98.8 uV, and
# eleven of them add up to (1 - exp(-2.2)) / (1 - exp(-0.2)) = 4.905 times that.
test comparator-bench-kickback-hand-count {the hand calculation itself} -body {
    format %.3f [bench::kickback_by_hand 0.4e-6]
} -result 0.484

test comparator-bench-vref-evaluation-charge {0.5 fC at evaluation} -body {
    bench::within [bench::figure comparator behavioural $kick vref_evaluation_fc 4] 0.5 0.01
} -result ok

test comparator-bench-vref-reset-charge {nothing at reset} -body {
    bench::within [bench::figure comparator behavioural $kick vref_reset_fc 4] 0 0.01
} -result ok

test comparator-bench-vref-decision-charge {no part that follows the decision} -body {
    bench::within [bench::figure comparator behavioural $kick vref_decision_fc 4] 0 0.01
} -result ok

test comparator-bench-vref-decision-dependent {0.25 fC more in evaluations deciding high} -body {
    set parameters {standin_vref_kick 0.4u standin_vref_kick_high 0.2u}
    list [bench::within [bench::figure comparator behavioural $parameters vref_decision_fc 4] 0.25 0.01] \
        [bench::within [bench::figure comparator behavioural $parameters vref_evaluation_fc 4] 0.625 0.01]
} -result {ok ok}

test comparator-bench-sense-evaluation-charge {0.5 fC from sense, none from vref} -body {
    set parameters {standin_sense_kick 0.4u}
    list [bench::within [bench::figure comparator behavioural $parameters sense_evaluation_fc 4] 0.5 0.01] \
        [bench::within [bench::figure comparator behavioural $parameters vref_evaluation_fc 4] 0 0.01]
} -result {ok ok}

# WRONG DECISIONS
# With hysteresis past 1 mV the decision never rises in the 1 mV block,
# so the five cycles at -1 mV are wrong.

test comparator-bench-ideal-decides-right {an ideal comparator makes no wrong decision} -body {
    bench::figure comparator behavioural {} wrong_decisions 0
} -result 0

test comparator-bench-hysteresis-past {1.1 mV of hysteresis} -body {
    bench::figure comparator behavioural {standin_hysteresis 1.1m} wrong_decisions 0
} -result 5

test comparator-bench-hysteresis-within {0.9 mV of hysteresis} -body {
    bench::figure comparator behavioural {standin_hysteresis 0.9m} wrong_decisions 0
} -result 0

test comparator-bench-high-level-short {a high level of 89 percent of VIN is not a decision} -body {
    bench::figure comparator behavioural {standin_high 0.89} wrong_decisions 0
} -result 5

test comparator-bench-high-level-enough {a high level of 91 percent of VIN is} -body {
    bench::figure comparator behavioural {standin_high 0.91} wrong_decisions 0
} -result 0

# OFFSET
# The bisection ends 31 uV wide, so the offset is found within 16 uV.

foreach {name offset} {
    positive 2.5m
    negative -2.5m
    zero 0
    top 31.9m
    bottom -31.9m
} {
    test comparator-bench-offset-$name "offset of $offset" -body {
        bench::within [bench::figure comparator_offset behavioural [list standin_offset $offset] offset_mv 4] \
            [expr {[string map {m e-3} $offset] * 1e3}] 0.016
    } -result ok
}

foreach {name offset} {
    above 32.1m
    below -32.1m
    far 40m
} {
    test comparator-bench-offset-outside-$name "offset of $offset is outside the range" -body {
        list [bench::verdict comparator_offset behavioural [list standin_offset $offset]] \
            [bench::reason comparator_offset behavioural [list standin_offset $offset]]
    } -match glob -result {failed {Error: the decision is still * of the search range*}}
}

test comparator-bench-offset-swapped {sense and vref exchanged} -body {
    bench::verdict comparator_offset behavioural {standin_polarity -1 standin_offset 2.5m}
} -result failed

test comparator-bench-offset-high-level-short {a high level of 89 percent of VIN} -body {
    bench::verdict comparator_offset behavioural {standin_high 0.89 standin_offset 2.5m}
} -result failed

# A decision left at half of VIN inside the range marks the threshold, and
# at an end of the range it voids the run. The search reaches the trial of
# 2.5 mV, so it returns that trial exactly, where a search that ran on would
# end at 2.516 mV.
test comparator-bench-offset-undecided-inside {undecided within 0.2 mV of an offset of 2.5 mV} -body {
    bench::within [bench::figure comparator_offset behavioural {standin_offset 2.5m standin_undecided 0.2m} offset_mv 4] 2.5 0.001
} -result ok

test comparator-bench-offset-undecided-end {undecided over the whole range} -body {
    list [bench::verdict comparator_offset behavioural {standin_offset 2.5m standin_undecided 40m}] \
        [bench::reason comparator_offset behavioural {standin_offset 2.5m standin_undecided 40m}]
} -match glob -result {failed {Error: the decision is unresolved at an end of the search range*}}

test comparator-bench-offset-high-level-enough {a high level of 91 percent of VIN} -body {
    bench::within [bench::figure comparator_offset behavioural {standin_high 0.91 standin_offset 2.5m} offset_mv 4] 2.5 0.016
} -result ok

# RUNS THAT MUST FAIL

proc garble {text} {
    string map {"Vclock clock 0 pulse" "Vclock clock 0 pulsar"} $text
}

proc stray_instance {text} {
    regsub {\nVsupply } $text "\nxstray clock decision missing_cell\nVsupply " text
    return $text
}

# Cut halfway through the control section.
proc truncate {text} {
    set start [string first .control $text]
    set end [string first .endc $text]
    string range $text 0 [expr {($start + $end) / 2}]
}

foreach name {comparator comparator_offset} {
    test comparator-bench-never-decides-$name "$name with a decision that never moves" -body {
        list [bench::verdict $name never] [bench::reason $name never]
    } -match glob -result {failed {Error:*}}

    test comparator-bench-no-cell-$name "$name without the comparator" -body {
        bench::verdict $name ""
    } -result failed

    test comparator-bench-garbled-$name "$name with a garbled source" -body {
        bench::verdict $name behavioural {} garble
    } -result failed

    test comparator-bench-stray-$name "$name with an instance of no cell" -body {
        bench::verdict $name behavioural {} stray_instance
    } -result failed

    test comparator-bench-truncated-$name "$name cut in half" -body {
        bench::verdict $name behavioural {} truncate
    } -result failed
}

# REAL CELL
# The schematic of the comparator itself, at tt. One mismatch sample's
# offset by bisection is held against a slow ramp of the sense input, both
# with ideal sources on the inputs, and the 1 mV delay that meas prints
# against one read off the waveform. Seed 4 gives an offset of several mV,
# large enough for a factor of 2 or a swapped sign to show.

set offset_seed 4

proc bench::ramp {text} {
    return "* ramp\n[read_text [file join $layout::root tests cases comparator_methods ramp.spice]]"
}

proc bench::stiff {text} {
    regsub {\nRreference reference vref 10k[^\n]*} $text "\nRreference reference vref 1" text
    regsub {\nRsense lead sense 600[^\n]*} $text "\nRsense lead sense 1" text
    return $text
}

# Offset of seed 4 by bisection and by the ramp that EDIT writes, as
# {size agreement}, or the reason the ramp gave none.
proc bench::offset_against_ramp {edit} {
    set result [bench::run comparator_offset [list cell $::offset_seed] {} bench::stiff]
    set bisection [format %.4f [dict get $result figures offset_mv]]
    set result [bench::run comparator_offset [list cell $::offset_seed] {} $edit]
    set folder [dict get $result folder]
    if {![regexp {ramp_offset_mv = (\S+)} [bench::read_text [file join $folder run.log]] -> ramp]} {
        return "the ramp printed no offset: [lindex [dict get $result errors] 0]"
    }
    if {$edit eq "bench::wide_ramp" && ![regexp {first=-12m step=0.2m cycles=120} [bench::read_text [file join $folder run.sp]]]} {
        return "the ramp was not widened"
    }
    list [expr {abs($bisection) > 2 ? "large enough" : "offset $bisection mV is too small to tell"}] \
        [bench::within $bisection $ramp 0.3]
}

test comparator-bench-offset-against-ramp {bisection and a slow ramp find one offset} -body {
    bench::offset_against_ramp bench::ramp
} -result {{large enough} ok}

# The same comparison over a ramp from -12 mV to +12 mV, which covers
# the offset of seed 4 on the cell with the 0.2 um pair.
proc bench::wide_ramp {text} {
    string map {"first=-8m step=0.2m cycles=80" "first=-12m step=0.2m cycles=120"} [bench::ramp $text]
}

test comparator-bench-offset-against-wide-ramp {bisection and a wider slow ramp find one offset} -body {
    bench::offset_against_ramp bench::wide_ramp
} -result {{large enough} ok}

# Linear interpolation of the first rising crossing of LEVEL after T0.
proc bench::crossing {times values level t0} {
    set previous_t ""
    foreach t $times v $values {
        if {$t >= $t0 && $previous_t ne "" && $previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "no rising crossing of $level after $t0"
}

proc bench::with_waveform {text} {
    string map {"tran 5p 171n\n" "tran 5p 171n\nwrdata waveform.txt v(clock) v(decision)\n"} $text
}

test comparator-bench-delay-against-waveform {the rise delay at 1 mV read off the waveform} -body {
    set result [bench::run comparator cell {} bench::with_waveform]
    set printed [dict get $result figures delay_rise_1mv_ps]
    set channel [open [file join [dict get $result folder] waveform.txt]]
    set times {}
    set clock {}
    set decision {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 4} {
            lassign $line t c - d
            lappend times $t
            lappend clock $c
            lappend decision $d
        }
    }
    close $channel
    set edge [bench::crossing $times $clock 0.6 11e-9]
    set held [bench::crossing $times $decision 0.6 $edge]
    bench::within [expr {($held - $edge) * 1e12}] $printed 1
} -result ok

test comparator-bench-missing-deck {a bench that was never netlisted} -body {
    bench::verdict comparator_missing behavioural
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
