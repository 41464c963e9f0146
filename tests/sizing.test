package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::cleanupTests

namespace eval sizing_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases sizing]
    variable runs [file join $root build tests sizing]
    variable inputs_path [file join $root sizing dldo.inputs]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    variable ngspice_folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}
source [file join $sizing_tests::root sizing dldo.tcl]
file mkdir $sizing_tests::cases

proc sizing_tests::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing_tests::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The sheet's own inputs with the line matching PATTERN replaced, written
# to tests/cases/sizing/NAME.inputs. An edit that matches nothing is an
# error, so that a case cannot pass as the unbroken inputs.
proc sizing_tests::broken {name pattern replacement} {
    variable cases
    variable inputs_path
    set text [read_text $inputs_path]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line of $inputs_path matches $pattern"
    }
    set path [file join $cases $name.inputs]
    write_text $path $text
    return $path
}

# The error message of a call that must fail.
proc sizing_tests::refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error"
    }
    return $message
}

proc sizing_tests::inputs {} {
    variable inputs
    if {![info exists inputs]} {
        set inputs [sizing::read_inputs $sizing_tests::inputs_path]
    }
    return $inputs
}

proc sizing_tests::sheet {} {
    variable sheet
    if {![info exists sheet]} {
        set sheet [sizing::sheet [inputs]]
    }
    return $sheet
}

proc sizing_tests::corner {name} {
    dict get [inputs] corners $name
}

# Within RELATIVE of EXPECTED, or why not.
proc sizing_tests::near {value expected relative} {
    if {![string is double -strict $value]} {
        return $value
    }
    set error [expr {abs($value - $expected) / abs($expected)}]
    if {$error <= $relative} {
        return ok
    }
    return "$value, not $expected within [expr {$relative * 100}]% ([format %.3g [expr {$error * 100}]]%)"
}

# NGSPICE
# One 40 um segment fully on (gate at 0 V) and one at the sheet's VGON,
# both with the drain at VREF. Returns {full_on ... at_vgon ...} in A, or
# an error naming the run's folder.

proc sizing_tests::segment_deck {corner vgon vref} {
    variable ngspice_folder
    dict with corner {}
    set models [file join $ngspice_folder models cornerMOSlv.lib]
    set device "sg13_lv_pmos w=40u l=0.13u ng=20"
    return "* one segment full on and at VGON, mos_$process at $temp C
.lib $models mos_$process
.temp $temp

Vin vin 0 $vin
Vfull_drain full_drain 0 $vref
Vfull_gate full_gate 0 0
Xfull full_drain full_gate vin vin $device
Von_drain on_drain 0 $vref
Von_gate on_gate 0 $vgon
Xon on_drain on_gate vin vin $device

.control
set num_threads=1
op
let full_on = abs(i(Vfull_drain))
let at_vgon = abs(i(Von_drain))
echo \"full_on = \$&full_on\"
echo \"at_vgon = \$&at_vgon\"
.endc
.end
"
}

proc sizing_tests::simulate {name} {
    variable runs
    variable ngspice_folder
    variable simulated
    if {[info exists simulated] && [dict exists $simulated $name]} {
        return [dict get $simulated $name]
    }
    set row [dict get [sheet] $name]
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $ngspice_folder .spiceinit] $folder
    write_text [file join $folder segment.sp] \
        [segment_deck [corner $name] [dict get $row vgon] [dict get [inputs] vref]]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b segment.sp > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    set currents [dict create]
    foreach line [split [read_text [file join $folder ngspice.log]] \n] {
        if {[regexp {^(full_on|at_vgon) = (\S+)$} $line -> figure value]
                && [string is double -strict $value] && $value > 0} {
            dict set currents $figure $value
        }
    }
    foreach figure {full_on at_vgon} {
        if {![dict exists $currents $figure]} {
            error "ngspice printed no $figure in $folder/ngspice.log"
        }
    }
    dict set simulated $name $currents
    return $currents
}

# "ok" for a ratio of sheet to ngspice between 1/2 and 2, printed either way.
proc sizing_tests::against_ngspice {name figure} {
    if {[catch {simulate $name} currents]} {
        return $currents
    }
    set sheet_value [dict get [sheet] $name $figure]
    set ngspice_value [dict get $currents $figure]
    set ratio [expr {$sheet_value / $ngspice_value}]
    puts [format "sizing %s %s: sheet %.4f mA, ngspice %.4f mA, ratio %.3f" $name $figure \
        [expr {$sheet_value * 1e3}] [expr {$ngspice_value * 1e3}] $ratio]
    if {$ratio >= 0.5 && $ratio <= 2} {
        return ok
    }
    return "ratio $ratio is outside 0.5 to 2"
}

# INPUTS

test sizing-inputs-read {the sheet's inputs file reads} -body {
    set inputs [sizing_tests::inputs]
    list [dict get $inputs N] [dict get $inputs iseg_target] [dict keys [dict get $inputs corners]] \
        [dict get $inputs corners ss_hot]
} -result {8 1.65e-3 {tt ss_hot ff_cold} {name ss_hot process ss vin 1.08 temp 125}}

