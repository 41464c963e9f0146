set ports {clock vref sense decision trim0 trim1 trim2 trim3 trim4 trim5 calibrate VIN VSS}

# SIZES
# Every size and every connection comes from the schematic, through the
# netlist that xschem writes, so the two views cannot drift apart.
proc read_schematic {path} {
    set channel [open $path]
    set devices [dict create]
    foreach line [split [read $channel] \n] {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np])mos\s} $line -> name d g s b kind]} {
            continue
        }
        foreach key {w l ng} {
            if {![regexp "\\s$key=(\[0-9.\]+)u?\\s" "$line " -> value]} {
                error "comparator: device $name in $path has no $key"
            }
            dict set devices $name $key $value
        }
        dict set devices $name nets [list $d $g $s]
        dict set devices $name type ${kind}mos
    }
    close $channel
    if {[dict size $devices] == 0} {
        error "comparator: no device in $path"
    }
    return $devices
}

set devices [read_schematic [file join $out netlist comparator.spice]]

proc device {name key} {
    if {![dict exists $::devices $name]} {
        error "comparator: the schematic has no device $name"
    }
    return [dict get $::devices $name $key]
}

# The finger width and count of a device, or of several that must be equal.
proc fingers {args} {
    foreach name $args {
        device $name w
    }
    set first [lindex $args 0]
    foreach name $args {
        foreach key {w l ng} {
            if {[device $name $key] != [device $first $key]} {
                error "comparator: $name differs from $first in the schematic"
            }
        }
    }
    set w [device $first w]
    set ng [device $first ng]
    return [list [expr {double($w) / $ng}] $ng [device $first l]]
}

# The dp and dn sides match device for device.
foreach {dp dn} {
    Mreference Msense Mlatchn1 Mlatchn2 Mlatchp1 Mlatchp2 Mreseto1 Mreseto2 Mresetdp Mresetdn
    Mbuffer1n Mbuffer2n Mbuffer1p Mbuffer2p Mset Mclear Mcapdpfixed Mcapdnfixed
    Mswitchdpfixed Mswitchdnfixed
} {
    fingers $dp $dn
}
for {set k 0} {$k < 6} {incr k} {
    fingers Mcapdp$k Mcapdn$k
    fingers Mswitchdp$k Mswitchdn$k
}

# ROWS
# A row lists its devices left to right as {name first count}: first is
# d or s, the terminal of the device's leftmost strip, and count the
# fingers drawn there, all of them when left out. Neighbouring devices
# share the strip between them, so their nets must agree there. Every
# device of a row has the same finger width and length.
set drawn [dict create]

proc row_nets {type devices} {
    set strips {}
    set gates {}
    set width ""
    foreach entry $devices {
        lassign $entry name first count
        lassign [fingers $name] w ng l
        if {[device $name type] ne $type} {
            error "comparator: $name is no $type"
        }
        if {$count eq ""} {
            set count $ng
        }
        dict incr ::drawn $name $count
        if {$width eq ""} {
            set width [list $w $l]
        } elseif {$width ne [list $w $l]} {
            error "comparator: $name differs in finger size from its row, [lindex $devices 0 0]"
        }
        lassign [device $name nets] d g s
        set ends [expr {$first eq "d" ? [list $d $s] : [list $s $d]}]
        if {[llength $strips] && [lindex $strips end] ne [lindex $ends 0]} {
            error "comparator: $name does not share a strip with its neighbour in its row"
        }
        if {![llength $strips]} {
            lappend strips [lindex $ends 0]
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend gates $g
            lappend strips [lindex $ends [expr {($i + 1) % 2}]]
        }
    }
    return [list $width $gates $strips]
}

