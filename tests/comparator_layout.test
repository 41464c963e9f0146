source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Each test builds the comparator's layout with magic/build.tcl from a
# netlist of its own, as the Makefile does from the schematic's, and reads
# the error the build stops with.

namespace eval comparator_layout {
    variable cases [file join $layout::root tests cases comparator_layout]
    variable rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable runs 0
}

proc comparator_layout::build {netlist} {
    variable runs
    set out [file join $layout::work comparator_layout run[incr runs]]
    file delete -force $out
    file mkdir [file join $out netlist]
    if {$netlist ne ""} {
        file copy [file join $comparator_layout::cases $netlist] [file join $out netlist comparator.spice]
    }
    set code [catch {
        exec env SHIPRIM_CELL=comparator SHIPRIM_OUT=$out \
            magic -dnull -noconsole -rcfile $comparator_layout::rc \
            [file join $layout::root magic build.tcl] 2>@1
    } log]
    set message ""
    regexp {build: comparator: ([^\n]*)} $log -> message
    list [expr {$code ? "failed" : "built"}] [file exists [file join $out gds comparator.gds]] $message
}

test comparator-layout-no-netlist {no netlist of the schematic} -body {
    comparator_layout::build ""
} -match glob -result {failed 0 {couldn't open*}}

test comparator-layout-empty-netlist {a netlist without devices} -body {
    comparator_layout::build empty.spice
} -match glob -result {failed 0 {comparator: no device in*}}

test comparator-layout-no-finger-count {a device without ng} -body {
    comparator_layout::build no_ng.spice
} -match glob -result {failed 0 {comparator: device Mreference in * has no ng}}

test comparator-layout-pair-unequal {the two devices of the input pair differ} -body {
    comparator_layout::build pair_unequal.spice
} -result {failed 0 {comparator: Msense differs from Mreference in the schematic}}

test comparator-layout-device-missing {a device the layout draws is not in the schematic} -body {
    comparator_layout::build pair_only.spice
} -result {failed 0 {comparator: the schematic has no device Minput1}}

cleanupTests
