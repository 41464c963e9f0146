source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Points on the ring's centre line, walked in grid steps along all four
# sides, where none of the layers is drawn.
proc ring_gaps {opening ring layers} {
    lassign $opening x0 y0 x1 y1
    set half [expr {$ring / 2.0}]
    set left [expr {$x0 - $half}]
    set right [expr {$x1 + $half}]
    set bottom [expr {$y0 - $half}]
    set top [expr {$y1 + $half}]
    set gaps {}
    foreach {axis fixed from to} [list x $bottom $left $right  x $top $left $right \
                                       y $left $bottom $top  y $right $bottom $top] {
        set steps [expr {round(($to - $from) / $layout::grid)}]
        for {set i 0} {$i <= $steps} {incr i} {
            set at [format %.3f [expr {$from + $i * $layout::grid}]]
            set across [format %.3f $fixed]
            set point [expr {$axis eq "x" ? [list $at $across] : [list $across $at]}]
            if {![covered {*}$point $layers]} {
                lappend gaps $point
            }
        }
    }
    return $gaps
}

# Reports the gaps in the tap and in Metal1, and whether the tap reaches
# into the opening. A contact type carries both its diffusion and Metal1.
proc ring_check {opening ring tap contact} {
    set tap_gaps [ring_gaps $opening $ring [list $tap $contact]]
    set metal_gaps [ring_gaps $opening $ring [list metal1 $contact]]
    set inside [paint_in $opening [list $tap $contact]]
    list tap_gaps [lrange $tap_gaps 0 4] metal_gaps [lrange $metal_gaps 0 4] tap_in_opening $inside
}

# CLOSED ON ALL FOUR SIDES

test ring-ptap-closed {p+ tap and Metal1 all round, opening clear} -body {
    fresh_cell
    shiprim::ptap_ring -x 0 -y 0 -width 1.2 -height 0.8 -ring 0.4
    ring_check {0 0 1.2 0.8} 0.4 psd psc
} -result {tap_gaps {} metal_gaps {} tap_in_opening 0}

test ring-nwell-closed {n+ tap and Metal1 all round, opening clear} -body {
    fresh_cell
    shiprim::nwell_ring -x 0 -y 0 -width 1.2 -height 0.8 -ring 0.4
    ring_check {0 0 1.2 0.8} 0.4 nsd nsc
} -result {tap_gaps {} metal_gaps {} tap_in_opening 0}

test ring-ptap-narrow-closed {the narrowest ring round a small opening} -body {
    fresh_cell
    shiprim::ptap_ring -x 1.0 -y -0.5 -width 0.52 -height 0.6 -ring 0.3
    ring_check {1.0 -0.5 1.52 0.1} 0.3 psd psc
} -result {tap_gaps {} metal_gaps {} tap_in_opening 0}

test ring-nwell-wide-closed {a wide ring round a tall opening} -body {
    fresh_cell
    shiprim::nwell_ring -x 0 -y 0 -width 0.6 -height 2.0 -ring 0.6
    ring_check {0 0 0.6 2.0} 0.6 nsd nsc
} -result {tap_gaps {} metal_gaps {} tap_in_opening 0}

test ring-around-closed {a ring drawn around a row's bounding box} -body {
    fresh_cell
    set row [shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 2]
    set ring [shiprim::ptap_ring -around [dict get $row bbox] -ring 0.4]
    ring_check [dict get $ring opening] 0.4 psd psc
} -result {tap_gaps {} metal_gaps {} tap_in_opening 0}

# CLEARANCE AROUND A GROUP
# The opening keeps the largest of pSD.j, Act.b and M1.b, 0.30 um, from
# the box it guards.

test ring-around-clearance {the opening is the box grown by 0.30 on every side} -body {
    fresh_cell
    dict get [shiprim::nwell_ring -around {1.0 2.0 3.0 4.5}] opening
} -result {0.700 1.700 3.300 4.800}

test ring-around-and-opening {-around with -x is refused} -body {
    refusal shiprim::ptap_ring -around {0 0 1 1} -x 0
} -result {shiprim::ptap_ring: give either -around or -x -y -width -height, not both}

test ring-around-three-numbers {-around with three numbers is refused} -body {
    refusal shiprim::ptap_ring -around {0 0 1}
} -result {shiprim::ptap_ring: parameter -around '0 0 1' is not four numbers x0 y0 x1 y1}

test ring-around-no-area {-around with x1 below x0 is refused} -body {
    refusal shiprim::nwell_ring -around {1 0 0 1}
} -result {shiprim::nwell_ring: parameter -around '1 0 0 1' has no area}

test ring-around-garbled {-around with a word in it is refused} -body {
    refusal shiprim::ptap_ring -around {0 0 one 1}
} -result {shiprim::ptap_ring: parameter -around 'one' is not a number}

cleanupTests
