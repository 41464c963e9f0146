namespace eval shiprim {
    variable row_rail_height 300
    variable row_rail_space 250
    variable row_top_clear 600
    variable row_bottom_clear 500
    variable row_strap_clear 400
}

# Least finger width that holds one contact in the strip.
proc shiprim::row_least_width {} {
    return [expr {[rule_nm Cnt_a] + 2 * [rule_nm Cnt_c]}]
}

# Geometry of a row with the diffusion's lower left corner at 0 0.
proc shiprim::row_geometry {w l count} {
    set sd [expr {2 * [rule_nm Cnt_f] + [rule_nm Cnt_a]}]
    set end [expr {[rule_nm Cnt_f] + [rule_nm Cnt_a] + [rule_nm Cnt_c]}]
    set pitch [expr {$l + $sd}]
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gates [expr {$end + $i * $pitch}]
    }
    set centres {}
    lappend centres [expr {$end - [rule_nm Cnt_f] - [rule_nm Cnt_a] / 2}]
    for {set j 1} {$j < $count} {incr j} {
        lappend centres [expr {$end + $j * $pitch - $sd / 2}]
    }
    set length [expr {2 * $end + $count * $l + ($count - 1) * $sd}]
    lappend centres [expr {$length - $end + [rule_nm Cnt_f] + [rule_nm Cnt_a] / 2}]
    return [dict create pitch $pitch gates $gates centres $centres length $length end $end]
}

