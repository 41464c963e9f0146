namespace eval shiprim {
    variable row_spec {
        {x position 0 0 {}}
        {y position 0 0 {}}
        {type choice 1 {} {nmos pmos}}
        {w size 1 {} {}}
        {l size 1 {} {}}
        {dummies count 0 1 0}
    }
}

proc shiprim::check_row {procname w l} {
    at_least $procname -w $w [row_least_width] "one contact across the finger"
    at_least $procname -l $l [rule_nm Gat_a] "Gat.a"
}

# MOS FINGER ARRAY
# Sources on even strips, drains on odd ones.

proc shiprim::mos {args} {
    variable row_spec
    set p [parse shiprim::mos [concat $row_spec {
        {nf count 1 {} 1}
        {gate net 0 G {}}
        {source net 0 S {}}
        {drain net 0 D {}}
    }] $args]
    dict with p {}
    check_row shiprim::mos $w $l
    distinct_nets shiprim::mos [dict create -gate $gate -source $source -drain $drain]
    set gates [lrepeat $nf $gate]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$j % 2 ? $drain : $source}]
    }
    set row [draw_row $type $x $y $w $l $dummies $gates $strips [list $drain $source] [list $gate]]
    return [row_result $row $snapped [dict create nf $nf]]
}

proc shiprim::row_result {row snapped extra} {
    set extra [dict merge [dict filter $row key pitch fingers diffusion] $extra]
    return [result [dict get $row bbox] [dict get $row terminals] $snapped $extra]
}

# COMMON-CENTROID PAIR
# Units of one finger each in the order ABBA, repeated. Neighbouring units
# of different devices share a source strip and units of one device share a
# drain strip, so the row alternates drain and source strips.

proc shiprim::common_centroid_pair {args} {
    variable row_spec
    set p [parse shiprim::common_centroid_pair [concat $row_spec {
        {units count 1 {} 2}
        {sense choice 0 forward {forward mirrored}}
        {gate_a net 0 GA {}}
        {gate_b net 0 GB {}}
        {drain_a net 0 DA {}}
        {drain_b net 0 DB {}}
        {source net 0 S {}}
    }] $args]
    dict with p {}
    check_row shiprim::common_centroid_pair $w $l
    if {$units % 2} {
        error "shiprim::common_centroid_pair: parameter -units must be even, got $units"
    }
    distinct_nets shiprim::common_centroid_pair [dict create -gate_a $gate_a -gate_b $gate_b \
        -drain_a $drain_a -drain_b $drain_b -source $source]
    set order [centroid_order $units $sense]
    set gates {}
    set strips {}
    set previous ""
    foreach unit [split $order ""] {
        set drain [expr {$unit eq "A" ? $drain_a : $drain_b}]
        lappend gates [expr {$unit eq "A" ? $gate_a : $gate_b}]
        if {[llength $strips] % 2 == 0} {
            if {$previous ne "" && $previous ne $unit} {
                error "shiprim::common_centroid_pair: internal error, order $order puts two drains on one strip"
            }
            lappend strips $drain
        } else {
            lappend strips $source
        }
        set previous $unit
    }
    lappend strips [expr {[llength $strips] % 2 ? $source : ($previous eq "A" ? $drain_a : $drain_b)}]
    set row [draw_row $type $x $y $w $l $dummies $gates $strips \
        [list $drain_a $drain_b $source] [list $gate_a $gate_b]]
    return [row_result $row $snapped [dict create order $order units $units]]
}

proc shiprim::centroid_order {units sense} {
    set group [expr {$sense eq "forward" ? "ABBA" : "BAAB"}]
    return [string repeat $group [expr {$units / 2}]]
}

# CROSS-COUPLED LATCH
# Device A (drain out_p, gate out_n) on the left and device B (drain out_n,
# gate out_p) on the right, sharing the common strip between them.

proc shiprim::cross_coupled_latch {args} {
    variable row_spec
    set p [parse shiprim::cross_coupled_latch [concat $row_spec {
        {nf count 1 {} 1}
        {out_p net 0 P {}}
        {out_n net 0 N {}}
        {common net 0 C {}}
    }] $args]
    dict with p {}
    check_row shiprim::cross_coupled_latch $w $l
    distinct_nets shiprim::cross_coupled_latch [dict create -out_p $out_p -out_n $out_n -common $common]
    set gates [concat [lrepeat $nf $out_n] [lrepeat $nf $out_p]]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {($nf - $j) % 2 ? $out_p : $common}]
    }
    for {set k 1} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $out_n : $common}]
    }
    set row [draw_row $type $x $y $w $l $dummies $gates $strips \
        [list $out_p $out_n $common] [list $out_n $out_p]]
    return [row_result $row $snapped [dict create nf $nf]]
}
