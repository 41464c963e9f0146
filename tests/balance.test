source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join $layout::root check balance.tcl]

proc case {name} {
    file join $layout::root tests cases balance $name.spice
}

proc fixture {name} {
    file join $layout::root tests fixtures balance $name.spice
}

proc extracted {cell} {
    file join $layout::root build extracted $cell.spice
}

# The failing comparisons of a netlist, as {what net_a net_b} rows.
proc unequal {path sides} {
    set rows [balance::compare [balance::read $path] $sides]
    lmap row [lsearch -all -inline -index 5 $rows unequal] {lrange $row 0 2}
}

proc verdict {path sides} {
    set bad [unequal $path $sides]
    expr {$bad eq "" ? "balanced" : $bad}
}

# Only the error's cause, without the path it names.
proc refused {path sides} {
    if {![catch {balance::compare [balance::read $path] $sides} message]} {
        return "no error"
    }
    regsub {^balance: } $message {} message
    regsub {^\S+\.spice( line [0-9]+:)? } $message {} message
    return $message
}

set both {{OA OB} {GA GB}}

# THE LAYOUT TEST CELLS
# The netlists are written by signoff extract before the tests run.

foreach {cell sides} {
    test_common_centroid_pair       {{OUTN OUTP} {INP INN}}
    test_common_centroid_pair_large {{OUTN OUTP} {INP INN}}
    test_cross_coupled_latch        {{OUTP OUTN}}
    test_cross_coupled_latch_large  {{OUTP OUTN}}
} {
    test balance-$cell "$cell balanced after extraction" -body {
        verdict [extracted $cell] $sides
    } -result balanced
}

# Two drain strips of 2.0 um, each as wide as two Cnt.f and a Cnt.a, and
# Magic counts both gate edges of a strip in its perimeter.
test balance-hand-count-drain-a {drain A's diffusion against a count of its strips} -body {
    set strip [expr {2 * $shiprim::rule(Cnt_f) + $shiprim::rule(Cnt_a)}]
    set area [expr {2 * 2.0 * $strip}]
    set perimeter [expr {2 * (2 * $strip + 2 * 2.0)}]
    lassign [balance::diffusion [balance::read [extracted test_common_centroid_pair]] OUTN] a p
    format "%.4f %.3f / %.4f %.3f" [expr {$a * 1e12}] [expr {$p * 1e6}] $area $perimeter
} -result {1.5200 9.520 / 1.5200 9.520}

# THE ROWS BEFORE THE REPAIR

test balance-old-pair {the pair as first drawn fails} -body {
    unequal [fixture old_pair] {{OUTN OUTP} {INP INN}}
} -result {{{diffusion area} OUTN OUTP} {{diffusion perimeter} OUTN OUTP} {{dummy X0} OUTN OUTP} {{dummy X2} OUTN OUTP} {{wiring to TAIL|TAIL} OUTN OUTP} {{wiring to VSS|VSS} OUTN OUTP}}

test balance-old-latch {the latch as first drawn fails} -body {
    unequal [fixture old_latch] {{OUTP OUTN}}
} -result {{{wiring to COMMON|COMMON} OUTP OUTN}}

# LIMITS

test balance-case-balanced {equal loads pass} -body {
    verdict [case balanced] $::both
} -result balanced

test balance-relative-within {4.8 percent apart passes} -body {
    verdict [case relative_within] $::both
} -result balanced

test balance-relative-past-a {5.7 percent apart, larger on A, fails} -body {
    unequal [case relative_past_a] $::both
} -result {{{wiring to S|S} OA OB}}

test balance-relative-past-b {5.7 percent apart, larger on B, fails} -body {
    unequal [case relative_past_b] $::both
} -result {{{wiring to S|S} OA OB}}

test balance-absolute-within {0.19 fF apart passes} -body {
    verdict [case absolute_within] $::both
} -result balanced

test balance-absolute-past-a {0.21 fF apart, larger on A, fails} -body {
    unequal [case absolute_past_a] $::both
} -result {{{wiring to B|B} OA OB}}

test balance-absolute-past-b {0.21 fF apart, larger on B, fails} -body {
    unequal [case absolute_past_b] $::both
} -result {{{wiring to B|B} OA OB}}