# Nets share a rail level where their spans leave a rail space between
# them; a net alone on its level gets a rail across the row.
proc levels {nets positions} {
    set spans [dict create]
    foreach net $nets x $positions {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set widths {}
    dict for {net span} $spans {
        lappend widths [list $net [expr {[lindex $span 1] - [lindex $span 0]}]]
    }
    set order [lmap item [lsort -integer -decreasing -index 1 $widths] {lindex $item 0}]
    set result {}
    foreach net $order {
        lassign [dict get $spans $net] x0 x1
        set placed 0
        for {set i 0} {$i < [llength $result]} {incr i} {
            set fits 1
            foreach other [lindex $result $i] {
                lassign [dict get $spans $other] o0 o1
                if {$x0 - 1 < $o1 + 1 && $o0 - 1 < $x1 + 1} {
                    set fits 0
                }
            }
            if {$fits} {
                lset result $i [concat [lindex $result $i] [list $net]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend result [list $net]
        }
    }
    return $result
}

# A row drawn with draw_row at x y (nm), its devices as for row_nets.
proc device_row {x y type devices {options {}}} {
    lassign [row_nets $type $devices] width gates strips
    lassign $width w l
    set nf [llength $gates]
    set top [levels $strips [lmap j [lseq 0 $nf] {expr {$j * 2}}]]
    set bottom [lmap net [lsort -unique $gates] {list $net}]
    if {[dict exists $options separate]} {
        set nets [lsort -unique $strips]
        set supplies [lsearch -all -inline -regexp $nets {^(VSS|VIN)$}]
        set top [lmap net [concat [lsearch -all -inline -not -regexp $nets {^(VSS|VIN)$}] $supplies] {list $net}]
        dict unset options separate
    }
    set tied {}
    foreach net $gates {
        if {$net in $strips} {
            lappend tied $net
        }
    }
    dict set options tied $tied
    if {![dict exists $options top_clear]} {
        dict set options top_clear 150
    }
    set row [shiprim::draw_row $type $x $y [shiprim::nm $w] [shiprim::nm $l] 0 \
        $gates $strips $top $bottom {} 0 {} $options]
    return [shiprim::row_result $row {} {}]
}

proc lseq {from to} {
    set values {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend values $i
    }
    return $values
}

# WIRING
# Metal2 rails come from the rows. Jumpers are vertical Metal3, bars are
# horizontal Metal4. A jumper gets a Via2 where it crosses a rail of its
# own net and a Via3 where it crosses a bar of its own net, so bars are
# drawn before the jumpers that land on them.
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

proc wiring::bar {net x0 y0 x1 y1} {
    variable bars
    variable width
    set h [expr {$width / 2}]
    set r [list [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]]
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
    set spans {}
    dict for {other pieces} $rails {
        foreach piece $pieces {
            lassign $piece layer r
            lassign $r rx0 ry0 rx1 ry1
            if {$layer eq "metal3" && $other ne $net && $rx0 < $jx1 + $space && $rx1 > $jx0 - $space
                    && $ry0 < $jy1 + $space && $ry1 > $jy0 - $space} {
                error "wiring: jumper of $net at $x comes within [expr {$space / 1000.0}] um of Metal3 of $other"
            }
            if {$other eq $net && $layer eq "metal2" && $rx0 <= $jx0 && $rx1 >= $jx1 && $ry0 >= $jy0 && $ry1 <= $jy1} {
                lappend spans [list $ry0 $ry1]
                incr landed
            }
        }
    }
    # Pieces that overlap or abut take one cut, which keeps V2.b.
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span s0 s1
        if {[llength $merged] && $s0 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $s1)}]
        } else {
            lappend merged $span
        }
    }
    foreach span $merged {
        cut via2 $jx0 [lindex $span 0] $jx1 [lindex $span 1]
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

# A Metal2 piece that extends a rail at one level.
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

# ROUTING
# Each net gets one jumper that lands on all its rails, each rail extended
# along its level to reach it, at the place that needs the least Metal2.
# Where no such place is free, the rails split into a left and a right
# group, each with a jumper, and a bar joins the two.
namespace eval route {
    variable step 50
    variable reach 4000
}

# Whether rect keeps the spacing to the metal of other nets, and to that
# of its own net unless it overlaps it, which would leave a notch.
proc route::clear_of {layer net rect {space 210}} {
    lassign $rect x0 y0 x1 y1
    foreach {other pieces} $::wiring::rails {
        foreach piece $pieces {
            lassign $piece l r
            if {$l ne $layer} {
                continue
            }
            lassign $r rx0 ry0 rx1 ry1
            if {$rx0 < $x1 + $space && $rx1 > $x0 - $space && $ry0 < $y1 + $space && $ry1 > $y0 - $space} {
                if {$other ne $net || !($rx0 <= $x1 && $rx1 >= $x0 && $ry0 <= $y1 && $ry1 >= $y0)} {
                    return 0
                }
            }
        }
    }
    return 1
}

proc route::bar_clear {net rect} {
    lassign $rect x0 y0 x1 y1
    foreach {other pieces} $::wiring::bars {
        if {$other eq $net} {
            continue
        }
        foreach r $pieces {
            lassign $r rx0 ry0 rx1 ry1
            if {$rx0 < $x1 + 210 && $rx1 > $x0 - 210 && $ry0 < $y1 + 210 && $ry1 > $y0 - 210} {
                return 0
            }
        }
    }
    return 1
}

# The Metal2 a jumper at x needs to reach each rail, as {cost extensions},
# or nothing where that is not free.
proc route::reach {net x pieces ys} {
    set cost 0
    set extensions {}
    foreach piece $pieces {
        lassign $piece x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2}]
        if {$x - 150 >= $x0 && $x + 150 <= $x1} {
            continue
        }
        set e0 [expr {min($x - 150, $x0)}]
        set e1 [expr {max($x + 150, $x1)}]
        if {![clear_of metal2 $net [list $e0 $y0 $e1 $y1]]} {
            return {}
        }
        foreach other $extensions {
            lassign $other o0 oy o1
            if {$o0 < $e1 + 210 && $o1 > $e0 - 210 && abs($oy - $y) < 510 && abs($oy - $y) > 300} {
                return {}
            }
        }
        incr cost [expr {($e1 - $e0) - ($x1 - $x0)}]
        lappend extensions [list $e0 $y $e1]
    }
    set ylo [tcl::mathfunc::min {*}$ys {*}[lmap p $pieces {lindex $p 1}]]
    set yhi [tcl::mathfunc::max {*}$ys {*}[lmap p $pieces {lindex $p 3}]]
    # A jumper between rails at one level keeps the M3.d area.
    if {$yhi - $ylo < 500} {
        set ylo [expr {($ylo + $yhi) / 2 - 250}]
        set yhi [expr {$ylo + 500}]
    }
    if {![clear_of metal3 $net [list [expr {$x - 150}] $ylo [expr {$x + 150}] $yhi]]} {
        return {}
    }
    return [list $cost $extensions $ylo $yhi]
}

