source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Probes take the net at a strip's contact column in the middle of the
# diffusion, and at a gate's contact pad below it.
proc strip_net {result x} {
    lassign [dict get $result diffusion] - y0 - y1
    net_labels $x [expr {($y0 + $y1) / 2}] {ndc pdc}
}

proc pad_net {result x} {
    net_labels $x [gate_pad_y $result] pc
}

proc between {x0 x1} {
    expr {($x0 + $x1) / 2}
}

# ONE NET ACROSS THE STRAP

test latch-out-p-drain-and-gates {out_p's drain strip and device B's gates are one net} -body {
    fresh_cell
    set r [shiprim::cross_coupled_latch -type nmos -w 1.0 -l 0.13 -nf 2 -dummies 0 \
        -out_p P -out_n N -common C]
    lassign [gate_centres $r] a1 a2 b1 b2
    list [strip_net $r [between $a1 $a2]] [pad_net $r $b1] [pad_net $r $b2]
} -result {P P P}

test latch-out-n-drain-and-gates {out_n's drain strip and device A's gates are one net} -body {
    fresh_cell
    set r [shiprim::cross_coupled_latch -type nmos -w 1.0 -l 0.13 -nf 2 -dummies 0 \
        -out_p P -out_n N -common C]
    lassign [gate_centres $r] a1 a2 b1 b2
    list [strip_net $r [between $b1 $b2]] [pad_net $r $a1] [pad_net $r $a2]
} -result {N N N}

test latch-strap-on-the-net {the out_p net runs through Metal3 to a poly contact} -body {
    fresh_cell
    set r [shiprim::cross_coupled_latch -type pmos -w 1.0 -l 0.13 -nf 2 -dummies 1]
    lassign [gate_centres $r] - a1 a2
    lassign [dict get $r diffusion] - y0 - y1
    set layers [net_layers [between $a1 $a2] [expr {($y0 + $y1) / 2}] pdc]
    list [expr {"metal3" in $layers}] [expr {"polycont" in $layers}]
} -result {1 1}

test latch-common-strip-apart {the shared strip is neither output} -body {
    fresh_cell
    set r [shiprim::cross_coupled_latch -type nmos -w 1.0 -l 0.13 -nf 2 -dummies 0 \
        -out_p P -out_n N -common C]
    lassign [gate_centres $r] - a2 b1
    strip_net $r [between $a2 $b1]
} -result C

test latch-odd-fingers-refused {an odd finger count would put the outputs on the end strips} -body {
    refusal shiprim::cross_coupled_latch -type pmos -w 1.0 -l 0.13 -nf 3
} -result {shiprim::cross_coupled_latch: parameter -nf must be even, got 3}

test latch-outer-strips-common {with four fingers each the end strips are common} -body {
    fresh_cell
    set r [shiprim::cross_coupled_latch -type pmos -w 1.0 -l 0.13 -nf 4 -dummies 1 \
        -out_p P -out_n N -common C]
    set gates [lrange [gate_centres $r] 1 end-1]
    set half [expr {([lindex $gates 1] - [lindex $gates 0]) / 2}]
    list [strip_net $r [expr {[lindex $gates 0] - $half}]] [strip_net $r [expr {[lindex $gates end] + $half}]]
} -result {C C}

cleanupTests