test sizing-inputs-missing-name {an inputs file without fclk} -body {
    sizing_tests::refusal sizing::read_inputs [sizing_tests::broken missing_name {^fclk .*$} {}]
} -match glob -result {*missing_name.inputs: no value for fclk}

test sizing-inputs-garbled-number {C given as 1O-9} -body {
    sizing_tests::refusal sizing::read_inputs [sizing_tests::broken garbled_number {^C 1e-9$} {C 1O-9}]
} -match glob -result {*garbled_number.inputs line 4: C "1O-9" is not a number}

test sizing-inputs-unknown-name {fclk misspelt as fclock} -body {
    sizing_tests::refusal sizing::read_inputs [sizing_tests::broken unknown_name {^fclk } {fclock }]
} -match glob -result {*unknown_name.inputs line 3: unknown input "fclock"}

test sizing-inputs-negative {ibias of -10 uA} -body {
    sizing_tests::refusal sizing::read_inputs [sizing_tests::broken negative {^ibias .*$} {ibias -10e-6}]
} -match glob -result {*negative.inputs line 19: ibias -10e-6 must be positive}

test sizing-inputs-missing-sweep {a corner with no sweep file} -body {
    set path [sizing_tests::broken missing_sweep {^corner tt .*$} {corner tt_warm process tt vin 1.2 temp 60}]
    sizing_tests::refusal sizing::sheet [sizing::read_inputs $path]
} -match glob -result {corner tt_warm: no sweep file */sizing/sweeps/tt_warm.dat;*}

test sizing-inputs-wrong-sweep {a corner whose sweep is of another model section} -body {
    set path [sizing_tests::broken wrong_sweep {^corner tt .*$} {corner tt process ss vin 1.2 temp 27}]
    sizing_tests::refusal sizing::sheet [sizing::read_inputs $path]
} -match glob -result {corner tt: */sizing/sweeps/tt.dat is a sweep of mos_tt at 27 C, not of mos_ss at 27 C}