test balance-gate-past-a {gate A loaded 6 percent more fails} -body {
    unequal [case gate_past_a] $::both
} -result {{{wiring to S|S} GA GB}}

test balance-gate-past-b {gate B loaded 6 percent more fails} -body {
    unequal [case gate_past_b] $::both
} -result {{{wiring to S|S} GA GB}}

test balance-gates-not-asked {without the gate pair a gate's own load is compared on both outputs} -body {
    unequal [case gate_past_a] {{OA OB}}
} -result {{{wiring to GA|GA} OA OB} {{wiring to GB|GB} OA OB}}

test balance-gates-unpaired {without the gate pair each gate is compared with itself} -body {
    unequal [case balanced] {{OA OB}}
} -result {{{wiring to GA|GA} OA OB} {{wiring to GB|GB} OA OB}}

# A drain is compared with its own gate on either side; a gate coupled to
# the other device's drain is a fault, though every drain sees it.
test balance-gate-crossed {a drain coupled to the other side's gate fails} -body {
    unequal [case gate_crossed] $::both
} -result {{{wiring to GA|GB} OA OB} {{wiring to GB|GA} OA OB} {{wiring to OA|OB} GA GB} {{wiring to OB|OA} GA GB}}

test balance-area-unequal {drain areas 5 percent apart fail} -body {
    unequal [case area_unequal] $::both
} -result {{{diffusion area} OA OB}}

test balance-perimeter-unequal {drain perimeters 1 percent apart fail} -body {
    unequal [case perimeter_unequal] $::both
} -result {{{diffusion perimeter} OA OB}}

test balance-dummy-on-output {a shorted device on an output fails} -body {
    unequal [case dummy_on_output] $::both
} -result {{{diffusion area} OA OB} {{diffusion perimeter} OA OB} {{dummy X2} OA OB}}

# INPUTS THAT STOP THE CHECK

test balance-missing-netlist {a missing netlist stops the check} -body {
    string map [list "no netlist at [case nowhere]" no-netlist] [refused [case nowhere] $::both]
} -result no-netlist

test balance-empty-netlist {an empty netlist stops the check} -body {
    refused [case empty] $::both
} -result {holds no complete .subckt}

test balance-truncated {a netlist without .ends stops the check} -body {
    refused [case truncated] $::both
} -result {holds no complete .subckt}

test balance-garbled-number {a value that is no number stops the check} -body {
    refused [case garbled_number] $::both
} -result {'1q' is not a number}

test balance-garbled-line {a line of an unknown kind stops the check} -body {
    refused [case garbled_line] $::both
} -result {line not understood: L1 OA OB 1n}

test balance-wiring-resistor {a resistor in the wiring stops the check} -body {
    refused [case wiring_resistor] $::both
} -result {a resistor in the wiring, which this check does not handle: R0 OA OA_1 12.5}

test balance-pieces-balanced {a net in pieces joined by resistors reads as one net} -body {
    verdict [case pieces_balanced] $::both
} -result balanced

test balance-pieces-summed {the capacitance of every piece counts for its net} -body {
    balance::fF [balance::cap [balance::read [case pieces_balanced]] OA S]
} -result 10.000

test balance-pieces-unequal {6 percent more on one net's pieces fails} -body {
    unequal [case pieces_unequal] $::both
} -result {{{wiring to S|S} OA OB}}

test balance-pieces-resistor-between-nets {a resistor between pieces of two nets stops the check} -body {
    refused [case pieces_between_nets] $::both
} -result {a resistor in the wiring, which this check does not handle: R2 OA__1 OB__1 1k}

test balance-substrate-resistor-to-net {a substrate resistor to a net other than ground stops the check} -body {
    refused [case substrate_resistor_to_net] $::both
} -result {a resistor in the wiring, which this check does not handle: R0 untied_substrate OB 1m}

test balance-no-diffusion {a device without diffusion figures stops the check} -body {
    refused [case no_diffusion] $::both
} -result {device X0 has no ad}

test balance-unknown-net {a net that is not in the netlist stops the check} -body {
    refused [case balanced] {{OA OC}}
} -result {net OC is not in the netlist}

test balance-net-with-itself {a net matched with itself stops the check} -body {
    refused [case balanced] {{OA OA}}
} -result {net OA is matched with itself}

cleanupTests
