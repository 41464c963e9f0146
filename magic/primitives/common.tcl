namespace eval shiprim {
    namespace export via_stack mos common_centroid_pair cross_coupled_latch ptap_ring nwell_ring
    variable snapped {}
}

# UNITS
# Geometry is computed in whole nanometres and painted in micrometres,
# the unit that the kit's magicrc sets.

proc shiprim::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc shiprim::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc shiprim::rule_nm {name} {
    variable rule
    return [nm $rule($name)]
}

proc shiprim::grid_nm {} {
    return [rule_nm grid]
}

# Round up to the grid, so that a drawn size never falls below the asked size.
# Sizes are counted in picometres first, so that a value such as 2.024,
# held in binary as a shade under or over, does not move by a grid step.
proc shiprim::snap_size {value} {
    set g [grid_nm]
    set exact [expr {$value * 1000000.0}]
    set thousandths [expr {round($exact)}]
    if {abs($exact - $thousandths) > 1e-3} {
        set thousandths [expr {int(ceil($exact))}]
    }
    set step [expr {$g * 1000}]
    set up [expr {(($thousandths + $step - 1) / $step) * $step}]
    return [expr {$up / 1000}]
}

proc shiprim::snap_position {value} {
    set g [grid_nm]
    set thousandths [expr {round($value * 1000000.0)}]
    set step [expr {$g * 1000}]
    set near [expr {round(double($thousandths) / $step) * $step}]
    return [expr {$near / 1000}]
}

# PARAMETERS
# A spec is a list of {name kind required default extra}. Kinds:
#   size      positive length in um, snapped up to the grid
#   position  length in um, snapped to the nearest grid point
#   count     whole number, extra gives the least value
#   choice    one of the words in extra
#   net       a net name for labels
#   rect      four positions x0 y0 x1 y1 with x1 > x0 and y1 > y0
# An optional parameter whose default is empty stays empty when not given.
# Every parameter is checked before anything is painted.

proc shiprim::parse {procname spec arglist} {
    variable snapped
    set snapped {}
    if {[llength $arglist] % 2} {
        error "$procname: parameters come in -name value pairs, got '$arglist'"
    }
    set known {}
    foreach item $spec {
        lappend known -[lindex $item 0]
    }
    set given [dict create]
    foreach {key value} $arglist {
        if {$key ni $known} {
            error "$procname: unknown parameter $key (known: [join $known {, }])"
        }
        if {[dict exists $given $key]} {
            error "$procname: parameter $key is given twice"
        }
        dict set given $key $value
    }
    set result [dict create]
    foreach item $spec {
        lassign $item name kind required default extra
        set key -$name
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } elseif {$required} {
            error "$procname: missing parameter $key"
        } elseif {$default eq ""} {
            dict set result $name ""
            continue
        } else {
            set value $default
        }
        dict set result $name [check_value $procname $key $kind $value $extra]
    }
    dict set result snapped $snapped
    return $result
}

# Inf, NaN and lengths beyond a metre count as no number.
proc shiprim::is_length {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e6}
}

proc shiprim::report_snap {procname key value drawn how} {
    variable snapped
    if {abs($drawn - $value * 1000.0) > 1e-6} {
        set um [format %.3f [expr {$drawn / 1000.0}]]
        puts stdout [format "%s: %s %s um is off the %d nm grid, %s %s um" \
            $procname $key $value [grid_nm] $how $um]
        lappend snapped $key [list $value $um]
    }
    return $drawn
}

proc shiprim::check_value {procname key kind value extra} {
    switch -- $kind {
        size {
            if {![is_length $value]} {
                error "$procname: parameter $key '$value' is not a number"
            }
            if {$value <= 0} {
                error "$procname: parameter $key must be positive, got $value"
            }
            return [report_snap $procname $key $value [snap_size $value] "drawn as"]
        }
        position {
            if {![is_length $value]} {
                error "$procname: parameter $key '$value' is not a number"
            }
            return [report_snap $procname $key $value [snap_position $value] "drawn at"]
        }
        count {
            if {![string is integer -strict $value]} {
                error "$procname: parameter $key '$value' is not a whole number"
            }
            if {$value < $extra} {
                error "$procname: parameter $key must be at least $extra, got $value"
            }
            return [expr {int($value)}]
        }
        choice {
            if {$value ni $extra} {
                error "$procname: parameter $key '$value' is not one of [join $extra {, }]"
            }
            return $value
        }
        rect {
            if {[llength $value] != 4} {
                error "$procname: parameter $key '$value' is not four numbers x0 y0 x1 y1"
            }
            set drawn {}
            foreach v $value {
                lappend drawn [check_value $procname $key position $v {}]
            }
            lassign $drawn x0 y0 x1 y1
            if {$x1 <= $x0 || $y1 <= $y0} {
                error "$procname: parameter $key '$value' has no area"
            }
            return $drawn
        }
        net {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$procname: parameter $key '$value' is not a net name"
            }
            return $value
        }
        default {
            error "$procname: internal error, unknown kind $kind for $key"
        }
    }
}

# nets: a dict of parameter name to net name, all of which must differ.
proc shiprim::distinct_nets {procname nets} {
    set values [dict values $nets]
    if {[llength [lsort -unique $values]] != [llength $values]} {
        set keys [dict keys $nets]
        set names "[join [lrange $keys 0 end-1] {, }] and [lindex $keys end]"
        error "$procname: parameters $names must name [llength $values] different nets"
    }
}

proc shiprim::at_least {procname key value minimum {why ""}} {
    if {$value < $minimum} {
        set text [format "%s: parameter %s %.3f um is below the minimum %.3f um" \
            $procname $key [expr {$value / 1000.0}] [expr {$minimum / 1000.0}]]
        if {$why ne ""} {
            append text " ($why)"
        }
        error $text
    }
}

# PAINTING

proc shiprim::fill {type x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "shiprim: internal error, empty $type rectangle $x0 $y0 $x1 $y1"
    }
    magic::box values [um $x0] [um $y0] [um $x1] [um $y1]
    magic::paint $type
}

proc shiprim::label_rect {net layer rect} {
    lassign $rect x0 y0 x1 y1
    magic::box values [um $x0] [um $y0] [um $x1] [um $y1]
    magic::label $net c $layer
}

proc shiprim::offset_rect {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc shiprim::rect_um {rect} {
    set out {}
    foreach v $rect {
        lappend out [format %.3f [expr {$v / 1000.0}]]
    }
    return $out
}

# A terminal is a list of {layer rect} pieces in nanometres. The returned
# dictionary gives them in micrometres.
proc shiprim::result {bbox terminals snapped extra} {
    set out [dict create bbox [rect_um $bbox]]
    set terms [dict create]
    dict for {net pieces} $terminals {
        set list {}
        foreach piece $pieces {
            lassign $piece layer rect
            lappend list [list $layer [rect_um $rect]]
        }
        dict set terms $net $list
    }
    dict set out terminals $terms
    dict set out snapped $snapped
    return [dict merge $out $extra]
}

proc shiprim::metal_layers {} {
    return {metal1 metal2 metal3 metal4 metal5}
}

proc shiprim::via_type {lower} {
    return [dict get {metal1 via1 metal2 via2 metal3 via3 metal4 via4} $lower]
}
