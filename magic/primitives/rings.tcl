# A guard ring is a closed frame of tap diffusion around an opening, with
# contacts along all four sides and a Metal1 frame over them. The side
# contact rows stop short of the top and bottom rows by the contact space,
# so no two cuts of different rows come closer than Cnt.b at a corner.

namespace eval shiprim {
    variable ring_spec {
        {x position 1 {} {}}
        {y position 1 {} {}}
        {width size 1 {} {}}
        {height size 1 {} {}}
        {ring size 0 0.4 {}}
    }
}

proc shiprim::ptap_ring {args} {
    variable ring_spec
    set p [parse shiprim::ptap_ring [concat $ring_spec {{net net 0 VSS {}}}] $args]
    return [draw_ring shiprim::ptap_ring psd psc $p]
}

proc shiprim::nwell_ring {args} {
    variable ring_spec
    set p [parse shiprim::nwell_ring [concat $ring_spec {{net net 0 VIN {}}}] $args]
    return [draw_ring shiprim::nwell_ring nsd nsc $p]
}

proc shiprim::draw_ring {procname tap contact p} {
    variable metal_inset
    dict with p {}
    set encl [rule_nm Cnt_c]
    set gap [rule_nm Cnt_b]
    at_least $procname -ring $ring [expr {[rule_nm Cnt_a] + 2 * $encl}] "one contact across the ring"
    set least_side [expr {2 * [rule_nm Cnt_a] + $gap}]
    at_least $procname -width $width $least_side "room for the side contacts"
    at_least $procname -height $height $least_side "room for the side contacts"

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
