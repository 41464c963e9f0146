source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Sizes off the 5 nm grid are rounded up, reported and printed.

test snap-w-reported {-w 2.024 is listed as drawn 2.025} -body {
    fresh_cell
    dict get [shiprim::mos -type nmos -w 2.024 -l 0.13 -nf 1] snapped
} -result {-w {2.024 2.025}}

test snap-w-printed {-w 2.024 prints the rounding} -body {
    fresh_cell
    shiprim::mos -type nmos -w 2.024 -l 0.13 -nf 1
    return
} -match glob -output {*shiprim::mos: -w 2.024 um is off the 5 nm grid, drawn as 2.025 um*}

test snap-w-drawn {the drawn gate of -w 2.024 is 2.025 wide} -body {
    fresh_cell
    set r [shiprim::mos -type nmos -w 2.024 -l 0.13 -nf 2 -dummies 0]
    lassign [dict get $r bbox] - y0 - y1
    lmap x [gate_centres $r] {
        lassign [lindex [runs nfet y $x $y0 $y1] 0] start end
        format %.3f [expr {$end - $start}]
    }
} -result {2.025 2.025}

test snap-on-grid-quiet {-w on the grid is neither listed nor printed} -body {
    fresh_cell
    dict get [shiprim::mos -type nmos -w 2.025 -l 0.13 -nf 1] snapped
} -result {} -output {}

test snap-via-width {a via stack of -width 0.4321 is drawn 0.435 wide} -body {
    fresh_cell
    set r [shiprim::via_stack -x 0 -y 0 -width 0.4321 -height 0.5 -from psd -to metal1]
    list [dict get $r snapped] [runs {psd psc} x 0.25 -0.1 0.6]
} -result {{-width {0.4321 0.435}} {{0.000 0.435}}}

test snap-size-rounds-up {sizes go up to the next grid point, never down} -body {
    lmap value {2.024 2.025 2.0251 0.0000001} {shiprim::snap_size $value}
} -result {2025 2025 2030 5}

cleanupTests
