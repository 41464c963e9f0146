set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set ngspice_folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# CORNERS
# name process temperature
set corners {
    tt      tt 27
    ss_hot  ss 125
    ff_cold ff -40
}

# GRID
# One 2 um finger, source and bulk at 1.2 V. The drain current of a PMOS
# with its bulk tied to its source depends on VSG and VSD only.
set vin 1.2
set vsg_from 0.3
set vsg_to 1.32
set vsg_step 0.03
set vsd_from 0.02
set vsd_to 0.6
set vsd_step 0.02
set vsg_count [expr {round(($vsg_to - $vsg_from) / $vsg_step) + 1}]
set vsd_count [expr {round(($vsd_to - $vsd_from) / $vsd_step) + 1}]
set device "sg13_lv_pmos w=2u l=0.13u ng=1"

proc deck {process temperature} {
    global ngspice_folder vin device
    global vsg_from vsg_to vsg_step vsd_from vsd_to vsd_step
    set models [file join $ngspice_folder models cornerMOSlv.lib]
    # Half a step past the end, so that rounding cannot drop the last point.
    set vsg_end [expr {$vsg_to + $vsg_step / 2}]
    set vsd_end [expr {$vsd_to + $vsd_step / 2}]
    return "* one PMOS finger, mos_$process at $temperature C
.lib $models mos_$process
.temp $temperature

Vs s 0 $vin
Vsg s g 0
Vsd s d 0
Xm d g s s $device

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsd $vsd_from $vsd_end $vsd_step Vsg $vsg_from $vsg_end $vsg_step
let vsg = v(s) - v(g)
let vsd = v(s) - v(d)
let id = abs(i(Vsd))
wrdata sweep.txt vsg vsd id
.endc
.end
"
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The rows of ngspice's wrdata file as {vsg vsd id}, or an error naming
# the first line that does not parse.
proc read_sweep {path} {
    global vsg_count vsd_count
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path: unexpected line \"$line\""
        }
        lassign $fields - vsg vsd id
        foreach value [list $vsg $vsd $id] {
            if {![string is double -strict $value]} {
                error "$path: unexpected line \"$line\""
            }
        }
        lappend rows [list $vsg $vsd $id]
    }
    set expected [expr {$vsg_count * $vsd_count}]
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] points, expected $expected"
    }
    return $rows
}

# RUNS
file mkdir [file join $root sizing sweeps]
foreach {corner process temperature} $corners {
    set folder [file join $root build sizing $corner]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $ngspice_folder .spiceinit] $folder
    write_text [file join $folder sweep.sp] [deck $process $temperature]
    cd $folder
    set failed [catch {exec ngspice -b sweep.sp > ngspice.log 2>@1}]
    cd $root
    if {$failed} {
        puts stderr "sweep.tcl: ngspice failed at $corner, see $folder/ngspice.log"
        exit 1
    }
    set output [file join $folder sweep.txt]
    if {![file exists $output]} {
        puts stderr "sweep.tcl: ngspice wrote no sweep at $corner, see $folder/ngspice.log"
        exit 1
    }
    if {[catch {read_sweep $output} rows]} {
        puts stderr "sweep.tcl: $rows"
        exit 1
    }
    set text "# written by sizing/sweep.tcl from cornerMOSlv.lib mos_$process at $temperature C,\
        $device, source and bulk at $vin V; columns vsg (V) vsd (V) id (A)\n"
    foreach row $rows {
        lassign $row vsg vsd id
        append text [format "%.2f %.2f %.6e\n" $vsg $vsd $id]
    }
    write_text [file join $root sizing sweeps $corner.dat] $text
    puts "$corner: [llength $rows] points in sizing/sweeps/$corner.dat"
}