proc route::pieces_of {net} {
    set pieces {}
    foreach piece [dict get $::wiring::rails $net] {
        lassign $piece layer r
        if {$layer eq "metal2"} {
            lappend pieces $r
        }
    }
    return $pieces
}

# The best jumper for pieces (and bar heights ys to reach), as {x cost
# extensions ylo yhi}, or nothing.
proc route::best {net pieces ys {mirror ""} {mirror_pieces {}} {axis 0}} {
    variable step
    variable reach
    set xs [concat {*}[lmap p $pieces {list [lindex $p 0] [lindex $p 2]}]]
    set lo [expr {([tcl::mathfunc::min {*}$xs] - $reach) / $step * $step}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
    set best {}
    for {set x $lo} {$x <= $hi} {incr x $step} {
        set found [reach $net $x $pieces $ys]
        if {$found eq ""} {
            continue
        }
        set cost [lindex $found 0]
        if {$mirror ne ""} {
            set mx [expr {2 * $axis - $x}]
            if {abs($mx - $x) < 510} {
                continue
            }
            set other [reach $mirror $mx $mirror_pieces $ys]
            if {$other eq ""} {
                continue
            }
            incr cost [lindex $other 0]
        }
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $x $cost {*}[lrange $found 1 end]]
        }
    }
    return $best
}

