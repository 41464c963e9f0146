set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic cells test_cells.tcl]

proc option {args name} {
    set i [lsearch -exact $args -$name]
    if {$i < 0} {
        error "netlist: missing -$name in '$args'"
    }
    return [lindex $args [expr {$i + 1}]]
}

# Dummies are left out, since LVS drops shorted devices.
proc device {name drain gate source body type w l fingers} {
    set model [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
    set total [expr {$w * $fingers}]
    return [format "%s %s %s %s %s %s w=%gu l=%gu ng=%d" $name $drain $gate $source $body $model $total $l $fingers]
}

proc body {spec} {
    return [dict get $spec body]
}

proc netlist {cell spec} {
    set a [dict get $spec args]
    set lines {}
    switch -- [dict get $spec primitive] {
        mos {
            lappend lines [device M1 [option $a drain] [option $a gate] [option $a source] [body $spec] \
                [option $a type] [option $a w] [option $a l] [option $a nf]]
        }
        common_centroid_pair {
            set fingers [expr {2 * [option $a units]}]
            foreach side {a b} name {MA MB} {
                lappend lines [device $name [option $a drain_$side] [option $a gate_$side] [option $a source] \
                    [body $spec] [option $a type] [option $a w] [option $a l] $fingers]
            }
        }
        cross_coupled_latch {
            set nf [option $a nf]
            lappend lines [device MA [option $a out_p] [option $a out_n] [option $a common] [body $spec] \
                [option $a type] [option $a w] [option $a l] $nf]
            lappend lines [device MB [option $a out_n] [option $a out_p] [option $a common] [body $spec] \
                [option $a type] [option $a w] [option $a l] $nf]
        }
        default {
            error "netlist: $cell has an unknown primitive"
        }
    }
    set text "* $cell, written by netlist/test_cells.tcl\n"
    append text ".subckt $cell [join [dict get $spec ports] { }]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends\n"
    return $text
}

lassign $argv out
file mkdir $out
dict for {cell spec} $test_cells {
    set f [open [file join $out $cell.spice] w]
    puts -nonewline $f [netlist $cell $spec]
    close $f
}
