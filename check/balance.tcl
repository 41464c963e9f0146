namespace eval balance {
    # Wiring loads of matched nets may differ by this fraction of the
    # larger one, or by the absolute figure, whichever is larger.
    variable relative 0.05
    variable absolute 0.2e-15
    # Diffusion sums are compared to rounding only.
    variable exact 1e-9
}

proc balance::lookup {dictionary key fallback} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : $fallback}
}

# READING
# A flat netlist as Magic writes it through signoff extract: devices,
# wiring capacitors and the two resistors that tie a floating substrate
# to ground. With wire resistance a net comes in pieces named NET__*,
# joined by resistors, and each piece is read as its net. A capacitor
# between two pieces of one net is read and dropped.
# Any other line stops the check, so nothing is skipped unread.

proc balance::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "balance: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

proc balance::net_of {node} {
    set cut [string first __ $node]
    expr {$cut > 0 ? [string range $node 0 [expr {$cut - 1}]] : $node}
}

proc balance::read {path} {
    if {![file readable $path]} {
        error "balance: no netlist at $path"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    set devices {}
    set caps [dict create]
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        set where "balance: $path line $number"
        switch -glob -- $head {
            .subckt {
                if {$state ne "before"} {
                    error "$where: a second .subckt"
                }
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    error "$where: .ends outside a .subckt"
                }
                set state after
            }
            x* {
                if {$state ne "inside" || [llength $words] < 6} {
                    error "$where: device line not understood: $line"
                }
                lassign $words name d g s b model
                set device [dict create name $name d [net_of $d] g [net_of $g] s [net_of $s] b [net_of $b] model $model]
                foreach pair [lrange $words 6 end] {
                    if {![regexp {^([a-zA-Z_]+)=(\S+)$} $pair -> key value]} {
                        error "$where: parameter '$pair' not understood"
                    }
                    dict set device $key $value
                }
                foreach key {ad as pd ps} {
                    if {![dict exists $device $key]} {
                        error "$where: device $name has no $key"
                    }
                    dict set device $key [number [dict get $device $key]]
                }
                lappend devices $device
            }
            c* {
                if {$state ne "inside" || [llength $words] != 4} {
                    error "$where: capacitor line not understood: $line"
                }
                lassign $words - a b value
                set value [number $value]
                set a [net_of $a]
                set b [net_of $b]
                if {$a ne $b} {
                    set key [lsort [list $a $b]]
                    dict set caps $key [expr {[lookup $caps $key 0.0] + $value}]
                }
            }
            r* {
                lassign $words name a b
                set pieces [expr {$a ne $b && [net_of $a] eq [net_of $b]}]
                if {$state ne "inside" || [llength $words] != 4
                        || !($pieces || [lsort [list $a $b]] eq {0 untied_substrate})} {
                    error "$where: a resistor in the wiring, which this check does not handle: $line"
                }
            }
            default {
                error "$where: line not understood: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "balance: $path holds no complete .subckt"
    }
    if {![llength $devices]} {
        error "balance: $path holds no device"
    }
    return [dict create devices $devices caps $caps]
}

# COMPARING

proc balance::nets {netlist} {
    set nets {}
    foreach device [dict get $netlist devices] {
        foreach t {d g s} {
            lappend nets [dict get $device $t]
        }
    }
    dict for {key -} [dict get $netlist caps] {
        lappend nets {*}$key
    }
    return [lsort -unique $nets]
}

proc balance::diffusion {netlist net} {
    set area 0.0
    set perimeter 0.0
    foreach device [dict get $netlist devices] {
        if {[dict get $device d] eq $net} {
            set area [expr {$area + [dict get $device ad]}]
            set perimeter [expr {$perimeter + [dict get $device pd]}]
        }
        if {[dict get $device s] eq $net} {
            set area [expr {$area + [dict get $device as]}]
            set perimeter [expr {$perimeter + [dict get $device ps]}]
        }
    }
    return [list $area $perimeter]
}

proc balance::cap {netlist a b} {
    lookup [dict get $netlist caps] [lsort [list $a $b]] 0.0
}

proc balance::within {a b} {
    variable relative
    variable absolute
    expr {abs($a - $b) <= max($relative * max(abs($a), abs($b)), $absolute)}
}

proc balance::fF {value} {
    format %.3f [expr {$value * 1e15}]
}

# sides holds matched pairs of nets, the outputs first, then optionally the
# gates; a net of one side is matched with the net of the other side in the
# same place. Each comparison gives a row {what net_a net_b value_a value_b
# verdict}, where verdict is ok or unequal.
proc balance::compare {netlist sides} {
    variable exact
    set all [nets $netlist]
    set swap [dict create]
    foreach pair $sides {
        if {[llength $pair] != 2} {
            error "balance: '$pair' is not a pair of nets"
        }
        lassign $pair a b
        foreach net $pair {
            if {$net ni $all} {
                error "balance: net $net is not in the netlist"
            }
        }
        if {$a eq $b} {
            error "balance: net $a is matched with itself"
        }
        dict set swap $a $b
        dict set swap $b $a
    }
    set rows {}

    # diffusion of the outputs
    lassign [lindex $sides 0] a b
    foreach value_a [diffusion $netlist $a] value_b [diffusion $netlist $b] what {area perimeter} {
        set same [expr {abs($value_a - $value_b) <= $exact * max(abs($value_a), abs($value_b))}]
        lappend rows [list "diffusion $what" $a $b $value_a $value_b [expr {$same ? "ok" : "unequal"}]]
    }

    # dummies, devices with drain and source on one net
    foreach device [dict get $netlist devices] {
        if {[dict get $device d] ne [dict get $device s]} {
            continue
        }
        foreach t {d g s} {
            set net [dict get $device $t]
            if {[dict exists $swap $net]} {
                lappend rows [list "dummy [dict get $device name]" $net [dict get $swap $net] 1 0 unequal]
                break
            }
        }
    }

    # wiring to every other net, the other net swapped where it is matched
    foreach pair $sides {
        lassign $pair a b
        foreach other $all {
            if {$other in $pair} {
                continue
            }
            set mirror [lookup $swap $other $other]
            set value_a [cap $netlist $a $other]
            set value_b [cap $netlist $b $mirror]
            set verdict [expr {[within $value_a $value_b] ? "ok" : "unequal"}]
            lappend rows [list "wiring to $other|$mirror" $a $b $value_a $value_b $verdict]
        }
    }
    return $rows
}

proc balance::report {rows} {
    set lines {}
    foreach row $rows {
        lassign $row what a b value_a value_b verdict
        switch -glob -- $what {
            wiring* {
                set value_a "[fF $value_a] fF"
                set value_b "[fF $value_b] fF"
            }
            "diffusion area" {
                set value_a [format "%.4f um2" [expr {$value_a * 1e12}]]
                set value_b [format "%.4f um2" [expr {$value_b * 1e12}]]
            }
            "diffusion perimeter" {
                set value_a [format "%.3f um" [expr {$value_a * 1e6}]]
                set value_b [format "%.3f um" [expr {$value_b * 1e6}]]
            }
            default {
                set value_a "on $a"
                set value_b ""
            }
        }
        lappend lines [format "%-8s %-28s %-8s %-8s %s / %s" $verdict $what $a $b $value_a $value_b]
    }
    return [join $lines \n]
}

proc balance::failures {rows} {
    llength [lsearch -all -index 5 $rows unequal]
}

# COMMAND LINE
# tclsh check/balance.tcl NETLIST OUT_A OUT_B ?GATE_A GATE_B?

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 5}} {
        puts stderr "usage: tclsh check/balance.tcl NETLIST OUT_A OUT_B ?GATE_A GATE_B?"
        exit 2
    }
    set sides [list [lrange $argv 1 2]]
    if {[llength $argv] == 5} {
        lappend sides [lrange $argv 3 4]
    }
    if {[catch {balance::compare [balance::read [lindex $argv 0]] $sides} rows]} {
        puts stderr $rows
        exit 2
    }
    puts [balance::report $rows]
    set bad [balance::failures $rows]
    puts [expr {$bad ? "UNBALANCED $bad" : "BALANCED"}]
    exit [expr {$bad ? 1 : 0}]
}