proc route::apply {net found ys} {
    lassign $found x cost extensions ylo yhi
    foreach e $extensions {
        lassign $e e0 y e1
        wiring::rail $net $e0 $y $e1
    }
    wiring::jumper $net $x $ylo $yhi
}

proc route::net {net} {
    set pieces [pieces_of $net]
    if {[llength $pieces] < 2} {
        return
    }
    set found [best $net $pieces {}]
    if {$found ne ""} {
        apply $net $found {}
        return
    }
    if {![catch {split_net $net $pieces}]} {
        return
    }
    chain $net $pieces
}

# Piece by piece, each joined to the nearest piece already joined.
proc route::chain {net pieces} {
    set joined [list [lindex $pieces 0]]
    set waiting [lrange $pieces 1 end]
    while {[llength $waiting]} {
        set options {}
        foreach piece $waiting {
            foreach other $joined {
                set d [expr {abs([lindex $piece 0] - [lindex $other 0]) + abs([lindex $piece 1] - [lindex $other 1])}]
                lappend options [list $d $piece $other]
            }
        }
        set done 0
        foreach option [lsort -integer -index 0 $options] {
            lassign $option d piece other
            set found [best $net [list $piece $other] {}]
            if {$found ne ""} {
                apply $net $found {}
            } elseif {[catch {split_net $net [list $piece $other]}]} {
                continue
            }
            lappend joined $piece
            set waiting [lsearch -all -inline -not -exact $waiting $piece]
            set done 1
            break
        }
        if {!$done} {
            error "route: no way to join the rails of $net"
        }
    }
}

proc route::pair {a b axis} {
    set pa [pieces_of $a]
    set pb [pieces_of $b]
    set found [best $a $pa {} $b $pb $axis]
    if {$found eq ""} {
        net $a
        net $b
        return
    }
    apply $a $found {}
    set x [expr {2 * $axis - [lindex $found 0]}]
    apply $b [list $x 0 {*}[lrange [reach $b $x $pb {}] 1 end]] {}
}

proc route::split_net {net pieces} {
    set sorted [lsort -integer -index 0 $pieces]
    set cuts {}
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set previous [lindex $sorted [expr {$i - 1}]]
        set centre [expr {([lindex $sorted $i 0] + [lindex $sorted $i 2]) / 2}]
        lappend cuts [list $i [expr {$centre - ([lindex $previous 0] + [lindex $previous 2]) / 2}]]
    }
    set ys [lmap p $pieces {expr {([lindex $p 1] + [lindex $p 3]) / 2}}]
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    foreach cut [lsort -integer -decreasing -index 1 $cuts] {
        set cut [lindex $cut 0]
        set left [lrange $sorted 0 [expr {$cut - 1}]]
        set right [lrange $sorted $cut end]
        set best {}
        for {set y [expr {($ylo - 1500) / 50 * 50}]} {$y <= $yhi + 1500} {incr y 100} {
            set bar [list [expr {$y - 150}] [expr {$y + 150}]]
            set a [best $net $left $bar]
            if {$a eq ""} {
                continue
            }
            set b [best $net $right $bar]
            if {$b eq ""} {
                continue
            }
            set xa [lindex $a 0]
            set xb [lindex $b 0]
            if {![bar_clear $net [list [expr {min($xa, $xb) - 150}] [expr {$y - 150}] [expr {max($xa, $xb) + 150}] [expr {$y + 150}]]]} {
                continue
            }
            set cost [expr {[lindex $a 1] + [lindex $b 1] + abs($xb - $xa) / 4}]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $y $a $b]
            }
        }
        if {$best ne ""} {
            lassign $best cost y a b
            wiring::bar $net [lindex $a 0] $y [lindex $b 0] $y
            set bar [list [expr {$y - 150}] [expr {$y + 150}]]
            apply $net $a $bar
            apply $net $b $bar
            return
        }
    }
    error "route: no way to join the rails of $net"
}

