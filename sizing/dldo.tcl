namespace eval sizing {
    variable folder [file dirname [file normalize [info script]]]
    variable sweeps [file join $folder sweeps]
    # The sweeps are of one finger of this size; a segment or a replica is
    # a whole number of them.
    variable finger_width 2e-6
    variable finger_length 0.13e-6
    # The fit holds from this VSG up. Below it the alpha-power law has no
    # subthreshold branch, and the sheet never drives a gate that weakly.
    variable fit_floor 0.6
    variable scalars {
        N fclk C vref dropout segment_w segment_l segment_fingers
        iseg_target replica_fingers replica_current ibias
    }
    variable whole {N segment_fingers replica_fingers}
    variable corner_fields {process vin temp}
    variable fits [dict create]
}

# DEVICE MODEL
# Alpha-power law (Sakurai-Newton) for one 2 um finger:
#   Vov   = VSG - Vt
#   Idsat = B * Vov^alpha
#   Vdsat = P * Vov^(alpha/2)
#   VSD <  Vdsat: Id = Idsat * (2 - VSD/Vdsat) * VSD/Vdsat
#   VSD >= Vdsat: Id = Idsat * (1 + lambda * (VSD - Vdsat))
# A fit is a dict of vt, b, alpha, p, lambda and the range it holds over,
# vsg_low, vsg_high, vsd_low, vsd_high. Below Vt the law gives no current.

proc sizing::finger_current {fit vsg vsd} {
    dict with fit {}
    set slack 1e-9
    if {$vsg < $vsg_low - $slack || $vsg > $vsg_high + $slack} {
        error "VSG [format %.4g $vsg] V is outside the fitted range $vsg_low V to $vsg_high V"
    }
    if {$vsd < $vsd_low - $slack || $vsd > $vsd_high + $slack} {
        error "VSD [format %.4g $vsd] V is outside the fitted range $vsd_low V to $vsd_high V"
    }
    set vov [expr {$vsg - $vt}]
    if {$vov <= 0} {
        return 0.0
    }
    set idsat [expr {$b * $vov ** $alpha}]
    set vdsat [expr {$p * $vov ** ($alpha / 2.0)}]
    if {$vsd < $vdsat} {
        return [expr {$idsat * (2 - $vsd / $vdsat) * $vsd / $vdsat}]
    }
    expr {$idsat * (1 + $lambda * ($vsd - $vdsat))}
}

proc sizing::segment_current {fit fingers vsg vsd} {
    expr {$fingers * [finger_current $fit $vsg $vsd]}
}

# The gate voltage at which FINGERS fingers carry CURRENT at VSD, by
# bisection between the fit's lowest VSG and VIN.
proc sizing::vgon_for {fit fingers vin vsd current} {
    set low [dict get $fit vsg_low]
    set high $vin
    set weakest [segment_current $fit $fingers $low $vsd]
    set strongest [segment_current $fit $fingers $high $vsd]
    if {$current > $strongest} {
        error "$fingers fingers carry at most [format %.4g $strongest] A at VSG = VIN = $vin V\
            and VSD = [format %.4g $vsd] V, less than [format %.4g $current] A"
    }
    if {$current < $weakest} {
        error "$fingers fingers carry [format %.4g $current] A only below VSG = $low V,\
            the lowest of the fit"
    }
    while {$high - $low > 1e-9} {
        set middle [expr {($low + $high) / 2}]
        if {[segment_current $fit $fingers $middle $vsd] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$vin - ($low + $high) / 2}
}

# RIPPLE
# One segment's current for one clock period, spread over N slots, on C.
proc sizing::ripple_mv {inputs} {
    dict with inputs {}
    expr {1e3 * $iseg_target / ($fclk * $N * $C)}
}

# INPUTS

proc sizing::number {path number name value} {
    if {![string is double -strict $value]} {
        error "$path line $number: $name \"$value\" is not a number"
    }
    return $value
}

proc sizing::read_inputs {path} {
    variable scalars
    variable whole
    variable corner_fields
    if {![file readable $path]} {
        error "no inputs file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set inputs [dict create corners [dict create]]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {$name eq "corner"} {
            if {[llength $fields] != 8} {
                error "$path line $number: a corner line is \"corner NAME process P vin V temp T\""
            }
            set corner [lindex $fields 1]
            if {[dict exists $inputs corners $corner]} {
                error "$path line $number: corner $corner is given twice"
            }
            set values [lrange $fields 2 end]
            if {[lsort [dict keys $values]] ne [lsort $corner_fields]} {
                error "$path line $number: corner $corner needs process, vin and temp, got \"[join $values]\""
            }
            set vin [number $path $number "corner $corner vin" [dict get $values vin]]
            set temp [number $path $number "corner $corner temp" [dict get $values temp]]
            if {$vin <= 0} {
                error "$path line $number: corner $corner vin $vin must be positive"
            }
            dict set inputs corners $corner [dict create name $corner \
                process [dict get $values process] vin $vin temp $temp]
            continue
        }
        if {$name ni $scalars} {
            error "$path line $number: unknown input \"$name\""
        }
        if {[llength $fields] != 2} {
            error "$path line $number: $name takes one value, got \"[join [lrange $fields 1 end]]\""
        }
        if {[dict exists $inputs $name]} {
            error "$path line $number: $name is given twice"
        }
        set value [number $path $number $name [lindex $fields 1]]
        if {$value <= 0} {
            error "$path line $number: $name $value must be positive"
        }
        if {$name in $whole && $value != round($value)} {
            error "$path line $number: $name $value must be a whole number"
        }
        dict set inputs $name $value
    }

    foreach name $scalars {
        if {![dict exists $inputs $name]} {
            error "$path: no value for $name"
        }
    }
    if {[dict size [dict get $inputs corners]] == 0} {
        error "$path: no corner"
    }
    check_geometry $path $inputs
    return $inputs
}

