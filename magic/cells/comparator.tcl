set ports {clock vref sense decision VIN VSS}

# SIZES
# Every size comes from the schematic, through the netlist that xschem
# writes, so the two views cannot drift apart.
proc read_schematic {path} {
    set channel [open $path]
    set devices [dict create]
    foreach line [split [read $channel] \n] {
        if {![regexp {^X(\S+)\s.*\ssg13_lv_[np]mos\s} $line -> name]} {
            continue
        }
        foreach key {w l ng} {
            if {![regexp "\\s$key=(\[0-9.\]+)u?\\s" "$line " -> value]} {
                error "comparator: device $name in $path has no $key"
            }
            dict set devices $name $key $value
        }
    }
    close $channel
    if {[dict size $devices] == 0} {
        error "comparator: no device in $path"
    }
    return $devices
}

set devices [read_schematic [file join $out netlist comparator.spice]]

# The finger width and count of a device, or of two that must be equal.
proc fingers {args} {
    foreach name $args {
        if {![dict exists $::devices $name]} {
            error "comparator: the schematic has no device $name"
        }
    }
    set first [dict get $::devices [lindex $args 0]]
    foreach name $args {
        if {[dict get $::devices $name] ne $first} {
            error "comparator: $name differs from [lindex $args 0] in the schematic"
        }
    }
    dict with first {}
    return [list [expr {double($w) / $ng}] $ng $l]
}

proc row_size {kind args} {
    lassign [fingers {*}$args] w ng l
    if {$kind eq "pair"} {
        return [list w $w units [expr {$ng / 2}] l $l]
    }
    return [list w $w nf $ng l $l]
}

set size [dict create \
    pair [row_size pair Mreference Msense] \
    second [row_size pair Minput1 Minput2] \
    tail [row_size row Mtail] \
    stop [row_size row Mstop1 Mstop2] \
    latch_n [row_size row Mlatchn1 Mlatchn2] \
    latch_p [row_size row Mlatchp1 Mlatchp2] \
    tail2 [row_size row Mtail2a Mtail2b] \
    reset [row_size row Mresetdp Mresetdn]]

proc size_of {group key} {
    return [dict get $::size $group $key]
}

# Each logic column as {name input output nmos pmos}, left to right, with
# each device as {w nf}, or empty where the column has no device of that
# type. The decision latch is a set PMOS, a clear NMOS with the inverter
# that drives it, and two small inverters that hold the state.
set columns {}
foreach {name input output nmos pmos} {
    buffer1         o1        ob1       Mbuffer1n Mbuffer1p
    set             ob1       decision  -         Mset
    hold1           decisionb decision  Mholdn1   Mholdp1
    hold2           decision  decisionb Mholdn2   Mholdp2
    clear           clear     decision  Mclear    -
    clear_inverter  ob2       clear     Mclearn   Mclearp
    buffer2         o2        ob2       Mbuffer2n Mbuffer2p
    clock_inverter  clock     clockb    Mclockn   Mclockp
} {
    set shapes {}
    foreach device [list $nmos $pmos] {
        lappend shapes [expr {$device eq "-" ? {} : [lrange [fingers $device] 0 1]}]
    }
    lappend columns [list $name $input $output {*}$shapes]
}

# WIRING
# Metal2 rails come from the primitives. Jumpers are vertical Metal3,
# bars are Metal4 in either direction. A jumper gets a Via2 where it
# crosses a rail of its own net and a Via3 where it crosses a bar of its
# own net, so bars are drawn before the jumpers that land on them.
namespace eval wiring {
    variable rails {}
    variable bars {}
    variable width 300
}

proc wiring::to_nm {rect} {
    lmap v $rect {shiprim::nm $v}
}

proc wiring::add {result} {
    variable rails
    dict for {net pieces} [dict get $result terminals] {
        foreach piece $pieces {
            lassign $piece layer rect
            dict lappend rails $net [list $layer [to_nm $rect]]
        }
    }
    return $result
}

