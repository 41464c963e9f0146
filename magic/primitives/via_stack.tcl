namespace eval shiprim {
    variable stack_contacts {psd psc nsd nsc ndiff ndc pdiff pdc poly pc}
    variable metal_inset 20
}

proc shiprim::via_stack {args} {
    set p [parse shiprim::via_stack {
        {x position 0 0 {}}
        {y position 0 0 {}}
        {width size 1 {} {}}
        {height size 1 {} {}}
        {from choice 1 {} {psd nsd ndiff pdiff poly metal1 metal2 metal3 metal4}}
        {to choice 1 {} {metal1 metal2 metal3 metal4 metal5}}
        {net net 0 {} {}}
    } $args]
    dict with p {}
    set plan [stack_plan shiprim::via_stack $from $to $width $height]
    set bbox [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    set terminals [draw_stack $plan $x $y $width $height $from $net]
    return [result $bbox $terminals $snapped [dict create layers [dict get $plan layers]]]
}

# The footprint is the pad of the lowest layer. Each contact or via region
# sits inside its lower pad by that layer's endcap rule on every side, and
# each metal pad sits 20 nm inside the footprint, which gives every cut the
# endcap enclosure on all four sides. Returns the layers and the regions to
# paint, relative to the footprint, after checking every layer's rules.
proc shiprim::stack_plan {procname from to width height} {
    variable metal_inset
    set metals [metal_layers]
    if {$from in $metals} {
        if {[lsearch $metals $from] >= [lsearch $metals $to]} {
            error "$procname: parameter -to $to must lie above -from $from"
        }
        set first_metal $from
        set inset 0
    } else {
        set first_metal metal1
        set inset $metal_inset
    }
    set top [lsearch $metals $to]
    set bottom [lsearch $metals $first_metal]
    set layers {}
    set regions {}

    # contact from diffusion or poly
    if {$from ni $metals} {
        set encl [expr {$from eq "poly" ? [rule_nm Cnt_d] : [rule_nm Cnt_c]}]
        set least [expr {[rule_nm Cnt_a] + 2 * $encl}]
        at_least $procname -width $width $least "one contact inside the $from pad"
        at_least $procname -height $height $least "one contact inside the $from pad"
        if {$from in {psd nsd ndiff pdiff}} {
            at_least $procname -width $width [rule_nm Act_a] "Act.a"
            at_least $procname -height $height [rule_nm Act_a] "Act.a"
        }
        lappend layers $from [contact_type $from]
        lappend regions [list $from 0 0 $width $height]
        lappend regions [list [contact_type $from] $encl $encl [expr {$width - $encl}] [expr {$height - $encl}]]
    }

    # metals and the vias between them
    set border [nm $shiprim::via_border]
    for {set i $bottom} {$i <= $top} {incr i} {
        set metal [lindex $metals $i]
        set least_width [expr {$i == 0 ? [rule_nm M1_a] : [rule_nm Mn_a]}]
        set least_area [expr {$i == 0 ? $shiprim::rule(M1_d) : $shiprim::rule(Mn_d)}]
        set mw [expr {$width - 2 * $inset}]
        set mh [expr {$height - 2 * $inset}]
        at_least $procname -width $mw $least_width "$metal width"
        at_least $procname -height $mh $least_width "$metal width"
        if {$mw * $mh / 1.0e6 < $least_area - 1e-9} {
            error [format "%s: parameter -width by -height %.3f by %.3f um leaves %.4f um2 of %s, below the minimum area %.3f um2" \
                $procname [expr {$width / 1000.0}] [expr {$height / 1000.0}] \
                [expr {$mw * $mh / 1.0e6}] $metal $least_area]
        }
        lappend layers $metal
        lappend regions [list $metal $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]]
        if {$i < $top} {
            set cut [expr {$i == 0 ? [rule_nm V1_a] : [rule_nm Vn_a]}]
            set endcap [expr {$i == 0 ? [rule_nm V1_c1] : [rule_nm Vn_c1]}]
            set vin [expr {$inset + $endcap}]
            set least [expr {$cut + 2 * $border + 2 * $vin}]
            at_least $procname -width $width $least "one [via_type $metal] cut"
            at_least $procname -height $height $least "one [via_type $metal] cut"
            lappend layers [via_type $metal]
            lappend regions [list [via_type $metal] $vin $vin [expr {$width - $vin}] [expr {$height - $vin}]]
        }
    }
    return [dict create layers $layers regions $regions top $to]
}

proc shiprim::contact_type {from} {
    variable stack_contacts
    return [dict get $stack_contacts $from]
}

proc shiprim::draw_stack {plan x y width height from net} {
    if {$from eq "nsd"} {
        set e [rule_nm NW_e]
        fill nwell [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $width + $e}] [expr {$y + $height + $e}]
    }
    set top [dict get $plan top]
    foreach region [dict get $plan regions] {
        lassign $region type x0 y0 x1 y1
        set drawn [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
        fill $type {*}$drawn
        if {$type eq $top} {
            set rect $drawn
        }
    }
    set terminals [dict create]
    if {$net ne ""} {
        label_rect $net $top $rect
        dict set terminals $net [list [list $top $rect]]
    }
    return $terminals
}