# The segment must be whole fingers of the swept size.
proc sizing::check_geometry {path inputs} {
    variable finger_width
    variable finger_length
    dict with inputs {}
    set width [expr {$segment_w / $segment_fingers}]
    if {abs($width - $finger_width) > 1e-12} {
        error "$path: segment_w $segment_w over segment_fingers $segment_fingers gives fingers of\
            [format %.4g [expr {$width * 1e6}]] um, not the swept [expr {$finger_width * 1e6}] um"
    }
    if {abs($segment_l - $finger_length) > 1e-12} {
        error "$path: segment_l $segment_l is not the swept length [expr {$finger_length * 1e6}] um"
    }
}

# SWEEPS

# The rows {vsg vsd id} of a corner's sweep, after its header names the
# corner's process and temperature.
proc sizing::read_sweep {corner} {
    variable sweeps
    set name [dict get $corner name]
    set path [file join $sweeps $name.dat]
    if {![file readable $path]} {
        error "no sweep file $path; tclsh sizing/sweep.tcl writes them"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {![regexp {mos_(\w+) at (-?[0-9.]+) C} $header -> process temp]} {
        error "$path: the first line names no model section and temperature"
    }
    if {$process ne [dict get $corner process] || $temp != [dict get $corner temp]} {
        error "$path is a sweep of mos_$process at $temp C, not of\
            mos_[dict get $corner process] at [dict get $corner temp] C"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]
                || ![string is double -strict [lindex $fields 2]]} {
            error "$path line $number: expected vsg vsd id, got \"$line\""
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no points"
    }
    return $rows
}

# FIT
# Least squares on the relative error. B enters linearly, so for each Vt,
# alpha, P and lambda it takes its best value in closed form and Nelder-Mead
# searches the other four from a fixed start.

# Points grouped by VSG: a list of {vsg {vsd ...} {1/id ...}}.
proc sizing::fit_points {rows} {
    variable fit_floor
    set groups [dict create]
    foreach row $rows {
        lassign $row vsg vsd id
        if {$vsg < $fit_floor - 1e-9} {
            continue
        }
        if {$id <= 0} {
            error "sweep point VSG $vsg V, VSD $vsd V has no current"
        }
        dict lappend groups $vsg $vsd [expr {1.0 / $id}]
    }
    set points {}
    dict for {vsg pairs} $groups {
        set vsds {}
        set inverses {}
        foreach {vsd inverse} $pairs {
            lappend vsds $vsd
            lappend inverses $inverse
        }
        lappend points [list $vsg $vsds $inverses]
    }
    return $points
}