# PLACEMENT
# A row is drawn once in a scratch cell to learn its size, then placed.
proc measured {script} {
    set here [cellname list self]
    set counted $::drawn
    load comparator_measure -silent
    set result [uplevel 1 $script]
    load $here -silent
    cellname delete comparator_measure
    set ::drawn $counted
    return $result
}

proc extent {result} {
    lassign [wiring::box $result] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc on_grid {value} {
    set g [shiprim::grid_nm]
    return [expr {int(round(double($value) / $g)) * $g}]
}

# A row spec is {type devices options}, or {pair args} for the input
# pair, drawn at its lower left corner. Every gate net gets a rail across
# the row, and with the option separate so does every strip net, where
# crossing nets need one.
proc draw_spec {x y spec} {
    lassign $spec type what options
    dict unset options slot
    if {$type eq "pair"} {
        return [shiprim::common_centroid_pair -x [shiprim::um $x] -y [shiprim::um $y] {*}$what]
    }
    return [device_row $x $y $type $what $options]
}

set row_gap 300
set band_gap 300

# A row whose options give a slot is centred in a slot that wide.
proc band_sizes {band} {
    lmap spec $band {
        lassign [extent [measured [list draw_spec 0 0 $spec]]] w h
        set slot [expr {[dict exists [lindex $spec 2] slot] ? [dict get [lindex $spec 2] slot] : $w}]
        list [expr {max($w, $slot)}] $h $w
    }
}

# Two bands whose rows line up, each pair of rows in one slot.
proc align {lower upper} {
    foreach a [band_sizes $lower] b [band_sizes $upper] {
        lappend slots [expr {max([lindex $a 0], [lindex $b 0])}]
    }
    set result {}
    foreach band [list $lower $upper] {
        lappend result [lmap spec $band slot $slots {
            set options [lindex $spec 2]
            dict set options slot $slot
            lreplace [list {*}$spec {}] 2 2 $options
        }]
    }
    return $result
}

proc band_width {band} {
    set total [expr {$::row_gap * ([llength $band] - 1)}]
    foreach size [band_sizes $band] {
        incr total [lindex $size 0]
    }
    return $total
}

# Bands of rows from the bottom up, each band's rows left to right and
# centred on x, and lined up at the top, where their supply rails are, so
# that these meet. Returns the placed rows and the top of the stack.
proc stack {centre y bands} {
    set placed {}
    foreach band $bands {
        set sizes [band_sizes $band]
        set total [band_width $band]
        set height [tcl::mathfunc::max {*}[lmap size $sizes {lindex $size 1}]]
        set x [on_grid [expr {$centre - $total / 2}]]
        foreach spec $band size $sizes {
            lassign $size slot - w
            set offset [on_grid [expr {($slot - $w) / 2}]]
            set h [lindex $size 1]
            lappend placed [wiring::add [draw_spec [expr {$x + $offset}] [expr {$y + $height - $h}] $spec]]
            incr x [expr {$slot + $::row_gap}]
        }
        incr y [expr {$height + $::band_gap}]
    }
    return [list $placed [expr {$y - $::band_gap}]]
}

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

lassign [fingers Mreference Msense] pair_w pair_ng pair_l
set pair_args [list -type nmos -w [expr {$pair_w / 2}] -l $pair_l -units $pair_ng -dummies 1 \
    -gate_a [lindex [device Mreference nets] 1] -gate_b [lindex [device Msense nets] 1] \
    -drain_a dp -drain_b dn -source tail]
dict set drawn Mreference $pair_ng
dict set drawn Msense $pair_ng

# BANDS
# The dn side is the mirror image of the dp side, device for device. The
# capacitor banks take eight fingers to a row.
set bank_dp {}
set bank_dn {}
foreach band {{{5 8}} {{5 8}} {{5 8}} {{5 8}} {{4 8}} {{4 8}} {{fixed 1} {3 8}} {{0 1} {1 2} {2 4}}} {
    set dp_band {}
    set dn_band {}
    foreach segment $band {
        lassign $segment bit count
        lappend dp_band [list nmos [list [list Mcapdp$bit s $count]]]
        set dn_band [linsert $dn_band 0 [list nmos [list [list Mcapdn$bit s $count]]]]
    }
    lappend bank_dp $dp_band
    lappend bank_dn $dn_band
}
set switches_dp {
    {{nmos {{Mswitchdpfixed d} {Mswitchdp0 s}} {separate 1}} {nmos {{Mswitchdp1 d}} {separate 1}} {nmos {{Mswitchdp2 d}} {separate 1}}}
    {{nmos {{Mswitchdp3 d} {Mswitchdp4 s} {Mswitchdp5 s}} {separate 1}}}
}
set switches_dn {
    {{nmos {{Mswitchdn2 s}} {separate 1}} {nmos {{Mswitchdn1 s}} {separate 1}} {nmos {{Mswitchdn0 d} {Mswitchdnfixed s}} {separate 1}}}
    {{nmos {{Mswitchdn5 s} {Mswitchdn4 s} {Mswitchdn3 s}} {separate 1}}}
}
# Each trim inverter pair gets a slot wide enough for the jumpers of its
# four nets.
set inverters_n {
    {{nmos {{Minvertern0 d} {Minvertern1 s}} {separate 1 slot 1800}} {nmos {{Minvertern2 d} {Minvertern3 s}} {separate 1 slot 1800}} {nmos {{Minvertern4 d} {Minvertern5 s}} {separate 1 slot 1800}}}
}
set inverters_p {
    {{pmos {{Minverterp0 d} {Minverterp1 s}} {separate 1 slot 1800}} {pmos {{Minverterp2 d} {Minverterp3 s}} {separate 1 slot 1800}} {pmos {{Minverterp4 d} {Minverterp5 s}} {separate 1 slot 1800}}}
}
set logic_n {
    {{nmos {{Mset d} {Mclear s}} {separate 1}}}
    {{nmos {{Mholdn1 d} {Mholdn2 s}} {separate 1}} {nmos {{Mcalibraten d}} {separate 1}}}
}
set core_n [list \
    {{nmos {{Mtail s}} {separate 1}}} \
    [list [list pair $pair_args]] \
    {{nmos {{Mlatchn1 s}} {separate 1}}} \
    {{nmos {{Mlatchn2 s}} {separate 1}}} \
    {{nmos {{Mbuffer1n d} {Mbuffer2n s}} {separate 1}}}]
set core_p {
    {{pmos {{Mlatchp1 d} {Mlatchp2 s}} {separate 1}}}
    {{pmos {{Mbuffer1p d} {Mbuffer2p s}} {separate 1}}}
    {{pmos {{Mreseto1 d} {Mreseto2 s}} {separate 1}}}
    {{pmos {{Mresetdp d} {Mresetdn s}} {separate 1}}}
}
set logic_p {
    {{pmos {{Msample s} {Mcalibrate d} {Mpass s} {Mpassoff d}} {separate 1}}}
    {{pmos {{Mcalibratep d} {Mholdp2 s}} {separate 1}} {pmos {{Mholdp1 d}} {separate 1}}}
}

# COLUMNS
# The core sits on the centre line, the dp bank left of it and the dn
# bank right, each one routing channel from the core. The PMOS sit above
# in a well of their own.
proc widest {bands} {
    tcl::mathfunc::max {*}[lmap band $bands {band_width $band}]
}

lassign [align [lindex $bank_dp 7] [lindex $switches_dp 0]] caps switches
lset bank_dp 7 $caps
lset switches_dp 0 $switches
lassign [align [lindex $bank_dn 7] [lindex $switches_dn 0]] caps switches
lset bank_dn 7 $caps
lset switches_dn 0 $switches

set left_bands [concat [lrange $bank_dp 0 5] [lrange $switches_dp 1 1] [lrange $bank_dp 6 7] \
    [lrange $switches_dp 0 0] $inverters_n]
set right_bands [concat [lrange $bank_dn 0 5] [lrange $switches_dn 1 1] [lrange $bank_dn 6 7] \
    [lrange $switches_dn 0 0] $logic_n]
set core_width [widest [concat $core_n $core_p]]
set side_width [widest [concat $left_bands $right_bands $inverters_p $logic_p]]
set channel 500
set side_centre [on_grid [expr {$core_width / 2 + $channel + $side_width / 2}]]

lassign [stack -$side_centre 0 $left_bands] rows_left
lassign [stack $side_centre 0 $right_bands] rows_right
lassign [stack 0 0 $core_n] rows_core
set nmos_box [union [concat $rows_left $rows_right $rows_core]]

# RINGS
set ring_width 0.6
set clearance [shiprim::ring_clearance]
set ring [shiprim::nm $ring_width]
set pmos_y [expr {[lindex $nmos_box 3] + 2 * $clearance + 2 * $ring + [shiprim::rule_nm NW_e] + 400}]
lassign [stack -$side_centre $pmos_y $inverters_p] rows_p_left
lassign [stack $side_centre $pmos_y $logic_p] rows_p_right
lassign [stack 0 $pmos_y $core_p] rows_p_core
set pmos_box [union [concat $rows_p_left $rows_p_right $rows_p_core]]

# Both rings take the width of the wider region, with a channel inside
# each side.
set left [expr {min([lindex $nmos_box 0], [lindex $pmos_box 0]) - $channel}]
set right [expr {max([lindex $nmos_box 2], [lindex $pmos_box 2]) + $channel}]
foreach name {nmos_box pmos_box} {
    lset $name 0 $left
    lset $name 2 $right
}
lassign $pmos_box x0 y0 x1 y1
shiprim::fill nwell [expr {$x0 - $clearance}] [expr {$y0 - $clearance}] [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]
shiprim::nwell_ring -around [shiprim::rect_um $pmos_box] -ring $ring_width -net VIN
shiprim::ptap_ring -around [shiprim::rect_um $nmos_box] -ring $ring_width -net VSS

# A via stack from a ring side's Metal1 up to Metal2, centred at the given
# y on the left or right side.
proc ring_tap {net box side y} {
    lassign $box x0 y0 x1 y1
    set c [shiprim::ring_clearance]
    set m 20
    set size [expr {$::ring - 2 * $m}]
    set sx [expr {$side eq "left" ? $x0 - $c - $::ring + $m : $x1 + $c + $m}]
    set sy [expr {$y - $size / 2}]
    wiring::add [shiprim::via_stack -x [shiprim::um $sx] -y [shiprim::um $sy] \
        -width [shiprim::um $size] -height [shiprim::um $size] -from metal1 -to metal2 -net $net]
}

# SUPPLIES
# Each supply rail runs along its level to the nearer ring side where
# nothing is in the way, or else drops a Metal5 strap to the ring side
# at end, or takes a jumper to a rail that is fed.
set straps {}

proc strap {net piece box end} {
    lassign $piece x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    set c [shiprim::ring_clearance]
    set y [expr {($y0 + $y1) / 2}]
    set ring_y [expr {$end eq "bottom" ? $by0 - $c - $::ring / 2 : $by1 + $c + $::ring / 2}]
    for {set x [expr {($x0 + 150 + 49) / 50 * 50}]} {$x + 150 <= $x1} {incr x 50} {
        set cut [list [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]]
        set pad [list [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]]
        set line [list [expr {$x - 150}] [expr {min($y, $ring_y) - 300}] [expr {$x + 150}] [expr {max($y, $ring_y) + 300}]]
        if {![route::clear_of metal3 $net $pad] || ![route::bar_clear $net $pad]} {
            continue
        }
        set free 1
        foreach other $::straps {
            lassign $other sx0 sy0 sx1 sy1
            if {$sx0 < [lindex $line 2] + 210 && $sx1 > [lindex $line 0] - 210 && $sy0 < [lindex $line 3] + 210 && $sy1 > [lindex $line 1] - 210} {
                set free 0
            }
        }
        if {!$free} {
            continue
        }
        foreach {via metal} {via2 metal3 via3 metal4 via4 {}} {
            wiring::cut $via {*}$cut
            if {$metal ne ""} {
                shiprim::fill $metal {*}$pad
            }
        }
        dict lappend ::wiring::rails $net [list metal3 $pad]
        dict lappend ::wiring::bars $net $pad
        set size [expr {$::ring - 40}]
        shiprim::via_stack -x [shiprim::um [expr {$x - $size / 2}]] -y [shiprim::um [expr {$ring_y - $size / 2}]] \
            -width [shiprim::um $size] -height [shiprim::um $size] -from metal1 -to metal5
        set line [list [expr {$x - 150}] [expr {min($y, $ring_y) - 150}] [expr {$x + 150}] [expr {max($y, $ring_y) + 150}]]
        shiprim::fill metal5 {*}$line
        lappend ::straps $line
        return 1
    }
    return 0
}

proc feed {net box end} {
    set waiting {}
    set fed {}
    lassign $box bx0 by0 bx1 by1
    set c [shiprim::ring_clearance]
    foreach piece [route::pieces_of $net] {
        lassign $piece x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2}]
        set done 0
        set sides [expr {$y0 > $by0 && $y1 < $by1 ? {left right} : {}}]
        foreach side [expr {$x0 - $bx0 < $bx1 - $x1 ? $sides : [lreverse $sides]}] {
            set edge [expr {$side eq "left" ? $bx0 - $c - $::ring / 2 : $bx1 + $c + $::ring / 2}]
            set e0 [expr {$side eq "left" ? $edge : $x1}]
            set e1 [expr {$side eq "left" ? $x0 : $edge}]
            set pad [list [expr {$edge - 300}] [expr {$y - 300}] [expr {$edge + 300}] [expr {$y + 300}]]
            if {[route::clear_of metal2 $net [list $e0 [expr {$y - 150}] $e1 [expr {$y + 150}]]]
                    && [route::clear_of metal2 $net $pad]} {
                ring_tap $net $box $side $y
                wiring::rail $net $e0 $y $e1
                lappend fed $piece
                set done 1
                break
            }
        }
        if {!$done && [strap $net $piece $box $end]} {
            lappend fed $piece
            set done 1
        }
        if {!$done} {
            lappend waiting $piece
        }
    }
    foreach piece $waiting {
        lassign $piece px0 py0
        set near [lsort -integer -index 0 [lmap other $fed {
            list [expr {abs([lindex $other 1] - $py0) + abs([lindex $other 0] - $px0)}] $other
        }]]
        set joined 0
        foreach item $near {
            set pair [list $piece [lindex $item 1]]
            set found [route::best $net $pair {}]
            if {$found ne ""} {
                route::apply $net $found {}
            } elseif {[catch {route::split_net $net $pair}]} {
                continue
            }
            lappend fed $piece
            set joined 1
            break
        }
        if {!$joined} {
            error "comparator: no way to feed the $net rail at [lrange $piece 0 1]"
        }
    }
}

# SIGNALS
# The mirrored nets first, fastest first, so that they take the shortest
# ways, then the rest.
foreach {a b} {dp dn o1 o2 ob1 ob2 trimdp5 trimdn5 trimdp4 trimdn4 trimdp3 trimdn3
        trimdp2 trimdn2 trimdp1 trimdn1 trimdp0 trimdn0 trimdpfixed trimdnfixed} {
    route::pair $a $b 0
}
foreach net [lsort [dict keys $wiring::rails]] {
    if {$net ni {VSS VIN} && ![llength [lsearch -all -index 0 [dict get $wiring::rails $net] metal3]]} {
        route::net $net
    }
}
feed VSS $nmos_box bottom
feed VIN $pmos_box top

# Every device of the schematic is drawn, with all its fingers.
dict for {name values} $devices {
    if {![dict exists $drawn $name]} {
        error "comparator: the layout draws no $name"
    }
    if {[dict get $drawn $name] != [dict get $values ng]} {
        error "comparator: the layout draws [dict get $drawn $name] fingers of $name, the schematic [dict get $values ng]"
    }
}
