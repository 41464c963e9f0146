# Magic's own command line would reach tcltest as unknown options.
set argv {}
package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::cleanupTests

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests]
    variable grid 0.005
    # Cells stay in memory for the whole run, so their count goes on
    # across the test files.
    variable cells
    if {![info exists cells]} {
        set cells 0
    }
}
lappend auto_path [file join $layout::root magic]
package require shiprim
file mkdir $layout::work
cd $layout::work

# CELLS

proc fresh_cell {} {
    set name cell[incr layout::cells]
    file delete -force $name.mag
    magic::load $name -silent
    magic::box values 0 0 0 0
    return $name
}

proc cell_is_empty {} {
    expr {![paint_in {-200 -200 200 200}]}
}

# The error message of a call that must fail, or what went wrong instead.
proc refusal {args} {
    fresh_cell
    if {![catch {uplevel 1 $args} message]} {
        return "no error"
    }
    if {![cell_is_empty]} {
        return "painted before failing: $message"
    }
    return $message
}

proc draws {args} {
    fresh_cell
    uplevel 1 $args
    expr {[cell_is_empty] ? "nothing drawn" : "drawn"}
}

# PAINT QUERIES
# Layers are Magic type names; a contact type counts only when named.

proc paint_in {rect {layers {}}} {
    magic::box values {*}$rect
    magic::select clear
    if {$layers eq ""} {
        magic::select area
    } else {
        magic::select area [join $layers ,]
    }
    set found [magic::what -list]
    magic::select clear
    expr {[llength [lindex $found 0]] + [llength [lindex $found 1]] > 0}
}

# The grid square with its lower left corner at x y.
proc square {x y} {
    list $x $y [expr {$x + $layout::grid}] [expr {$y + $layout::grid}]
}

proc covered {x y layers} {
    paint_in [square $x $y] $layers
}

# Runs of the layers along a line across x (at height fixed) or up y (at
# abscissa fixed), as {start end} pairs in um.
proc runs {layers axis fixed from to} {
    set steps [expr {round(($to - $from) / $layout::grid)}]
    set found {}
    set start ""
    for {set i 0} {$i <= $steps} {incr i} {
        set at [expr {$from + $i * $layout::grid}]
        set point [expr {$axis eq "x" ? [list $at $fixed] : [list $fixed $at]}]
        set inside [expr {$i < $steps && [covered {*}$point $layers]}]
        if {$inside && $start eq ""} {
            set start $at
        } elseif {!$inside && $start ne ""} {
            lappend found [list [format %.3f $start] [format %.3f $at]]
            set start ""
        }
    }
    return $found
}

# CONNECTIVITY
# The net is traced from the given layers only: at a point with several
# types, Magic would otherwise take a different one on each call, the well
# among them.

proc net_at {x y layers} {
    magic::box values {*}[square $x $y]
    magic::select clear
    magic::select net [join $layers ,]
    set found [magic::what -list]
    magic::select clear
    return $found
}

proc net_labels {x y layers} {
    lsort -unique [lmap label [lindex [net_at $x $y $layers] 1] {lindex $label 0}]
}

proc net_layers {x y layers} {
    lindex [net_at $x $y $layers] 0
}

# ROWS

proc fet_of {result} {
    lassign [dict get $result diffusion] x0 y0
    expr {[covered $x0 $y0 pdiff] ? "pfet" : "nfet"}
}

# Gates crossing the middle of the diffusion, as {start end} pairs.
proc drawn_gates {result} {
    lassign [dict get $result bbox] x0 - x1
    lassign [dict get $result diffusion] - y0 - y1
    runs [fet_of $result] x [expr {($y0 + $y1) / 2}] $x0 $x1
}

proc gate_centres {result} {
    lmap gate [drawn_gates $result] {
        format %.3f [expr {([lindex $gate 0] + [lindex $gate 1]) / 2}]
    }
}

proc row_summary {result} {
    set gates [drawn_gates $result]
    set lengths {}
    set spacings {}
    set previous ""
    foreach gate $gates {
        lassign $gate start end
        lappend lengths [format %.3f [expr {$end - $start}]]
        if {$previous ne ""} {
            lappend spacings [format %.3f [expr {$start - $previous}]]
        }
        set previous $start
    }
    list gates [llength $gates] lengths [lsort -unique $lengths] \
        spacings [lsort -unique $spacings] pitch [dict get $result pitch]
}

# Centre of the contact pad that an active gate has below the diffusion.
proc gate_pad_y {result} {
    lassign [dict get $result diffusion] - y0
    expr {$y0 - $shiprim::rule(Gat_c) - $shiprim::rule(Cnt_d) - $shiprim::rule(Cnt_a) / 2}
}

# The net of each drawn gate, read from the poly below it at the height of
# the contact pads, a pad of its own or a bar shared with its neighbour;
# "none" where no poly is.
proc gate_nets {result} {
    set y [gate_pad_y $result]
    lmap x [gate_centres $result] {
        set labels [net_labels $x $y {poly pc}]
        expr {$labels eq "" ? "none" : [join $labels +]}
    }
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}
