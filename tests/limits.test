source [file join [file dirname [file normalize [info script]]] layout.tcl]

# One grid step below each minimum fails and names the parameter; the
# minimum itself draws.

# TRANSISTOR ROWS

test limit-mos-w-below {-w under one contact with its Cnt.c enclosure} -body {
    refusal shiprim::mos -type nmos -w 0.295 -l 0.13 -nf 1
} -match glob -result {shiprim::mos: parameter -w 0.295 um is below the minimum 0.300 um*}

test limit-mos-w-least {-w of 0.30} -body {
    draws shiprim::mos -type nmos -w 0.30 -l 0.13 -nf 1
} -result drawn

test limit-mos-l-below {-l under Gat.a} -body {
    refusal shiprim::mos -type pmos -w 1.0 -l 0.125 -nf 1
} -match glob -result {shiprim::mos: parameter -l 0.125 um is below the minimum 0.130 um*}

test limit-mos-l-least {-l of 0.13} -body {
    draws shiprim::mos -type pmos -w 1.0 -l 0.13 -nf 1
} -result drawn

# VIA STACKS
# Metal pads sit 20 nm inside a footprint on diffusion, so a square
# footprint up to Metal2 needs (s - 0.04)^2 >= Mn.d = 0.144 um2, which is
# s = 0.42 um on the grid. A tall one is held by the Via1 cut instead:
# 0.19 cut, 5 nm border and 70 nm to the footprint on each side, 0.34 um.
# From Metal1 there is no inset, so a square needs 0.38 um.

test limit-via-psd-m1-width-below {-width under one contact in psd} -body {
    refusal shiprim::via_stack -width 0.295 -height 1.0 -from psd -to metal1
} -match glob -result {shiprim::via_stack: parameter -width 0.295 um is below the minimum 0.300 um*}

test limit-via-psd-m1-width-least {-width of 0.30 from psd to Metal1} -body {
    draws shiprim::via_stack -width 0.30 -height 1.0 -from psd -to metal1
} -result drawn

test limit-via-psd-m1-height-below {-height under one contact in psd} -body {
    refusal shiprim::via_stack -width 1.0 -height 0.295 -from psd -to metal1
} -match glob -result {shiprim::via_stack: parameter -height 0.295 um is below the minimum 0.300 um*}

test limit-via-psd-m1-height-least {-height of 0.30 from psd to Metal1} -body {
    draws shiprim::via_stack -width 1.0 -height 0.30 -from psd -to metal1
} -result drawn

test limit-via-psd-m2-tall-below {a tall stack to Metal2 under one Via1 cut} -body {
    refusal shiprim::via_stack -width 0.335 -height 1.0 -from psd -to metal2
} -match glob -result {shiprim::via_stack: parameter -width 0.335 um is below the minimum 0.340 um*}

test limit-via-psd-m2-tall-least {a tall stack to Metal2 at 0.34} -body {
    draws shiprim::via_stack -width 0.34 -height 1.0 -from psd -to metal2
} -result drawn

test limit-via-psd-m2-square-below {a square stack to Metal2 under Mn.d} -body {
    refusal shiprim::via_stack -width 0.415 -height 0.415 -from psd -to metal2
} -match glob -result {shiprim::via_stack: parameter -width by -height 0.415 by 0.415 um *below the minimum area 0.144 um2}

test limit-via-psd-m2-square-least {a square stack to Metal2 at 0.42} -body {
    draws shiprim::via_stack -width 0.42 -height 0.42 -from psd -to metal2
} -result drawn

test limit-via-psd-m5-square-below {a square stack to Metal5 under Mn.d} -body {
    refusal shiprim::via_stack -width 0.415 -height 0.415 -from psd -to metal5
} -match glob -result {shiprim::via_stack: parameter -width by -height 0.415 by 0.415 um *below the minimum area 0.144 um2}

test limit-via-psd-m5-square-least {a square stack to Metal5 at 0.42} -body {
    draws shiprim::via_stack -width 0.42 -height 0.42 -from psd -to metal5
} -result drawn

test limit-via-m1-m2-square-below {a square stack from Metal1 under Mn.d} -body {
    refusal shiprim::via_stack -width 0.375 -height 0.375 -from metal1 -to metal2
} -match glob -result {shiprim::via_stack: parameter -width by -height 0.375 by 0.375 um *below the minimum area 0.144 um2}

test limit-via-m1-m2-square-least {a square stack from Metal1 at 0.38} -body {
    draws shiprim::via_stack -width 0.38 -height 0.38 -from metal1 -to metal2
} -result drawn

# GUARD RINGS

test limit-ptap-ring-below {-ring under one contact across} -body {
    refusal shiprim::ptap_ring -x 0 -y 0 -width 1.0 -height 1.0 -ring 0.295
} -match glob -result {shiprim::ptap_ring: parameter -ring 0.295 um is below the minimum 0.300 um*}

test limit-ptap-ring-least {-ring of 0.30} -body {
    draws shiprim::ptap_ring -x 0 -y 0 -width 1.0 -height 1.0 -ring 0.30
} -result drawn

test limit-nwell-ring-below {-ring under one contact across} -body {
    refusal shiprim::nwell_ring -x 0 -y 0 -width 1.0 -height 1.0 -ring 0.295
} -match glob -result {shiprim::nwell_ring: parameter -ring 0.295 um is below the minimum 0.300 um*}

test limit-nwell-ring-least {-ring of 0.30} -body {
    draws shiprim::nwell_ring -x 0 -y 0 -width 1.0 -height 1.0 -ring 0.30
} -result drawn

test limit-ptap-opening-width-below {opening -width under 0.38} -body {
    refusal shiprim::ptap_ring -x 0 -y 0 -width 0.375 -height 1.0
} -match glob -result {shiprim::ptap_ring: parameter -width 0.375 um is below the minimum 0.380 um*}

test limit-ptap-opening-height-below {opening -height under 0.38} -body {
    refusal shiprim::ptap_ring -x 0 -y 0 -width 1.0 -height 0.375
} -match glob -result {shiprim::ptap_ring: parameter -height 0.375 um is below the minimum 0.380 um*}

test limit-ptap-opening-least {an opening of 0.38 by 0.38} -body {
    draws shiprim::ptap_ring -x 0 -y 0 -width 0.38 -height 0.38
} -result drawn

test limit-nwell-opening-width-below {opening -width under 0.38} -body {
    refusal shiprim::nwell_ring -x 0 -y 0 -width 0.375 -height 1.0
} -match glob -result {shiprim::nwell_ring: parameter -width 0.375 um is below the minimum 0.380 um*}

test limit-nwell-opening-height-below {opening -height under 0.38} -body {
    refusal shiprim::nwell_ring -x 0 -y 0 -width 1.0 -height 0.375
} -match glob -result {shiprim::nwell_ring: parameter -height 0.375 um is below the minimum 0.380 um*}

test limit-nwell-opening-least {an opening of 0.38 by 0.38} -body {
    draws shiprim::nwell_ring -x 0 -y 0 -width 0.38 -height 0.38
} -result drawn

cleanupTests