# Sums of f and f^2, where f is the model current over the swept one with B = 1.
proc sizing::fit_sums {points vt alpha p lambda} {
    set sum 0.0
    set squares 0.0
    foreach group $points {
        lassign $group vsg vsds inverses
        set vov [expr {$vsg - $vt}]
        set idsat [expr {$vov ** $alpha}]
        set vdsat [expr {$p * sqrt($idsat)}]
        foreach vsd $vsds inverse $inverses {
            if {$vsd < $vdsat} {
                set x [expr {$vsd / $vdsat}]
                set f [expr {$idsat * (2 - $x) * $x * $inverse}]
            } else {
                set f [expr {$idsat * (1 + $lambda * ($vsd - $vdsat)) * $inverse}]
            }
            set sum [expr {$sum + $f}]
            set squares [expr {$squares + $f * $f}]
        }
    }
    list $sum $squares
}

# The sum of squared relative errors at the best B.
proc sizing::fit_cost {points count vertex} {
    variable fit_floor
    lassign $vertex vt alpha p lambda
    if {$vt >= $fit_floor || $alpha <= 0 || $p <= 0 || $lambda < 0} {
        return 1e30
    }
    lassign [fit_sums $points $vt $alpha $p $lambda] sum squares
    expr {$count - $sum * $sum / $squares}
}

proc sizing::nelder_mead {cost start steps tolerance limit} {
    set size [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend simplex $vertex
    }
    set values [lmap vertex $simplex {{*}$cost $vertex}]
    set evaluations [llength $values]
    while {$evaluations < $limit} {
        # Order
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        set best [lindex $values 0]
        set worst [lindex $values end]
        if {$worst - $best <= $tolerance * (abs($best) + 1e-12)} {
            break
        }
        set centroid [lrepeat $size 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid v $vertex {expr {$c + $v / $size}}]
        }
        set far [lindex $simplex end]
        set reflected [lmap c $centroid f $far {expr {2 * $c - $f}}]
        set reflected_value [{*}$cost $reflected]
        incr evaluations
        if {$reflected_value < $best} {
            set expanded [lmap c $centroid f $far {expr {3 * $c - 2 * $f}}]
            set expanded_value [{*}$cost $expanded]
            incr evaluations
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
            continue
        }
        if {$reflected_value < $worst} {
            set contracted [lmap c $centroid r $reflected {expr {($c + $r) / 2}}]
        } else {
            set contracted [lmap c $centroid f $far {expr {($c + $f) / 2}}]
        }
        set contracted_value [{*}$cost $contracted]
        incr evaluations
        if {$contracted_value < min($reflected_value, $worst)} {
            lset simplex end $contracted
            lset values end $contracted_value
            continue
        }
        # Shrink
        set first [lindex $simplex 0]
        for {set i 1} {$i <= $size} {incr i} {
            set vertex [lmap a $first v [lindex $simplex $i] {expr {($a + $v) / 2}}]
            lset simplex $i $vertex
            lset values $i [{*}$cost $vertex]
            incr evaluations
        }
    }
    set order [lsort -real -indices $values]
    list [lindex $simplex [lindex $order 0]] [lindex $values [lindex $order 0]] $evaluations
}

proc sizing::fit {corner} {
    variable fits
    variable fit_floor
    set rows [read_sweep $corner]
    set key [list [dict get $corner name] $rows]
    if {[dict exists $fits $key]} {
        return [dict get $fits $key]
    }
    set points [fit_points $rows]
    set count [llength [concat {*}[lmap group $points {lindex $group 1}]]]
    set cost [list sizing::fit_cost $points $count]

    # A second search from the first one's end, since the simplex can
    # collapse early in a narrow valley.
    set vertex {0.4 1.3 0.4 0.3}
    foreach steps {{0.05 0.2 0.1 0.1} {0.02 0.05 0.03 0.03}} {
        lassign [nelder_mead $cost $vertex $steps 1e-10 3000] vertex value
    }
    lassign $vertex vt alpha p lambda
    lassign [fit_sums $points $vt $alpha $p $lambda] sum squares
    set b [expr {$sum / $squares}]
    set rms [expr {sqrt($value / $count)}]
    if {$vt > $fit_floor - 0.1} {
        error "fitted Vt $vt V leaves less than 0.1 V of drive at the\
            fit's lowest VSG $fit_floor V"
    }

    set vsgs [lmap row $rows {lindex $row 0}]
    set vsds [lmap row $rows {lindex $row 1}]
    set result [dict create vt $vt b $b alpha $alpha p $p lambda $lambda \
        vsg_low $fit_floor vsg_high [tcl::mathfunc::max {*}$vsgs] \
        vsd_low [tcl::mathfunc::min {*}$vsds] vsd_high [tcl::mathfunc::max {*}$vsds] \
        rms $rms points $count]
    dict set fits $key $result
    return $result
}

