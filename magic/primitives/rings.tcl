namespace eval shiprim {
    variable ring_spec {
        {x position 0 {} {}}
        {y position 0 {} {}}
        {width size 0 {} {}}
        {height size 0 {} {}}
        {around rect 0 {} {}}
        {ring size 0 0.4 {}}
    }
}

# A caller gives either the opening or, with -around, the bounding box of
# the group the ring guards. The opening then keeps this clearance from
# that box, which clears pSD.j to an NFET gate, Act.b to diffusion and M1.b
# to metal.
proc shiprim::ring_clearance {} {
    return [expr {max([rule_nm pSD_j], [rule_nm Act_b], [rule_nm M1_b])}]
}

proc shiprim::ring_opening {procname p} {
    set box [dict get $p around]
    set sides [list [dict get $p x] [dict get $p y] [dict get $p width] [dict get $p height]]
    if {$box ne ""} {
        if {[lsearch -not -exact $sides ""] >= 0} {
            error "$procname: give either -around or -x -y -width -height, not both"
        }
        set c [ring_clearance]
        lassign $box x0 y0 x1 y1
        dict set p x [expr {$x0 - $c}]
        dict set p y [expr {$y0 - $c}]
        dict set p width [expr {$x1 - $x0 + 2 * $c}]
        dict set p height [expr {$y1 - $y0 + 2 * $c}]
        return $p
    }
    foreach key {x y width height} value $sides {
        if {$value eq ""} {
            error "$procname: missing parameter -$key (or give -around)"
        }
    }
    return $p
}

proc shiprim::ptap_ring {args} {
    variable ring_spec
    set p [parse shiprim::ptap_ring [concat $ring_spec {{net net 0 VSS {}}}] $args]
    set p [ring_opening shiprim::ptap_ring $p]
    return [draw_ring shiprim::ptap_ring psd psc $p]
}

proc shiprim::nwell_ring {args} {
    variable ring_spec
    set p [parse shiprim::nwell_ring [concat $ring_spec {{net net 0 VIN {}}}] $args]
    set p [ring_opening shiprim::nwell_ring $p]
    return [draw_ring shiprim::nwell_ring nsd nsc $p]
}

proc shiprim::draw_ring {procname tap contact p} {
    variable metal_inset
    dict with p {}
    set encl [rule_nm Cnt_c]
    set gap [rule_nm Cnt_b]
    at_least $procname -ring $ring [expr {[rule_nm Cnt_a] + 2 * $encl}] "one contact across the ring"
    set least_side [expr {[rule_nm Cnt_a] + 2 * ($gap - $encl)}]
    at_least $procname -width $width $least_side "one contact in each side row"
    at_least $procname -height $height $least_side "one contact in each side row"

    set x0 [expr {$x - $ring}]
    set y0 [expr {$y - $ring}]
    set x1 [expr {$x + $width + $ring}]
    set y1 [expr {$y + $height + $ring}]
    set bbox [list $x0 $y0 $x1 $y1]

    if {$tap eq "nsd"} {
        set e [rule_nm NW_e]
        fill nwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
        set bbox [list [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]]
    }

    # tap frame
    fill $tap $x0 $y0 $x1 $y
    fill $tap $x0 [expr {$y + $height}] $x1 $y1
    fill $tap $x0 $y $x [expr {$y + $height}]
    fill $tap [expr {$x + $width}] $y $x1 [expr {$y + $height}]

    # contact rows
    fill $contact [expr {$x0 + $encl}] [expr {$y0 + $encl}] [expr {$x1 - $encl}] [expr {$y - $encl}]
    fill $contact [expr {$x0 + $encl}] [expr {$y + $height + $encl}] [expr {$x1 - $encl}] [expr {$y1 - $encl}]
    set side_low [expr {$y - $encl + $gap}]
    set side_high [expr {$y + $height + $encl - $gap}]
    fill $contact [expr {$x0 + $encl}] $side_low [expr {$x - $encl}] $side_high
    fill $contact [expr {$x + $width + $encl}] $side_low [expr {$x1 - $encl}] $side_high

    # metal frame
    set m $metal_inset
    set inner [list [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $width + $m}] [expr {$y + $height + $m}]]
    lassign $inner ix0 iy0 ix1 iy1
    fill metal1 [expr {$x0 + $m}] [expr {$y0 + $m}] [expr {$x1 - $m}] $iy0
    fill metal1 [expr {$x0 + $m}] $iy1 [expr {$x1 - $m}] [expr {$y1 - $m}]
    fill metal1 [expr {$x0 + $m}] $iy0 $ix0 $iy1
    fill metal1 $ix1 $iy0 [expr {$x1 - $m}] $iy1

    set bottom_side [list [expr {$x0 + $m}] [expr {$y0 + $m}] [expr {$x1 - $m}] $iy0]
    label_rect $net metal1 $bottom_side
    set terminals [dict create $net [list [list metal1 $bottom_side]]]
    set opening [rect_um [list $x $y [expr {$x + $width}] [expr {$y + $height}]]]
    return [result $bbox $terminals $snapped [dict create opening $opening ring [format %.3f [expr {$ring / 1000.0}]]]]
}