test sizing-inputs-command-line {a broken inputs file stops the command line with exit 1} -body {
    set path [file join $sizing_tests::cases negative.inputs]
    set code [catch {exec tclsh [file join $sizing_tests::root sizing dldo.tcl] $path} message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {1 CHILDSTATUS 1 {dldo.tcl: *negative.inputs line 19: ibias -10e-6 must be positive}}

test sizing-command-line-table {the command line prints a row per corner} -body {
    set text [exec tclsh [file join $sizing_tests::root sizing dldo.tcl]]
    lmap name {tt ss_hot ff_cold} {
        llength [regexp -all -inline -line "^\\| $name \\|" $text]
    }
} -result {2 2 2}

# FIT
# The alpha-power law misses the PSP model most near its lowest VSG, where
# the device is close to moderate inversion.

test sizing-fit-reproduces-sweep {rms relative error under 4% over 750 points at each corner} -body {
    lmap name {tt ss_hot ff_cold} {
        set fit [dict get [sizing_tests::sheet] $name fit]
        puts [format "sizing %s fit: Vt %.4f V, B %.4e A/V^alpha, alpha %.4f, P %.4f, lambda %.4f /V, rms %.2f%%" \
            $name {*}[dict values [dict filter $fit key vt b alpha p lambda]] [expr {100 * [dict get $fit rms]}]]
        expr {[dict get $fit points] == 750 && [dict get $fit rms] < 0.04 ? "ok" : "$name: $fit"}
    }
} -result {ok ok ok}

test sizing-fit-rms-recomputed {the fit's own rms against the sweep file, point by point} -body {
    set corner [sizing_tests::corner tt]
    set fit [sizing::fit $corner]
    set sum 0.0
    set count 0
    foreach row [sizing::read_sweep $corner] {
        lassign $row vsg vsd id
        if {$vsg >= 0.6 - 1e-9} {
            set sum [expr {$sum + ([sizing::finger_current $fit $vsg $vsd] / $id - 1) ** 2}]
            incr count
        }
    }
    list $count [sizing_tests::near [expr {sqrt($sum / $count)}] [dict get $fit rms] 1e-6]
} -result {750 ok}

# AGAINST NGSPICE
# The sheet's figures for a 40 um segment against the kit's model of the
# same segment, within a factor of 2.

foreach name {tt ss_hot ff_cold} {
    test sizing-ngspice-full-on-$name "full-on segment current at $name, VSD = VIN - 0.9 V" -body {
        sizing_tests::against_ngspice $name full_on
    } -result ok

    test sizing-ngspice-vgon-$name "segment current at the sheet's VGON at $name" -body {
        sizing_tests::against_ngspice $name at_vgon
    } -result ok
}

# BY HAND

set hand_fit {vt 0.44 b 5.7e-4 alpha 1.9 p 0.87 lambda 1.0
    vsg_low 0.6 vsg_high 1.32 vsd_low 0.02 vsd_high 0.6}

test sizing-hand-triode {20 fingers at VSG 1.0 V, VSD 0.3 V, below Vdsat} -body {
    # Vov = 1.0 - 0.44 = 0.56
    # Idsat = 5.7e-4 * 0.56^1.9
    # Vdsat = 0.87 * 0.56^0.95, about 0.50 V, above VSD
    set idsat [expr {5.7e-4 * pow(0.56, 1.9)}]
    set vdsat [expr {0.87 * pow(0.56, 0.95)}]
    set by_hand [expr {20 * $idsat * (2 - 0.3 / $vdsat) * 0.3 / $vdsat}]
    list [expr {$vdsat > 0.3}] [sizing_tests::near [sizing::segment_current $hand_fit 20 1.0 0.3] $by_hand 1e-9]
} -result {1 ok}

test sizing-hand-saturation {20 fingers at VSG 0.7 V, VSD 0.5 V, above Vdsat} -body {
    # Vov = 0.7 - 0.44 = 0.26
    # Vdsat = 0.87 * 0.26^0.95, about 0.24 V, below VSD
    set idsat [expr {5.7e-4 * pow(0.26, 1.9)}]
    set vdsat [expr {0.87 * pow(0.26, 0.95)}]
    set by_hand [expr {20 * $idsat * (1 + 1.0 * (0.5 - $vdsat))}]
    list [expr {$vdsat < 0.5}] [sizing_tests::near [sizing::segment_current $hand_fit 20 0.7 0.5] $by_hand 1e-9]
} -result {1 ok}

test sizing-hand-ripple {1.65 mA for 10 ns over 8 slots on 1 nF is 2.0625 mV} -body {
    sizing_tests::near [sizing::ripple_mv {iseg_target 1.65e-3 fclk 100e6 N 8 C 1e-9}] 2.0625 1e-12
} -result ok

test sizing-hand-vgon {vgon_for inverts segment_current} -body {
    set vgon [sizing::vgon_for $hand_fit 20 1.2 0.3 1.65e-3]
    sizing_tests::near [sizing::segment_current $hand_fit 20 [expr {1.2 - $vgon}] 0.3] 1.65e-3 1e-6
} -result ok

# LIMITS
# Each limit just past it and just inside it.

test sizing-limit-vdsat {current on either side of Vdsat agrees within 1e-6} -body {
    # Vdsat = 0.87 * (0.9 - 0.44)^0.95
    set vdsat [expr {0.87 * pow(0.46, 0.95)}]
    set below [sizing::segment_current $hand_fit 20 0.9 [expr {$vdsat * (1 - 1e-9)}]]
    set above [sizing::segment_current $hand_fit 20 0.9 [expr {$vdsat * (1 + 1e-9)}]]
    sizing_tests::near $below $above 1e-6
} -result ok

test sizing-limit-vsg-below-fit {VSG just below the fit's lowest 0.6 V} -body {
    sizing_tests::refusal sizing::segment_current $hand_fit 20 0.5999 0.3
} -result {VSG 0.5999 V is outside the fitted range 0.6 V to 1.32 V}

test sizing-limit-vsg-fit-least {VSG at the fit's lowest 0.6 V} -body {
    string is double -strict [sizing::segment_current $hand_fit 20 0.6 0.3]
} -result 1

test sizing-limit-vsd-above-fit {VSD just above the fit's highest 0.6 V} -body {
    sizing_tests::refusal sizing::segment_current $hand_fit 20 1.0 0.6001
} -result {VSD 0.6001 V is outside the fitted range 0.02 V to 0.6 V}

test sizing-limit-target-above-full-on {a target just above the full-on current} -body {
    set full_on [sizing::segment_current $hand_fit 20 1.2 0.3]
    sizing_tests::refusal sizing::vgon_for $hand_fit 20 1.2 0.3 [expr {$full_on * 1.0001}]
} -match glob -result {20 fingers carry at most * A at VSG = VIN = 1.2 V and VSD = 0.3 V, less than * A}

test sizing-limit-target-below-full-on {a target just below the full-on current needs VGON near 0 V} -body {
    set full_on [sizing::segment_current $hand_fit 20 1.2 0.3]
    set vgon [sizing::vgon_for $hand_fit 20 1.2 0.3 [expr {$full_on * 0.9999}]]
    expr {$vgon > 0 && $vgon < 1e-3}
} -result 1

test sizing-limit-zero {C of 0 F} -body {
    sizing_tests::refusal sizing::read_inputs [sizing_tests::broken zero {^C 1e-9$} {C 0}]
} -match glob -result {*zero.inputs line 4: C 0 must be positive}

test sizing-limit-whole-fingers {segment_fingers of 20.5} -body {
    sizing_tests::refusal sizing::read_inputs [sizing_tests::broken half_finger {^segment_fingers .*$} {segment_fingers 20.5}]
} -match glob -result {*half_finger.inputs line 11: segment_fingers 20.5 must be a whole number}

test sizing-limit-vin-at-vref {a corner with VIN at VREF leaves no VSD} -body {
    set path [sizing_tests::broken vin_at_vref {^corner tt .*$} {corner tt process tt vin 0.9 temp 27}]
    sizing_tests::refusal sizing::sheet [sizing::read_inputs $path]
} -result {corner tt: vin 0.9 V is not above vref 0.9 V}

cleanupTests
