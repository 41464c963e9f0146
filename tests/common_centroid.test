source [file join [file dirname [file normalize [info script]]] layout.tcl]

# The unit order as read from the layout: each drawn gate's pad net, with
# GA written A, GB written B and a gate with no pad below, a dummy, as -.
proc drawn_order {result} {
    join [lmap net [gate_nets $result] {dict get {GA A GB B none -} $net}] ""
}

proc centroid_check {result} {
    set a {}
    set b {}
    foreach x [gate_centres $result] net [gate_nets $result] {
        switch -- $net {
            GA {lappend a $x}
            GB {lappend b $x}
        }
    }
    set a [format %.3f [mean $a]]
    set b [format %.3f [mean $b]]
    expr {$a == $b ? "same centre" : "A at $a, B at $b"}
}

# UNIT ORDER

test centroid-forward-abba {forward draws ABBA in units of two fingers} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 0 -sense forward]
    list [drawn_order $r] [dict get $r order]
} -result {AABBBBAA ABBA}

test centroid-mirrored-baab {mirrored draws BAAB in units of two fingers} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 0 -sense mirrored]
    list [drawn_order $r] [dict get $r order]
} -result {BBAAAABB BAAB}

test centroid-units4 {four units repeat the group} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type pmos -w 1.0 -l 0.13 -units 4 -dummies 0]
    list [drawn_order $r] [dict get $r order]
} -result {AABBBBAAAABBBBAA ABBAABBA}

test centroid-mirrored-units4 {four mirrored units} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 4 -dummies 0 -sense mirrored]
    list [drawn_order $r] [dict get $r order]
} -result {BBAAAABBBBAAAABB BAABBAAB}

test centroid-dummies-off-gate-rails {dummies at the ends take neither gate net} -body {
    fresh_cell
    drawn_order [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 1]
} -result {-AABBBBAA-}

test centroid-fingers-match-layout {the returned fingers name the drawn gates' nets} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 1 \
        -gate_a INP -gate_b INN]
    set drawn [lmap x [gate_centres $r] net [gate_nets $r] {list $x [string map {none dummy} $net]}]
    set listed [dict get $r fingers]
    expr {$drawn eq $listed ? "same" : "drawn $drawn, listed $listed"}
} -result same

# STRIPS
# Each strip's net, read at its contact column, from the left end of the
# diffusion to the right.

proc strip_nets {result} {
    lassign [dict get $result diffusion] x0 y0 x1 y1
    set gates [gate_centres $result]
    set half [expr {([lindex $gates 1] - [lindex $gates 0]) / 2}]
    set xs [lmap g $gates {expr {$g - $half}}]
    lappend xs [expr {[lindex $gates end] + $half}]
    lmap x $xs {
        join [net_labels $x [expr {($y0 + $y1) / 2}] {ndc pdc}] +
    }
}

test centroid-strips-forward {drains on inner strips, dummies flank sources} -body {
    fresh_cell
    strip_nets [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 1 \
        -drain_a DA -drain_b DB -source S]
} -result {S S DA S DB S DB S DA S S}

test centroid-strips-mirrored {the mirrored order swaps the drains} -body {
    fresh_cell
    strip_nets [shiprim::common_centroid_pair -type pmos -w 1.0 -l 0.13 -units 2 -dummies 1 -sense mirrored \
        -drain_a DA -drain_b DB -source S]
} -result {S S DB S DA S DA S DB S S}

# CENTROIDS

test centroid-forward-same-centre {A and B share one centroid, forward} -body {
    fresh_cell
    centroid_check [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 1]
} -result {same centre}

test centroid-mirrored-same-centre {A and B share one centroid, mirrored} -body {
    fresh_cell
    centroid_check [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.26 -units 2 -sense mirrored]
} -result {same centre}

test centroid-units4-same-centre {A and B share one centroid, four units} -body {
    fresh_cell
    centroid_check [shiprim::common_centroid_pair -type pmos -w 1.0 -l 0.13 -units 4]
} -result {same centre}

cleanupTests