# One row of gate fingers on one diffusion. Gates run vertically and every
# source and drain strip is contacted along its width. Strip nets go up to
# Metal2 rails above the row and gate nets go down to Metal2 rails below it.
# A net with rails on both sides is joined by a Metal3 strap beside the row.
# Dummy fingers at each end have their gate and both strips tied to the net
# of the strip they flank, so they are shorted devices that LVS drops.
# gate_nets holds one net for each active finger and strip_nets one more.
# top and bottom give the order of the rails, nearest first.
proc shiprim::draw_row {type x y w l dummies gate_nets strip_nets top bottom} {
    variable row_rail_height
    variable row_rail_space
    variable row_top_clear
    variable row_bottom_clear
    variable row_strap_clear

    set nf [llength $gate_nets]
    if {[llength $strip_nets] != $nf + 1} {
        error "shiprim: internal error, $nf gates need [expr {$nf + 1}] strips"
    }
    set count [expr {$nf + 2 * $dummies}]
    set g [row_geometry $w $l $count]
    set pitch [dict get $g pitch]
    set length [dict get $g length]
    set gate_x [dict get $g gates]
    set centres [dict get $g centres]

    set diff [dict get {nmos ndiff pmos pdiff} $type]
    set fet [dict get {nmos nfet pmos pfet} $type]
    set contact [dict get {nmos ndc pmos pdc} $type]

    # every strip's net, dummies taking the net they flank
    set nets {}
    for {set j 0} {$j <= $count} {incr j} {
        set k [expr {min(max($j - $dummies, 0), $nf)}]
        lappend nets [lindex $strip_nets $k]
    }

    set half_cut [expr {[rule_nm Cnt_a] / 2}]
    set half_strip [expr {([rule_nm V1_a] + 2 * [nm $shiprim::via_border]) / 2 + [rule_nm V1_c]}]
    set half_via [expr {[rule_nm V1_a] / 2 + [nm $shiprim::via_border]}]
    set half_pad [expr {[rule_nm Cnt_a] / 2 + [rule_nm Cnt_d]}]
    set endcap [rule_nm Gat_c]
    set cnt_c [rule_nm Cnt_c]
    set m1_c1 [rule_nm M1_c1]
    set v1_c1 [rule_nm V1_c1]

    # rail positions relative to the diffusion
    set rail_y [dict create]
    set i 0
    foreach net $top {
        dict set rail_y top,$net [expr {$w + $row_top_clear + $i * ($row_rail_height + $row_rail_space)}]
        incr i
    }
    set i 0
    foreach net $bottom {
        dict set rail_y bottom,$net [expr {-$row_bottom_clear - $row_rail_height - $i * ($row_rail_height + $row_rail_space)}]
        incr i
    }
    set straps {}
    foreach net $top {
        if {$net in $bottom} {
            lappend straps $net
        }
    }
    set rail_end [expr {$length + ([llength $straps] > 0 ? $row_strap_clear + [llength $straps] * ($row_rail_height + $row_rail_space) - $row_rail_space : 0)}]

    # bounding box relative to the diffusion
    set y_low [expr {[llength $bottom] ? -$row_bottom_clear - [llength $bottom] * ($row_rail_height + $row_rail_space) + $row_rail_space : -$endcap}]
    set y_high [expr {[llength $top] ? $w + $row_top_clear + [llength $top] * ($row_rail_height + $row_rail_space) - $row_rail_space : $w + $endcap}]
    set x_low 0
    set x_high $rail_end
    if {$type eq "pmos"} {
        set nw [rule_nm NW_c]
        set x_low [expr {-$nw}]
        set x_high [expr {max($rail_end, $length + $nw)}]
        set y_low [expr {min($y_low, -$nw)}]
        set y_high [expr {max($y_high, $w + $nw)}]
    }
    set dx [expr {$x - $x_low}]
    set dy [expr {$y - $y_low}]

    # well and diffusion
    if {$type eq "pmos"} {
        fill nwell [expr {$dx - $nw}] [expr {$dy - $nw}] [expr {$dx + $length + $nw}] [expr {$dy + $w + $nw}]
    }
    fill $diff $dx $dy [expr {$dx + $length}] [expr {$dy + $w}]

    # gates
    set finger 0
    foreach gx $gate_x {
        set x0 [expr {$dx + $gx}]
        set x1 [expr {$x0 + $l}]
        set xc [expr {$x0 + $l / 2 / [grid_nm] * [grid_nm]}]
        fill $fet $x0 $dy $x1 [expr {$dy + $w}]
        fill poly $x0 [expr {$dy - $endcap}] $x1 $dy
        fill poly $x0 [expr {$dy + $w}] $x1 [expr {$dy + $w + $endcap}]
        set active [expr {$finger >= $dummies && $finger < $dummies + $nf}]
        if {$active} {
            # contact pad below and a Metal1 drop to the gate's rail
            set net [lindex $gate_nets [expr {$finger - $dummies}]]
            set pad_top [expr {$dy - $endcap}]
            set pad_bottom [expr {$pad_top - 2 * $half_pad}]
            fill poly [expr {$xc - $half_pad}] $pad_bottom [expr {$xc + $half_pad}] $pad_top
            fill pc [expr {$xc - $half_cut}] [expr {$pad_bottom + [rule_nm Cnt_d]}] [expr {$xc + $half_cut}] [expr {$pad_top - [rule_nm Cnt_d]}]
            set ry [expr {$dy + [dict get $rail_y bottom,$net]}]
            fill metal1 [expr {$xc - $half_strip}] $ry [expr {$xc + $half_strip}] [expr {$pad_top - [rule_nm Cnt_d] + $m1_c1}]
            fill via1 [expr {$xc - $half_via}] [expr {$ry + $v1_c1}] [expr {$xc + $half_via}] [expr {$ry + $row_rail_height - $v1_c1}]
        } else {
            # contact pad above, bridged to the flanking strips
            set pad_bottom [expr {$dy + $w + $endcap}]
            set pad_top [expr {$pad_bottom + 2 * $half_pad}]
            fill poly [expr {$xc - $half_pad}] $pad_bottom [expr {$xc + $half_pad}] $pad_top
            fill pc [expr {$xc - $half_cut}] [expr {$pad_bottom + [rule_nm Cnt_d]}] [expr {$xc + $half_cut}] [expr {$pad_top - [rule_nm Cnt_d]}]
            set left [expr {$dx + [lindex $centres $finger] - $half_strip}]
            set right [expr {$dx + [lindex $centres [expr {$finger + 1}]] + $half_strip}]
            fill metal1 $left [expr {$pad_bottom + [rule_nm Cnt_d] - $m1_c1}] $right [expr {$pad_top - [rule_nm Cnt_d] + $m1_c1}]
        }
        incr finger
    }

    # strips
    set dummy_top [expr {$dy + $w + $endcap + 2 * $half_pad - [rule_nm Cnt_d] + $m1_c1}]
    for {set j 0} {$j <= $count} {incr j} {
        set xc [expr {$dx + [lindex $centres $j]}]
        set net [lindex $nets $j]
        fill $contact [expr {$xc - $half_cut}] [expr {$dy + $cnt_c}] [expr {$xc + $half_cut}] [expr {$dy + $w - $cnt_c}]
        set dummy_strip [expr {$j < $dummies || $j > $dummies + $nf}]
        if {$dummy_strip} {
            set top_end $dummy_top
        } else {
            set ry [expr {$dy + [dict get $rail_y top,$net]}]
            set top_end [expr {$ry + $row_rail_height}]
            fill via1 [expr {$xc - $half_via}] [expr {$ry + $v1_c1}] [expr {$xc + $half_via}] [expr {$top_end - $v1_c1}]
        }
        fill metal1 [expr {$xc - $half_strip}] [expr {$dy + $cnt_c - $m1_c1}] [expr {$xc + $half_strip}] $top_end
    }

    # rails, straps and labels
    set terminals [dict create]
    dict for {key ry} $rail_y {
        lassign [split $key ,] side net
        set x_end [expr {$dx + $length}]
        if {$net in $straps} {
            set k [lsearch $straps $net]
            set sx [expr {$dx + $length + $row_strap_clear + $k * ($row_rail_height + $row_rail_space)}]
            set x_end [expr {$sx + $row_rail_height}]
        }
        set rect [list $dx [expr {$dy + $ry}] $x_end [expr {$dy + $ry + $row_rail_height}]]
        fill metal2 {*}$rect
        dict lappend terminals $net [list metal2 $rect]
    }
    foreach net $straps {
        set k [lsearch $straps $net]
        set sx [expr {$dx + $length + $row_strap_clear + $k * ($row_rail_height + $row_rail_space)}]
        set y_top [expr {$dy + [dict get $rail_y top,$net]}]
        set y_bottom [expr {$dy + [dict get $rail_y bottom,$net]}]
        set rect [list $sx $y_bottom [expr {$sx + $row_rail_height}] [expr {$y_top + $row_rail_height}]]
        fill metal3 {*}$rect
        foreach yr [list $y_top $y_bottom] {
            fill via2 [expr {$sx + [rule_nm Vn_c1]}] [expr {$yr + [rule_nm Vn_c1]}] \
                [expr {$sx + $row_rail_height - [rule_nm Vn_c1]}] [expr {$yr + $row_rail_height - [rule_nm Vn_c1]}]
        }
        dict lappend terminals $net [list metal3 $rect]
    }
    dict for {net pieces} $terminals {
        label_rect $net metal2 [lindex $pieces 0 1]
    }

    set bbox [list $x $y [expr {$x + $x_high - $x_low}] [expr {$y + $y_high - $y_low}]]
    set fingers {}
    set i 0
    foreach gx $gate_x {
        set role [expr {$i < $dummies || $i >= $dummies + $nf ? "dummy" : [lindex $gate_nets [expr {$i - $dummies}]]}]
        lappend fingers [list [format %.3f [expr {($dx + $gx + $l / 2) / 1000.0}]] $role]
        incr i
    }
    set diffusion [rect_um [list $dx $dy [expr {$dx + $length}] [expr {$dy + $w}]]]
    return [dict create bbox $bbox terminals $terminals pitch [format %.3f [expr {$pitch / 1000.0}]] \
        fingers $fingers diffusion $diffusion]
}