proc wiring::cut {via x0 y0 x1 y1} {
    set c [shiprim::rule_nm Vn_c1]
    shiprim::fill $via [expr {$x0 + $c}] [expr {$y0 + $c}] [expr {$x1 - $c}] [expr {$y1 - $c}]
}

# A Metal4 bar from x0 y0 to x1 y1, one of which must match.
proc wiring::bar {net x0 y0 x1 y1} {
    variable bars
    variable width
    set h [expr {$width / 2}]
    if {$y0 == $y1} {
        set r [list [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]]
    } elseif {$x0 == $x1} {
        set r [list [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]]
    } else {
        error "wiring: bar of $net is neither horizontal nor vertical"
    }
    shiprim::fill metal4 {*}$r
    dict lappend bars $net $r
}

proc wiring::jumper {net x y0 y1} {
    variable rails
    variable bars
    variable width
    set h [expr {$width / 2}]
    set jx0 [expr {$x - $h}]
    set jx1 [expr {$x + $h}]
    set jy0 [expr {min($y0, $y1)}]
    set jy1 [expr {max($y0, $y1)}]
    set space [shiprim::rule_nm M3_b]
    shiprim::fill metal3 $jx0 $jy0 $jx1 $jy1
    set landed 0
    dict for {other pieces} $rails {
        foreach piece $pieces {
            lassign $piece layer r
            lassign $r rx0 ry0 rx1 ry1
            if {$layer eq "metal3" && $other ne $net && $rx0 < $jx1 + $space && $rx1 > $jx0 - $space
                    && $ry0 < $jy1 + $space && $ry1 > $jy0 - $space} {
                error "wiring: jumper of $net at $x comes within [expr {$space / 1000.0}] um of Metal3 of $other"
            }
            if {$layer eq "metal3" && $other eq $net && $rx0 < $jx1 && $rx1 > $jx0 && $ry0 < $jy1 && $ry1 > $jy0} {
                incr landed
            } elseif {$layer eq "metal3" && $other eq $net && $rx0 < $jx1 + $space && $rx1 > $jx0 - $space
                    && $ry0 < $jy1 + $space && $ry1 > $jy0 - $space} {
                error "wiring: jumper of $net at $x leaves a notch under [expr {$space / 1000.0}] um to its own Metal3"
            }
            if {$other eq $net && $layer eq "metal2" && $rx0 <= $jx0 && $rx1 >= $jx1 && $ry0 >= $jy0 && $ry1 <= $jy1} {
                cut via2 $jx0 $ry0 $jx1 $ry1
                incr landed
            }
        }
    }
    if {[dict exists $bars $net]} {
        foreach r [dict get $bars $net] {
            lassign $r bx0 by0 bx1 by1
            if {$bx0 <= $jx0 && $bx1 >= $jx1 && $by0 >= $jy0 && $by1 <= $jy1} {
                cut via3 $jx0 $by0 $jx1 $by1
                incr landed
            }
        }
    }
    if {$landed < 2} {
        error "wiring: jumper of $net at $x joins $landed pieces"
    }
    dict lappend rails $net [list metal3 [list $jx0 $jy0 $jx1 $jy1]]
}

# A Metal2 piece that joins or extends rails at one level. Ends that meet
# already need none.
proc wiring::rail {net x0 y x1} {
    variable rails
    if {$x0 == $x1} {
        return
    }
    set h 150
    set r [list [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]]
    shiprim::fill metal2 {*}$r
    dict lappend rails $net [list metal2 $r]
}

proc wiring::box {result} {
    to_nm [dict get $result bbox]
}

# One of a placed group's pieces of a net on a layer, in nm, counted from
# the lowest (axis 1) or the leftmost (axis 0).
proc wiring::piece {result net layer axis index} {
    set pieces [lsearch -all -inline -index 0 [dict get $result terminals $net] $layer]
    to_nm [lindex [lsort -real -index [list 1 $axis] $pieces] $index 1]
}

