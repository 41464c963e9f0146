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

test centroid-forward-abba {forward draws ABBA} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 0 -sense forward]
    list [drawn_order $r] [dict get $r order]
} -result {ABBA ABBA}

test centroid-mirrored-baab {mirrored draws BAAB} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 0 -sense mirrored]
    list [drawn_order $r] [dict get $r order]
} -result {BAAB BAAB}

test centroid-units4 {four units repeat the group} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type pmos -w 1.0 -l 0.13 -units 4 -dummies 0]
    list [drawn_order $r] [dict get $r order]
} -result {ABBAABBA ABBAABBA}

test centroid-mirrored-units4 {four mirrored units} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 4 -dummies 0 -sense mirrored]
    list [drawn_order $r] [dict get $r order]
} -result {BAABBAAB BAABBAAB}

test centroid-dummies-off-gate-rails {dummies at the ends take neither gate net} -body {
    fresh_cell
    drawn_order [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 1]
} -result {-ABBA-}

test centroid-fingers-match-layout {the returned fingers name the drawn gates' nets} -body {
    fresh_cell
    set r [shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -dummies 1 \
        -gate_a INP -gate_b INN]
    set drawn [lmap x [gate_centres $r] net [gate_nets $r] {list $x [string map {none dummy} $net]}]
    set listed [dict get $r fingers]
    expr {$drawn eq $listed ? "same" : "drawn $drawn, listed $listed"}
} -result same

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
