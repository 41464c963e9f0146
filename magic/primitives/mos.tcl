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
# Units of two fingers each, source-drain-source, in the order ABBA,
# repeated. Neighbouring units share a source strip, so both drains sit on
# inner strips only, one strip for each unit, and the dummies at the ends
# flank source strips. Each unit's two gates share one contact below its
# drain, and the source strips run down past the row between those drops,
# so every drain strip and every gate drop has source on both sides. The
# drain rails and the gate rails each lie between source rails.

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
    set strips [list $source]
    foreach unit [split $order ""] {
        set gate [expr {$unit eq "A" ? $gate_a : $gate_b}]
        lappend gates $gate $gate
        lappend strips [expr {$unit eq "A" ? $drain_a : $drain_b}] $source
    }
    set row [draw_row $type $x $y $w $l $dummies $gates $strips \
        [list $source $drain_a $source $drain_b $source] \
        [list $source $gate_a $source $gate_b $source] {} 1 [list $source]]
    return [row_result $row $snapped [dict create order $order units $units]]
}

proc shiprim::centroid_order {units sense} {
    set group [expr {$sense eq "forward" ? "ABBA" : "BAAB"}]
    return [string repeat $group [expr {$units / 2}]]
}

# CROSS-COUPLED LATCH
# Device A (drain out_p, gate out_n) on the left and device B (drain out_n,
# gate out_p) on the right, sharing the common strip between them. With an
# even finger count the outer strips are common, so the dummies load
# neither output. The row is the mirror image of itself with the outputs
# exchanged, and so is the wiring: out_p has its strap on the left and out_n
# on the right, their drain rails share one level, and every output rail
# lies between common rails. The common net has a strap on each side.

proc shiprim::cross_coupled_latch {args} {
    variable row_spec
    set p [parse shiprim::cross_coupled_latch [concat $row_spec {
        {nf count 1 {} 2}
        {out_p net 0 P {}}
        {out_n net 0 N {}}
        {common net 0 C {}}
    }] $args]
    dict with p {}
    check_row shiprim::cross_coupled_latch $w $l
    if {$nf % 2} {
        error "shiprim::cross_coupled_latch: parameter -nf must be even, got $nf"
    }
    distinct_nets shiprim::cross_coupled_latch [dict create -out_p $out_p -out_n $out_n -common $common]
    set gates [concat [lrepeat $nf $out_n] [lrepeat $nf $out_p]]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$j % 2 ? $out_p : $common}]
    }
    for {set k 1} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $out_n : $common}]
    }
    set row [draw_row $type $x $y $w $l $dummies $gates $strips \
        [list $common [list $out_p $out_n] $common] \
        [list $common $out_n $common $out_p $common] \
        [dict create left [list $out_p $common] right [list $out_n $common]]]
    return [row_result $row $snapped [dict create nf $nf]]
}