# WIRING HELPERS
# The y of the centre of a net's rail, by level from the lowest.
proc rail_y {result net {index 0}} {
    lassign [wiring::piece $result $net metal2 1 $index] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2}]
}

proc top_rail_y {result net} {
    return [rail_y $result $net end]
}

proc strap_x {result net {index 0}} {
    lassign [wiring::piece $result $net metal3 0 $index] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2}]
}

# The x extent of a net's rail, the lowest first.
proc rail_span {result net {index 0}} {
    lassign [wiring::piece $result $net metal2 1 $index] x0 y0 x1 y1
    return [list $x0 $x1]
}

# A jumper that lands on every given y.
proc join_at {net x args} {
    set ys [lsort -integer $args]
    wiring::jumper $net $x [expr {[lindex $ys 0] - 150}] [expr {[lindex $ys end] + 150}]
}

# Metal2 that joins two rails at one level, from the end of one to the
# start of the other.
proc bridge {net left right {index 0}} {
    set y [rail_y $left $net $index]
    if {$y != [rail_y $right $net $index]} {
        error "comparator: rails of $net to bridge lie at different heights"
    }
    lassign [rail_span $left $net] l0 l1
    lassign [rail_span $right $net] r0 r1
    wiring::rail $net $l1 $y $r0
}

# PLACEMENT
# A group is drawn once in a scratch cell to learn its size, then placed.
proc measured {primitive args} {
    set here [cellname list self]
    load comparator_measure -silent
    set result [shiprim::$primitive {*}$args]
    load $here -silent
    cellname delete comparator_measure
    return $result
}

