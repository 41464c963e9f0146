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

# Half the width of a Metal1 strip or drop, which holds a Via1 with its
# V1.c enclosure.
proc shiprim::strip_half_width {} {
    expr {([rule_nm V1_a] + 2 * [nm $shiprim::via_border]) / 2 + [rule_nm V1_c]}
}

# A Via1 from a vertical Metal1 strip at x onto every rail of its own net
# that it crosses on the given sides.
proc shiprim::rail_vias {rails sides net x dx dy} {
    set half_strip [strip_half_width]
    set half_via [expr {[rule_nm V1_a] / 2 + [nm $shiprim::via_border]}]
    set v1_c1 [rule_nm V1_c1]
    foreach rail $rails {
        lassign $rail side rnet x0 y0 x1 y1
        if {$side in $sides && $rnet eq $net && $x0 <= $x - $half_strip && $x1 >= $x + $half_strip} {
            fill via1 [expr {$dx + $x - $half_via}] [expr {$dy + $y0 + $v1_c1}] \
                [expr {$dx + $x + $half_via}] [expr {$dy + $y1 - $v1_c1}]
        }
    }
}

# One row of gate fingers on one diffusion. Gates run vertically and every
# source and drain strip is contacted along its width. Strip nets go up to
# Metal2 rails above the row and gate nets go down to Metal2 rails below it.
# gate_nets holds one net for each active finger and strip_nets one more.
#
# top and bottom list the rail levels, nearest first. A level holds one net,
# whose rail spans the row, or several nets, each spanning only its own
# strips or gates. A net may have several levels. straps gives, for the
# sides left and right, the nets joined by a Metal3 strap there, nearest
# first. Every net with rails on both sides needs a strap.
#
# Every strip and every gate drop runs the whole height of its rail stack,
# under the rails of other nets too, and every strap runs the whole height
# of the cell. Wiring then differs between nets only by where the vias are,
# which keeps the loads of matched nets equal.
#
# With joined set, the active fingers go in twos that share one gate
# contact, on a poly bar below the strip between them. The strips of the
# nets in through then also run down through the lower rail stack, between
# the gate drops.
#
# Dummy fingers at each end have their gate and both strips tied to the net
# of the strip they flank, so they are shorted devices that LVS drops.
proc shiprim::draw_row {type x y w l dummies gate_nets strip_nets top bottom {straps {}} {joined 0} {through {}}} {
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
    set rail_pitch [expr {$row_rail_height + $row_rail_space}]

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
    set half_strip [strip_half_width]
    set half_pad [expr {[rule_nm Cnt_a] / 2 + [rule_nm Cnt_d]}]
    set endcap [rule_nm Gat_c]
    set cnt_c [rule_nm Cnt_c]
    set m1_c1 [rule_nm M1_c1]
    set vn_c1 [rule_nm Vn_c1]

    # centres of the active strips and gates, for each net
    set strip_at [dict create]
    for {set j $dummies} {$j <= $dummies + $nf} {incr j} {
        dict lappend strip_at [lindex $nets $j] [lindex $centres $j]
    }
    # gate contacts as {x net first last}, the fingers they serve
    set pads {}
    if {$joined} {
        if {$nf % 2} {
            error "shiprim: internal error, joined gates need an even finger count"
        }
        for {set i 0} {$i < $nf} {incr i 2} {
            set net [lindex $gate_nets $i]
            if {[lindex $gate_nets [expr {$i + 1}]] ne $net} {
                error "shiprim: internal error, joined fingers $i and [expr {$i + 1}] differ"
            }
            set f [expr {$i + $dummies}]
            lappend pads [list [lindex $centres [expr {$f + 1}]] $net $f [expr {$f + 1}]]
        }
    } else {
        for {set i 0} {$i < $nf} {incr i} {
            set f [expr {$i + $dummies}]
            set gx [lindex $gate_x $f]
            lappend pads [list [expr {$gx + $l / 2 / [grid_nm] * [grid_nm]}] [lindex $gate_nets $i] $f $f]
        }
    }
    set gate_at [dict create]
    foreach pad $pads {
        dict lappend gate_at [lindex $pad 1] [lindex $pad 0]
    }

    # straps beside the row, relative to the diffusion
    set strap_x {}
    set x_low 0
    set x_high $length
    dict for {side list} $straps {
        set k 0
        foreach net $list {
            if {$side eq "right"} {
                set sx [expr {$length + $row_strap_clear + $k * $rail_pitch}]
                set x_high [expr {max($x_high, $sx + $row_rail_height)}]
            } else {
                set sx [expr {-$row_strap_clear - $row_rail_height - $k * $rail_pitch}]
                set x_low [expr {min($x_low, $sx)}]
            }
            lappend strap_x [list $net $sx]
            incr k
        }
    }
    foreach net [lsort -unique [concat {*}$top]] {
        if {$net in [concat {*}$bottom] && $net ni $through && [lsearch -exact -index 0 $strap_x $net] < 0} {
            error "shiprim: internal error, net $net has rails on both sides and no strap"
        }
    }

    # rails, as {side net x0 y0 x1 y1} relative to the diffusion
    set rails {}
    foreach side {top bottom} levels [list $top $bottom] at [list $strip_at $gate_at] {
        set i 0
        foreach level $levels {
            if {$side eq "top"} {
                set ry [expr {$w + $row_top_clear + $i * $rail_pitch}]
            } else {
                set ry [expr {-$row_bottom_clear - $row_rail_height - $i * $rail_pitch}]
            }
            set spans {}
            foreach net $level {
                if {[llength $level] == 1} {
                    set x0 0
                    set x1 $length
                } elseif {[dict exists $at $net]} {
                    set xs [lsort -integer [dict get $at $net]]
                    set x0 [expr {[lindex $xs 0] - $half_strip}]
                    set x1 [expr {[lindex $xs end] + $half_strip}]
                } else {
                    error "shiprim: internal error, net $net shares a $side level but has nothing there"
                }
                foreach strap [lsearch -all -inline -exact -index 0 $strap_x $net] {
                    set sx [lindex $strap 1]
                    set x0 [expr {min($x0, $sx)}]
                    set x1 [expr {max($x1, $sx + $row_rail_height)}]
                }
                lappend spans [list $x0 $x1 $net]
            }
            set previous ""
            foreach span [lsort -integer -index 0 $spans] {
                if {$previous ne "" && [lindex $span 0] - $previous < $row_rail_space} {
                    error "shiprim: internal error, rails of level $i $side overlap"
                }
                set previous [lindex $span 1]
                lassign $span x0 x1 net
                lappend rails [list $side $net $x0 $ry $x1 [expr {$ry + $row_rail_height}]]
            }
            incr i
        }
    }
    set stack_top [expr {$w + ([llength $top] ? $row_top_clear + [llength $top] * $rail_pitch - $row_rail_space : $endcap)}]
    set stack_bottom [expr {[llength $bottom] ? -$row_bottom_clear - [llength $bottom] * $rail_pitch + $row_rail_space : -$endcap}]

    # bounding box relative to the diffusion
    set y_low $stack_bottom
    set y_high $stack_top
    if {$type eq "pmos"} {
        set nw [rule_nm NW_c]
        set x_low [expr {min($x_low, -$nw)}]
        set x_high [expr {max($x_high, $length + $nw)}]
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

    # gates, with a contact pad above each dummy bridged to its strips
    set finger 0
    foreach gx $gate_x {
        set x0 [expr {$dx + $gx}]
        set x1 [expr {$x0 + $l}]
        set xc [expr {$x0 + $l / 2 / [grid_nm] * [grid_nm]}]
        fill $fet $x0 $dy $x1 [expr {$dy + $w}]
        fill poly $x0 [expr {$dy - $endcap}] $x1 $dy
        fill poly $x0 [expr {$dy + $w}] $x1 [expr {$dy + $w + $endcap}]
        if {$finger < $dummies || $finger >= $dummies + $nf} {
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

    # gate contacts below, each with a Metal1 drop through the rail stack
    foreach pad $pads {
        lassign $pad px net first last
        set xc [expr {$dx + $px}]
        set pad_top [expr {$dy - $endcap}]
        set pad_bottom [expr {$pad_top - 2 * $half_pad}]
        set bar_left [expr {min($xc - $half_pad, $dx + [lindex $gate_x $first])}]
        set bar_right [expr {max($xc + $half_pad, $dx + [lindex $gate_x $last] + $l)}]
        fill poly $bar_left $pad_bottom $bar_right $pad_top
        fill pc [expr {$xc - $half_cut}] [expr {$pad_bottom + [rule_nm Cnt_d]}] [expr {$xc + $half_cut}] [expr {$pad_top - [rule_nm Cnt_d]}]
        fill metal1 [expr {$xc - $half_strip}] [expr {$dy + $stack_bottom}] [expr {$xc + $half_strip}] [expr {$pad_top - [rule_nm Cnt_d] + $m1_c1}]
        rail_vias $rails bottom $net [expr {$xc - $dx}] $dx $dy
    }

    # strips
    set dummy_top [expr {$dy + $w + $endcap + 2 * $half_pad - [rule_nm Cnt_d] + $m1_c1}]
    for {set j 0} {$j <= $count} {incr j} {
        set xc [expr {$dx + [lindex $centres $j]}]
        set net [lindex $nets $j]
        fill $contact [expr {$xc - $half_cut}] [expr {$dy + $cnt_c}] [expr {$xc + $half_cut}] [expr {$dy + $w - $cnt_c}]
        set dummy_strip [expr {$j < $dummies || $j > $dummies + $nf}]
        set bottom_end [expr {$dy + $cnt_c - $m1_c1}]
        if {$dummy_strip} {
            set top_end $dummy_top
        } else {
            set top_end [expr {$dy + $stack_top}]
            set sides top
            if {$net in $through} {
                set bottom_end [expr {$dy + $stack_bottom}]
                lappend sides bottom
            }
            rail_vias $rails $sides $net [expr {$xc - $dx}] $dx $dy
        }
        fill metal1 [expr {$xc - $half_strip}] $bottom_end [expr {$xc + $half_strip}] $top_end
    }

    # rails, straps and labels
    set terminals [dict create]
    foreach rail $rails {
        lassign $rail side net rx0 ry0 rx1 ry1
        set rect [list [expr {$dx + $rx0}] [expr {$dy + $ry0}] [expr {$dx + $rx1}] [expr {$dy + $ry1}]]
        fill metal2 {*}$rect
        dict lappend terminals $net [list metal2 $rect]
    }
    foreach strap $strap_x {
        lassign $strap net sx
        set rect [list [expr {$dx + $sx}] [expr {$dy + $stack_bottom}] [expr {$dx + $sx + $row_rail_height}] [expr {$dy + $stack_top}]]
        fill metal3 {*}$rect
        foreach rail $rails {
            lassign $rail side rnet rx0 ry0 rx1 ry1
            if {$rnet eq $net} {
                fill via2 [expr {$dx + $sx + $vn_c1}] [expr {$dy + $ry0 + $vn_c1}] \
                    [expr {$dx + $sx + $row_rail_height - $vn_c1}] [expr {$dy + $ry1 - $vn_c1}]
            }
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
