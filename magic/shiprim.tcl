package provide shiprim 0.1

set dir [file dirname [file normalize [info script]]]
source [file join $dir rules.tcl]
foreach part {common via_stack row mos rings} {
    source [file join $dir primitives $part.tcl]
}
unset dir part