proc extent {result} {
    lassign [wiring::box $result] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc measure {primitive args} {
    extent [measured $primitive {*}$args]
}

proc place {x y primitive args} {
    set result [shiprim::$primitive -x [shiprim::um $x] -y [shiprim::um $y] {*}$args]
    return [wiring::add $result]
}

proc row_args {group} {
    set args [list -w [size_of $group w] -l [size_of $group l]]
    if {[dict exists $::size $group units]} {
        lappend args -units [size_of $group units]
    } else {
        lappend args -nf [size_of $group nf]
    }
    return $args
}

proc on_grid {value} {
    set g [shiprim::grid_nm]
    return [expr {int(round(double($value) / $g)) * $g}]
}

set row_gap 700
set ring_width 0.6
set lane 1000
set stop_lane 360
set tail2_lane 2200

proc group_args {group type} {
    return [concat -type $type [row_args $group]]
}

# CORE NMOS
# From the bottom, the tail stack, the input pair, the second-stage inputs
# and the latch NMOS, all on one centre line. The dp and dn jumpers run at
# the centre plus or minus one lane. The o1 and o2 jumpers run down from the
# latch PMOS straps to the logic, and each stop ends one stop lane outside
# them, so that its jumpers clear them.
set pair_args [concat [group_args pair nmos] -dummies 1 -gate_a vref -gate_b sense \
    -drain_a dp -drain_b dn -source tail]
set second_args [concat [group_args second nmos] -dummies 1 -gate_a dp -gate_b dn \
    -drain_a o1 -drain_b o2 -source VSS]
set latch_n_args [concat [group_args latch_n nmos] -dummies 1 -out_p o1 -out_n o2 -common VSS]
set latch_p_args [concat [group_args latch_p pmos] -dummies 1 -out_p o1 -out_n o2 -common tail2]
set tail_args [concat [group_args tail nmos] -dummies 0 -gate clock -drain tail -source st1]
set stop1_args [concat [group_args stop nmos] -dummies 0 -gate ob1 -drain st1 -source st2]
set stop2_args [concat [group_args stop nmos] -dummies 0 -gate ob2 -drain st2 -source VSS]
set reset1_args [concat [group_args reset pmos] -dummies 0 -gate clock -drain dp -source VIN]
set reset2_args [concat [group_args reset pmos] -dummies 0 -gate clock -drain dn -source VIN]
set tail2a_args [concat [group_args tail2 pmos] -dummies 0 -gate clockb -drain tail2 -source VIN]

lassign [measure common_centroid_pair {*}$pair_args] pair_w pair_h
lassign [measure common_centroid_pair {*}$second_args] second_w second_h
lassign [measure cross_coupled_latch {*}$latch_n_args] latch_n_w latch_n_h
set latch_p_shape [measured cross_coupled_latch {*}$latch_p_args]
lassign [extent $latch_p_shape] latch_p_w latch_p_h
lassign [measure mos {*}$tail_args] tail_w tail_h
lassign [measure mos {*}$stop1_args] stop_w stop_h
lassign [measure mos {*}$reset1_args] reset_w reset_h
lassign [measure mos {*}$tail2a_args] tail2_w tail2_h
set centre [on_grid [expr {max($pair_w, $latch_p_w) / 2}]]
proc centred {width {offset 0}} {
    return [on_grid [expr {$::centre + $offset - $width / 2}]]
}

set latch_p_x [centred $latch_p_w]
set x_o1 [expr {$latch_p_x + [strap_x $latch_p_shape o1]}]
set x_o2 [expr {$latch_p_x + [strap_x $latch_p_shape o2]}]
set y 0
set stop1_row [place [expr {$x_o1 - $stop_lane - $stop_w}] $y mos {*}$stop1_args]
set stop2_row [place [expr {$x_o2 + $stop_lane}] $y mos {*}$stop2_args]
set x_ob1 [on_grid [expr {$x_o1 - $stop_lane - $stop_w / 2}]]
set x_ob2 [on_grid [expr {$x_o2 + $stop_lane + $stop_w / 2}]]
# The tail device sits one gap higher than the stops, so that its gate rail
# can run left over their diffusion to the clock jumper.
set tail_row [place [centred $tail_w] [expr {$y + $row_gap}] mos {*}$tail_args]
set row1_top [expr {max($stop_h, $tail_h + $row_gap)}]
set y [expr {$row1_top + 1600}]
set pair_row [place [centred $pair_w] $y common_centroid_pair {*}$pair_args]
set y [expr {$y + $pair_h + $row_gap}]
set second_row [place [centred $second_w] $y common_centroid_pair {*}$second_args]
set y [expr {$y + $second_h + $row_gap}]
set latch_n_row [place [centred $latch_n_w] $y cross_coupled_latch {*}$latch_n_args]
set nmos_top [expr {$y + $latch_n_h}]

# CORE PMOS
# The resets sit right above the ring gap, either side of the centre under
# the dp and dn jumpers, so that those stay short. The latch PMOS follows,
# and then one half of the second-stage tail on each side of the centre.
set y [expr {$nmos_top + 3000}]
set reset1_row [place [centred $reset_w -$lane] $y mos {*}$reset1_args]
set reset2_row [place [centred $reset_w $lane] $y mos {*}$reset2_args]
set y [expr {$y + $reset_h + $row_gap}]
set latch_p_row [place $latch_p_x $y cross_coupled_latch {*}$latch_p_args]
set y [expr {$y + $latch_p_h + $row_gap}]
set tail2a_row [place [centred $tail2_w -$tail2_lane] $y mos {*}$tail2a_args]
set tail2b_row [place [centred $tail2_w $tail2_lane] $y mos {*}$tail2a_args]

# LOGIC
# Below the tail stack, so that ob1 and ob2 stay short: the NMOS in a band
# inside the core's p-tap ring, and the PMOS in a band of its own below
# that. Within a band the devices line up at the top, so that their
# outermost rails, VIN or VSS, join from column to column. A column's input
# jumper runs 150 nm from the left end of its rails and its output jumper
# 660 nm, which both one-finger and two-finger rows hold. The gap above the
# NMOS band holds the bars to the core, the gap between the bands those of
# the decision latch.
set in_offset 150
set out_offset 660
set column_gap 450
set column_x [dict create]
set column_width [dict create]
foreach column $columns {
    lassign $column name input output nmos pmos
    set n_w 0
    set n_h 0
    set p_w 0
    set p_h 0
    if {$nmos ne ""} {
        lassign $nmos wn nfn
        lassign [measure mos -type nmos -w $wn -l 0.13 -nf $nfn -dummies 0 -gate a -drain b -source c] n_w n_h
    }
    if {$pmos ne ""} {
        lassign $pmos wp nfp
        lassign [measure mos -type pmos -w $wp -l 0.13 -nf $nfp -dummies 0 -gate a -drain b -source c] p_w p_h
    }
    set well [shiprim::rule_nm NW_c]
    dict set column_width $name [expr {max($n_w, $p_w - 2 * $well)}]
    dict set column_height $name [list $n_h $p_h]
}
# The first column's input jumper continues the o1 jumper of the core.
set x [expr {$x_o1 - $in_offset}]
set logic_p_h 0
set logic_n_h 0
foreach column $columns {
    lassign $column name input
    # The o2 jumper from the core continues as the input jumper of its
    # buffer, or keeps clear of it.
    if {$input eq "o2"} {
        if {$x + $in_offset <= $x_o2} {
            set x [expr {$x_o2 - $in_offset}]
        } elseif {$x + $in_offset < $x_o2 + 510} {
            set x [expr {$x_o2 + 510 - $in_offset}]
        }
    }
    dict set column_x $name $x
    lassign [dict get $column_height $name] n_h p_h
    set logic_p_h [expr {max($logic_p_h, $p_h)}]
    set logic_n_h [expr {max($logic_n_h, $n_h)}]
    incr x [expr {[dict get $column_width $name] + $column_gap}]
}
set logic_n_top -3900
set logic_n_bottom [expr {$logic_n_top - $logic_n_h}]
set logic_p_top [expr {$logic_n_bottom - 3300}]
set column_row [dict create]
foreach column $columns {
    lassign $column name input output nmos pmos
    lassign [dict get $column_height $name] n_h p_h
    set x [dict get $column_x $name]
    set well [shiprim::rule_nm NW_c]
    set n {}
    set p {}
    if {$nmos ne ""} {
        lassign $nmos wn nfn
        set n [place $x [expr {$logic_n_top - $n_h}] mos -type nmos -w $wn -l 0.13 -nf $nfn \
            -dummies 0 -gate $input -drain $output -source VSS]
    }
    if {$pmos ne ""} {
        lassign $pmos wp nfp
        set p [place [expr {$x - $well}] [expr {$logic_p_top - $p_h}] mos -type pmos -w $wp -l 0.13 -nf $nfp \
            -dummies 0 -gate $input -drain $output -source VIN]
    }
    dict set column_row $name [list $n $p]
}

# RINGS
proc union {results} {
    set box {}
    foreach result $results {
        lassign [wiring::box $result] x0 y0 x1 y1
        if {$box eq ""} {
            set box [list $x0 $y0 $x1 $y1]
        } else {
            lassign $box a0 b0 a1 b1
            set box [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
        }
    }
    return $box
}

set logic_n_rows {}
set logic_p_rows {}
foreach name [dict keys $column_row] {
    lassign [dict get $column_row $name] n p
    if {$n ne ""} {
        lappend logic_n_rows $n
    }
    if {$p ne ""} {
        lappend logic_p_rows $p
    }
}
set core_n_box [union [concat [list $stop1_row $stop2_row $tail_row $pair_row $second_row $latch_n_row] $logic_n_rows]]
# The ring leaves a lane left of the stops for a ground jumper.
lset core_n_box 0 [expr {[lindex $core_n_box 0] - 700}]
set core_p_box [union [list $latch_p_row $reset1_row $reset2_row $tail2a_row $tail2b_row]]
set logic_p_box [union $logic_p_rows]
set clearance [shiprim::ring_clearance]

# The PMOS rows of each ring share one well that fills its opening.
foreach box [list $core_p_box $logic_p_box] {
    lassign $box x0 y0 x1 y1
    shiprim::fill nwell [expr {$x0 - $clearance}] [expr {$y0 - $clearance}] [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]
    shiprim::nwell_ring -around [shiprim::rect_um $box] -ring $ring_width -net VIN
}
shiprim::ptap_ring -around [shiprim::rect_um $core_n_box] -ring $ring_width -net VSS

# A via stack on the middle of a ring side, from its Metal1 up to the given
# metal, centred at the given x (top and bottom sides) or y (left and right).
proc ring_tap {net box side at {metal metal3}} {
    lassign $box x0 y0 x1 y1
    set c [shiprim::ring_clearance]
    set r [shiprim::nm $::ring_width]
    set m 20
    set size [expr {$r - 2 * $m}]
    switch $side {
        bottom {set sx [expr {$at - $size / 2}]; set sy [expr {$y0 - $c - $r + $m}]}
        top {set sx [expr {$at - $size / 2}]; set sy [expr {$y1 + $c + $m}]}
        left {set sx [expr {$x0 - $c - $r + $m}]; set sy [expr {$at - $size / 2}]}
        right {set sx [expr {$x1 + $c + $m}]; set sy [expr {$at - $size / 2}]}
    }
    wiring::add [shiprim::via_stack -x [shiprim::um $sx] -y [shiprim::um $sy] \
        -width [shiprim::um $size] -height [shiprim::um $size] -from metal1 -to $metal -net $net]
    return [list [expr {$sx + $size / 2}] [expr {$sy + $size / 2}]]
}

# WIRING
set y_st1 [expr {$row1_top + 450}]
set y_st2 [expr {$row1_top + 1100}]
set bar_y [dict create]
foreach net {clockb clock o1 o2 ob1 ob2} k {0 1 2 3 4 5} {
    dict set bar_y $net [expr {$logic_n_top + 300 + 600 * $k}]
}
foreach net {decision decisionb clear} k {0 1 2} {
    dict set bar_y $net [expr {$logic_p_top + 750 + 600 * $k}]
}
set x_dp [expr {$centre - $lane}]
set x_dn [expr {$centre + $lane}]
# A stop's jumper runs below its row only, so it may move onto a logic
# jumper of its own net that would otherwise leave a notch beside it.
foreach net {ob1 ob2} row [list $stop1_row $stop2_row] {
    lassign [rail_span $row $net] r0 r1
    foreach column $columns {
        lassign $column name input output
        set x [dict get $column_x $name]
        foreach {track_net track_x} [list $input [expr {$x + $in_offset}] $output [expr {$x + $out_offset}]] {
            set apart [expr {abs($track_x - [set x_$net])}]
            if {$track_net eq $net && $apart > 0 && $apart < 510 && $track_x - 150 >= $r0 && $track_x + 150 <= $r1} {
                set x_$net $track_x
            }
        }
    }
}
set x_clock [expr {min([lindex $core_n_box 0], [lindex $core_p_box 0], [lindex $logic_p_box 0]) - 2000}]
set x_clockb [expr {max([lindex $core_n_box 2], [lindex $core_p_box 2], [lindex $logic_p_box 2]) + 2000}]
set x_vin [expr {$x_clockb + 700}]
lassign [rail_span $tail_row clock] tail_x0 tail_x1
lassign [rail_span $tail2a_row clockb] - tail2a_x1
lassign [rail_span $tail2b_row clockb] tail2b_x0 tail2b_x1

# rail extensions and bridges
wiring::rail clock [expr {$x_clock - 150}] [rail_y $tail_row clock] $tail_x0
bridge clock $reset1_row $reset2_row
wiring::rail clock [expr {$x_clock - 150}] [rail_y $reset1_row clock] [lindex [rail_span $reset1_row clock] 0]
wiring::rail o1 [expr {$x_o1 - 150}] [rail_y $second_row o1] [lindex [rail_span $second_row o1] 0]
wiring::rail o2 [lindex [rail_span $second_row o2] 1] [rail_y $second_row o2] [expr {$x_o2 + 150}]
wiring::rail o1 [expr {$x_o1 - 150}] [rail_y $latch_n_row o1] [lindex [rail_span $latch_n_row o1] 0]
wiring::rail o2 [lindex [rail_span $latch_n_row o2] 1] [rail_y $latch_n_row o2] [expr {$x_o2 + 150}]
bridge VIN $reset1_row $reset2_row
bridge clockb $tail2a_row $tail2b_row
wiring::rail clockb $tail2b_x1 [rail_y $tail2b_row clockb] [expr {$x_clockb + 150}]
set names [dict keys $column_row]
foreach band {0 1} {
    set band_rows {}
    foreach name $names {
        set row [lindex [dict get $column_row $name] $band]
        if {$row ne ""} {
            lappend band_rows $row
        }
    }
    foreach a [lrange $band_rows 0 end-1] b [lrange $band_rows 1 end] {
        foreach net [dict keys [dict get $a terminals]] {
            if {[dict exists $b terminals $net] && [rail_y $a $net] == [rail_y $b $net]} {
                bridge $net $a $b
            }
        }
    }
}

# supplies to the ring sides
proc side_feed {net row box side} {
    set y [top_rail_y $row $net]
    lassign [ring_tap $net $box $side $y metal2] x
    lassign [rail_span $row $net] x0 x1
    if {$side eq "left"} {
        wiring::rail $net $x $y $x0
    } else {
        wiring::rail $net $x1 $y $x
    }
}
side_feed VIN $tail2a_row $core_p_box left
side_feed VIN $tail2b_row $core_p_box right
side_feed VIN $reset1_row $core_p_box left
side_feed VIN $reset2_row $core_p_box right
side_feed VSS $stop2_row $core_n_box right
set first [dict get $column_row [lindex $names 0]]
set last [dict get $column_row [lindex $names end]]
side_feed VIN [lindex $first 1] $logic_p_box left
side_feed VIN [lindex $last 1] $logic_p_box right
side_feed VSS [lindex $first 0] $core_n_box left
side_feed VSS [lindex $last 0] $core_n_box right

# The two n-well rings share no well, so a Metal3 jumper outside the rings
# joins their right sides.
foreach box [list $logic_p_box $core_p_box] {
    set y [on_grid [expr {([lindex $box 1] + [lindex $box 3]) / 2}]]
    lassign [ring_tap VIN $box right $y metal2] x
    wiring::rail VIN $x $y [expr {$x_vin + 150}]
    lappend supply_y $y
}
join_at VIN $x_vin {*}$supply_y

# bars
set bar_x [dict create \
    ob1 [list $x_ob1] ob2 [list $x_ob2] o1 [list $x_o1] o2 [list $x_o2] clock [list $x_clock] \
    clockb [list $x_clockb]]
foreach column $columns {
    lassign $column name input output
    set x [dict get $column_x $name]
    dict lappend bar_x $input [expr {$x + $in_offset}]
    dict lappend bar_x $output [expr {$x + $out_offset}]
}
# A net whose jumpers all share one x needs no bar.
dict for {net xs} $bar_x {
    set xs [lsort -integer $xs]
    set y [dict get $bar_y $net]
    if {[lindex $xs 0] != [lindex $xs end]} {
        wiring::bar $net [lindex $xs 0] $y [lindex $xs end] $y
    }
}
set x_tail [expr {$tail_x0 + 150}]
set x_st1_tail [expr {$tail_x1 - 150}]
lassign [rail_span $stop1_row st1] stop1_x0 stop1_x1
lassign [rail_span $stop2_row st2] stop2_x0 stop2_x1
set x_st1_stop [expr {$stop1_x0 + 150}]
set x_st2_stop1 [expr {$stop1_x1 - 150}]
set x_st2_stop2 [expr {$stop2_x0 + 150}]
wiring::bar st1 $x_st1_tail $y_st1 $x_st1_stop $y_st1
wiring::bar st2 $x_st2_stop1 $y_st2 $x_st2_stop2 $y_st2
lassign [ring_tap VSS $core_n_box top $centre] - tap_vss_top

# jumpers of the tail stack
join_at tail $x_tail [rail_y $tail_row tail] [rail_y $pair_row tail]
join_at st1 $x_st1_tail [rail_y $tail_row st1] $y_st1
join_at st1 $x_st1_stop [rail_y $stop1_row st1] $y_st1
join_at st2 $x_st2_stop1 [rail_y $stop1_row st2] $y_st2
join_at st2 $x_st2_stop2 [rail_y $stop2_row st2] $y_st2

# jumpers of the core
set y_pair_drain [rail_y $pair_row dp]
set y_reset_drain [rail_y $reset1_row dp]
join_at dp $x_dp $y_pair_drain [rail_y $second_row dp] $y_reset_drain
join_at dn $x_dn $y_pair_drain [rail_y $pair_row dn] [rail_y $second_row dn] $y_reset_drain
set y_latch_top [top_rail_y $latch_p_row tail2]
join_at o1 $x_o1 [dict get $bar_y o1] $y_latch_top
join_at o2 $x_o2 [dict get $bar_y o1] $y_latch_top
join_at VSS $centre [top_rail_y $second_row VSS] [rail_y $latch_n_row VSS]
join_at VSS $centre [top_rail_y $latch_n_row VSS] $tap_vss_top
join_at ob1 $x_ob1 [rail_y $stop1_row ob1] [dict get $bar_y ob1]
join_at ob2 $x_ob2 [rail_y $stop2_row ob2] [dict get $bar_y ob2]
join_at clock $x_clock [rail_y $tail_row clock] [rail_y $reset1_row clock] [dict get $bar_y clock]
foreach row [list $tail2a_row $tail2b_row] x [list [expr {$tail2a_x1 - 500}] [expr {$tail2b_x0 + 500}]] {
    join_at tail2 $x [top_rail_y $latch_p_row tail2] [rail_y $row tail2]
}
join_at clockb $x_clockb [rail_y $tail2b_row clockb] [dict get $bar_y clockb]

# ground straps
# Through the ring alone, the stops and the logic would sit about 90 Ohm
# from the second stage's ground, which degenerates the first stage and
# slows the buffers. A jumper inside each side of the ring joins them to
# the ground rails of the second stage and the latch NMOS, which are
# extended to it.
set x_ground_left [expr {[lindex $core_n_box 0] + 150}]
set x_ground_right [expr {[lindex [wiring::box $stop2_row] 2] + 150 + [shiprim::rule_nm M3_b]}]
set ground_ys {}
foreach row [list $second_row $latch_n_row] {
    foreach piece [lsearch -all -inline -index 0 [dict get $row terminals VSS] metal2] {
        lassign [wiring::to_nm [lindex $piece 1]] r0 ry0 r1 ry1
        set y [expr {($ry0 + $ry1) / 2}]
        wiring::rail VSS [expr {$x_ground_left - 150}] $y $r0
        wiring::rail VSS $r1 $y [expr {$x_ground_right + 150}]
        lappend ground_ys $y
    }
}
join_at VSS $x_ground_left [top_rail_y [lindex [dict get $column_row [lindex $names 0]] 0] VSS] {*}$ground_ys
join_at VSS $x_ground_right [top_rail_y $stop2_row VSS] {*}$ground_ys

# jumpers of the logic
foreach column $columns {
    lassign $column name input output
    set x [dict get $column_x $name]
    set rows [lsearch -all -inline -not [dict get $column_row $name] {}]
    foreach net [list $input $output] offset [list $in_offset $out_offset] {
        set ys [list [dict get $bar_y $net]]
        foreach row $rows {
            lappend ys [rail_y $row $net]
        }
        join_at $net [expr {$x + $offset}] {*}$ys
    }
}
