source [file join [file dirname [file normalize [info script]]] layout.tcl]

# FINGER COUNT AND PITCH
# The pitch at L=0.13 is 2 Cnt.f + Cnt.a + L = 0.51 um.

test fingers-nf1 {one finger, no dummies} -body {
    fresh_cell
    row_summary [shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 1 -dummies 0]
} -result {gates 1 lengths 0.130 spacings {} pitch 0.510}

test fingers-nf3 {an odd finger count} -body {
    fresh_cell
    row_summary [shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 3 -dummies 0]
} -result {gates 3 lengths 0.130 spacings 0.510 pitch 0.510}

test fingers-nf4-dummies {dummies add two gates each, at the same pitch} -body {
    fresh_cell
    row_summary [shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 4 -dummies 1]
} -result {gates 6 lengths 0.130 spacings 0.510 pitch 0.510}

test fingers-pmos-nf5-dummies2 {pmos with an odd count and two dummies a side} -body {
    fresh_cell
    row_summary [shiprim::mos -type pmos -w 0.5 -l 0.13 -nf 5 -dummies 2]
} -result {gates 9 lengths 0.130 spacings 0.510 pitch 0.510}

test fingers-long-gate {the pitch grows with L} -body {
    fresh_cell
    row_summary [shiprim::mos -type nmos -w 1.0 -l 0.26 -nf 3 -dummies 0]
} -result {gates 3 lengths 0.260 spacings 0.640 pitch 0.640}

test fingers-pitch-from-rules {the reported pitch follows the contact rules} -body {
    fresh_cell
    set r [shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 2 -dummies 0]
    list [dict get $r pitch] \
        [format %.3f [expr {2 * $shiprim::rule(Cnt_f) + $shiprim::rule(Cnt_a) + 0.13}]]
} -result {0.510 0.510}

test fingers-list-matches-layout {the returned fingers sit on the drawn gates} -body {
    fresh_cell
    set r [shiprim::mos -type pmos -w 1.0 -l 0.13 -nf 3 -dummies 1 -gate IN]
    set drawn [gate_centres $r]
    set listed [lmap finger [dict get $r fingers] {lindex $finger 0}]
    list [expr {$drawn eq $listed ? "same" : "drawn $drawn, listed $listed"}] \
        [lmap finger [dict get $r fingers] {lindex $finger 1}]
} -result {same {dummy IN IN IN dummy}}

test fingers-active-gates-on-gate-net {every active finger's pad reaches the gate net} -body {
    fresh_cell
    gate_nets [shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 3 -dummies 1 -gate IN]
} -result {none IN IN IN none}

# A length of an odd number of grid steps puts the gate's centre between
# grid points, where no pad, cut or via may be centred.
test fingers-odd-grid-length {L = 0.135 keeps every gate on its net and Magic's DRC clean} -body {
    fresh_cell
    set r [shiprim::mos -type nmos -w 1.0 -l 0.135 -nf 3 -dummies 1 -gate IN]
    magic::select top cell
    magic::drc check
    magic::drc catchup
    list [gate_nets $r] [magic::drc list count total]
} -result {{none IN IN IN none} 0}

cleanupTests