# SHEET

proc sizing::corner_sheet {inputs corner} {
    dict with inputs {}
    set fit [fit $corner]
    set vin [dict get $corner vin]
    set vsd [expr {$vin - $vref}]
    if {$vsd <= 0} {
        error "vin $vin V is not above vref $vref V"
    }
    set vgon [vgon_for $fit $segment_fingers $vin $vsd $iseg_target]
    set vsg [expr {$vin - $vgon}]
    set segment [segment_current $fit $segment_fingers $vsg $vsd]
    set replica [segment_current $fit $replica_fingers $vsg $vsd]
    dict create \
        fit $fit \
        vin $vin \
        full_on_dropout [segment_current $fit $segment_fingers $vin $dropout] \
        full_on [segment_current $fit $segment_fingers $vin $vsd] \
        vsg $vsg \
        vgon $vgon \
        at_vgon $segment \
        replica $replica \
        replica_to_segment [expr {$replica / $iseg_target}] \
        mirror_ratio [expr {$replica / $ibias}] \
        replica_off_input [expr {$replica / $replica_current - 1}] \
        all_segments [expr {$N * $segment}] \
        ripple_mv [ripple_mv $inputs]
}

proc sizing::sheet {inputs} {
    set sheet [dict create]
    dict for {name corner} [dict get $inputs corners] {
        if {[catch {corner_sheet $inputs $corner} row]} {
            error "corner $name: $row"
        }
        dict set sheet $name $row
    }
    return $sheet
}

# VALUE with DIGITS decimals, without the sign of a value that rounds to 0.
proc sizing::fixed {digits value} {
    set text [format %.${digits}f $value]
    if {$text == 0} {
        set text [format %.${digits}f 0]
    }
    return $text
}

proc sizing::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[string repeat ---| [llength $header]]"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc sizing::report {inputs sheet} {
    set fits {}
    set sizes {}
    dict for {name row} $sheet {
        dict with row {}
        dict with fit {}
        lappend fits [list $name [format %.4f $vt] [format %.4e $b] [format %.4f $alpha] \
            [format %.4f $p] [format %.4f $lambda] $points [format %.2f [expr {100 * $rms}]]]
        lappend sizes [list $name [format %.2f $vin] \
            [format %.3f [expr {1e3 * $full_on_dropout}]] \
            [format %.3f [expr {1e3 * $full_on}]] \
            [format %.4f $vsg] [format %.4f $vgon] \
            [format %.2f [expr {1e6 * $replica}]] \
            [format %.4f $replica_to_segment] [format %.3f $mirror_ratio] \
            [fixed 2 [expr {100 * $replica_off_input}]] \
            [format %.3f [expr {1e3 * $all_segments}]] \
            [format %.4f $ripple_mv]]
    }
    dict with inputs {}
    set text "Finger model fit, one [expr {$sizing::finger_width * 1e6}] um finger\n\n"
    append text [table {corner "Vt (V)" "B (A/V^alpha)" alpha "P (V^(1-alpha/2))" "lambda (1/V)"
        points "rms error (%)"} $fits]
    append text "\n\nSegment of $segment_fingers fingers and replica of $replica_fingers at VSD = VIN - VREF\
        (VREF $vref V) unless noted; target [expr {1e3 * $iseg_target}] mA per segment\n\n"
    append text [table [list corner "VIN (V)" "full on at VSD $dropout V (mA)" "full on (mA)" \
        "VSG on (V)" "VGON (V)" "replica (uA)" "replica / target" \
        "replica / IBIAS" "replica off replica_current (%)" "$N segments (mA)" "ripple (mV)"] $sizes]
    return $text
}

# COMMAND LINE

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $sizing::folder dldo.inputs]}]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh sizing/dldo.tcl ?inputs-file?"
        exit 1
    }
    if {[catch {
        set inputs [sizing::read_inputs $path]
        puts [sizing::report $inputs [sizing::sheet $inputs]]
    } message]} {
        puts stderr "dldo.tcl: $message"
        exit 1
    }
}
