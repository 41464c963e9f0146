set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require shiprim

set cell $env(SHIPRIM_CELL)
set out [file normalize $env(SHIPRIM_OUT)]
file mkdir $out/mag $out/gds
cd $out/mag

# Keep the tap 0.5 um from the diffusion, well past pSD.j and Act.b.
set tap_gap 0.5
set tap_width 0.36
set lift_length 0.6

# A test cell is one primitive at one size with what makes it a legal cell.
# The netlist writer reads the same parameters, so no schematic comes from
# drawn geometry. Besides the primitive and its arguments, a spec has:
#   body   net that ties the transistors' bulk
#   tap    a via stack from tap diffusion beside the row (LU.a, LU.b)
#   lift   a via stack from each Metal2 rail up to this metal, for the ports
#   ring   a guard ring around the row, which is then its only body tie
proc draw_test_cell {spec} {
    set result [shiprim::[dict get $spec primitive] {*}[dict get $spec args]]
    set body [dict get $spec body]
    if {[dict exists $spec tap]} {
        lassign [dict get $spec tap] kind metal
        lassign [dict get $result diffusion] x0 y0 x1 y1
        set tx [expr {$x0 - $::tap_gap - $::tap_width}]
        shiprim::via_stack -x $tx -y $y0 -width $::tap_width -height [expr {$y1 - $y0}] \
            -from $kind -to $metal -net $body
    }
    if {[dict exists $spec lift]} {
        dict for {net pieces} [dict get $result terminals] {
            foreach piece $pieces {
                lassign $piece layer rect
                if {$layer eq "metal2"} {
                    lassign $rect x0 y0 x1 y1
                    shiprim::via_stack -x $x0 -y $y0 -width $::lift_length -height [expr {$y1 - $y0}] \
                        -from metal2 -to [dict get $spec lift] -net $net
                }
            }
        }
    }
    if {[dict exists $spec ring]} {
        set ring [lassign [dict get $spec ring] kind]
        shiprim::$kind -around [dict get $result bbox] {*}$ring -net $body
    }
    return $result
}

proc make_ports {names} {
    set index 1
    foreach name $names {
        if {[catch {findlabel $name} message]} {
            error "build: port $name has no label ($message)"
        }
        port make $index
        incr index
    }
}

if {[catch {
    file delete -force $cell.mag
    load $cell -silent
    source [file join $here cells test_cells.tcl]
    if {[dict exists $test_cells $cell]} {
        set spec [dict get $test_cells $cell]
        draw_test_cell $spec
        set ports [dict get $spec ports]
    } else {
        source [file join $here cells $cell.tcl]
    }
    make_ports $ports
    select top cell
    save $cell
    gds write $out/gds/$cell.gds
} message]} {
    puts stderr "build: $cell: $message"
    exit 1
}
quit -noprompt
