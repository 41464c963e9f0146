set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]

namespace eval loop {
    variable results [file join $here results.txt]
    variable work [file join $root build study loop]
    variable budget 500e-12
    variable loads {0.5e-3 1e-3 5e-3 10e-3}
    variable corner_names [dict keys [corners]]
    # A one-sigma replica current error of 3.7%, the kit's mismatch of one
    # 2 um finger at ff, taken at every corner.
    variable replica_sigma 0.037
}

# OFFSET SETS
# Eight standard normal draws from a fixed seed (Tcl's own generator and
# the Box-Muller transform), scaled by sigma.
proc loop::offset_set {seed sigma} {
    variable slots
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set values {}
    for {set k 0} {$k < $slots} {incr k} {
        set u1 [expr {rand()}]
        set u2 [expr {rand()}]
        lappend values [expr {$sigma * sqrt(-2 * log($u1)) * cos(2 * $pi * $u2)}]
    }
    return $values
}

# RUNS
# Each group is a list of settings dicts, each with its own name. The
# delay group comes first: the others take the comparator delay that
# brings the loop delay to its budget from it.
proc loop::group_delay {} {
    variable corner_names
    set runs {}
    foreach corner $corner_names {
        lappend runs [dict create name delay_${corner}_driver mode delay corner $corner delay_on 0 delay_off 0]
        lappend runs [dict create name delay_${corner}_measured mode delay corner $corner]
    }
    return $runs
}

proc loop::budget_delays {corner} {
    variable budget
    set figures [stored delay_${corner}_driver]
    list \
        delay_on [expr {$budget - [dict get $figures loop_delay_on_ps] * 1e-12}] \
        delay_off [expr {$budget - [dict get $figures loop_delay_off_ps] * 1e-12}]
}

proc loop::group_corners {} {
    variable corner_names
    variable loads
    set runs {}
    foreach corner $corner_names {
        foreach load $loads {
            set tag [load_tag $load]
            lappend runs [dict create name corners_${corner}_${tag}_budget mode steady corner $corner load $load window 2e-6 long 1 {*}[budget_delays $corner]]
            lappend runs [dict create name corners_${corner}_${tag}_measured mode steady corner $corner load $load window 2e-6 long 1]
        }
    }
    return $runs
}

proc loop::group_replica {} {
    variable corner_names
    variable loads
    variable replica_sigma
    set runs {}
    foreach corner $corner_names {
        foreach load $loads {
            foreach {tag factor} [list weak [expr {1 - 3 * $replica_sigma}] strong [expr {1 + 3 * $replica_sigma}]] {
                lappend runs [dict create name replica_${corner}_[load_tag $load]_$tag mode steady corner $corner load $load replica $factor {*}[budget_delays $corner]]
            }
        }
    }
    return $runs
}

proc loop::group_loop_delay {} {
    variable corner_names
    set runs {}
    foreach corner $corner_names {
        set driver [stored delay_${corner}_driver]
        set own [expr {max([dict get $driver loop_delay_on_ps], [dict get $driver loop_delay_off_ps]) * 1e-12}]
        foreach load {5e-3 10e-3} {
            foreach total {0 0.25e-9 0.5e-9 0.75e-9 1e-9 1.25e-9 1.5e-9} {
                set delay [expr {max(0, $total - $own)}]
                set tag [format %04.0f [expr {$total * 1e12}]]
                lappend runs [dict create name loop_delay_${corner}_[load_tag $load]_$tag mode steady corner $corner load $load delay_on $delay delay_off $delay]
            }
        }
    }
    return $runs
}

proc loop::group_lead {} {
    variable corner_names
    set runs {}
    set variants {
        lead0    {lead 0}
        lead2p5  {lead 2.5e-3}
        lead5    {lead 5e-3}
        lead10   {lead 10e-3}
        tau1p5   {tau 1.5e-9}
        tau2p4   {tau 2.4e-9}
        tau3p6   {tau 3.6e-9}
        tau6     {tau 6e-9}
        cvs2     {sense_capacitance 2e-12}
        cvs10    {sense_capacitance 10e-12}
    }
    foreach corner $corner_names {
        foreach {tag variant} $variants {
            lappend runs [dict create name lead_${corner}_5ma_$tag mode steady corner $corner load 5e-3 {*}$variant {*}[budget_delays $corner]]
        }
    }
    return $runs
}

proc loop::group_return {} {
    variable corner_names
    set runs {}
    foreach corner $corner_names {
        lappend runs [dict create name return_${corner}_5ma_vss mode steady corner $corner load 5e-3 sense_return vss {*}[budget_delays $corner]]
    }
    lappend runs [dict create name return_tt_10ma_vss mode steady corner tt load 10e-3 sense_return vss {*}[budget_delays tt]]
    return $runs
}

proc loop::group_load_step {} {
    variable corner_names
    variable replica_sigma
    set runs {}
    foreach corner $corner_names {
        lappend runs [dict create name load_step_${corner} mode load_step corner $corner {*}[budget_delays $corner]]
        lappend runs [dict create name load_step_${corner}_weak mode load_step corner $corner replica [expr {1 - 3 * $replica_sigma}] {*}[budget_delays $corner]]
    }
    return $runs
}

proc loop::group_line_step {} {
    variable corner_names
    set runs {}
    foreach corner $corner_names {
        lappend runs [dict create name line_step_${corner} mode line_step corner $corner {*}[budget_delays $corner]]
    }
    return $runs
}

proc loop::group_startup {} {
    variable corner_names
    variable replica_sigma
    set runs {}
    foreach corner $corner_names {
        lappend runs [dict create name startup_${corner} mode startup corner $corner settle 0 window 0.8e-6 {*}[budget_delays $corner]]
    }
    lappend runs [dict create name startup_ff_cold_strong mode startup corner ff_cold settle 0 window 0.8e-6 replica [expr {1 + 3 * $replica_sigma}] {*}[budget_delays ff_cold]]
    return $runs
}

proc loop::group_kick {} {
    variable corner_names
    set runs {}
    set high [lrepeat 8 20e-3]
    set low [lrepeat 8 -20e-3]
    foreach corner $corner_names {
        lappend runs [dict create name kick_${corner}_high mode kick corner $corner settle 200e-9 window 200e-9 offsets $high]
        lappend runs [dict create name kick_${corner}_low mode kick corner $corner settle 200e-9 window 200e-9 offsets $low]
        lappend runs [dict create name kick_${corner}_0p5ma_off mode steady corner $corner load 0.5e-3 kick 0 {*}[budget_delays $corner]]
    }
    lappend runs [dict create name kick_tt_single mode kick corner tt settle 200e-9 window 200e-9 offsets $high kick_slices 1 kick_rise 50e-12]
    foreach rise {50e-12 400e-12} {
        lappend runs [dict create name kick_tt_0p5ma_rise[format %.0f [expr {$rise * 1e12}]] mode steady corner tt load 0.5e-3 kick_rise $rise {*}[budget_delays tt]]
    }
    return $runs
}

proc loop::group_step {} {
    set runs {}
    foreach corner {tt ff_cold} {
        foreach step {20e-12 5e-12} {
            lappend runs [dict create name step_${corner}_5ma_[format %.0f [expr {$step * 1e12}]]ps mode steady corner $corner load 5e-3 step_max $step {*}[budget_delays $corner]]
        }
    }
    return $runs
}

# Forty offset sets for each corner, sigma and load, named
# PREFIX_CORNER_LOAD_SIGMAmv[_TAG]_SEED, with SETTINGS added to each run.
proc loop::offset_runs {prefix corners sigmas loads {tag {}} {settings {}}} {
    set runs {}
    foreach corner $corners {
        foreach sigma $sigmas {
            foreach load $loads {
                for {set seed 1} {$seed <= 40} {incr seed} {
                    set name ${prefix}_${corner}_[load_tag $load]_[format %.2f [expr {$sigma * 1e3}]]mv
                    if {$tag ne ""} {
                        append name _$tag
                    }
                    append name _[format %02d $seed]
                    lappend runs [dict create name $name mode steady corner $corner load $load seed $seed sigma $sigma offsets [offset_set $seed $sigma] {*}[budget_delays $corner] {*}$settings]
                }
            }
        }
    }
    return $runs
}

# The offsets, sigma and variant groups run at the plan's lead of 5 mV,
# the stronger group at the 7.5 mV that the study chose.
proc loop::group_offsets {} {
    offset_runs offsets {tt ff_cold} {3e-3 3.45e-3 5e-3} {0.5e-3 5e-3 10e-3} {} {lead 5e-3}
}

proc loop::group_sigma {} {
    offset_runs sigma {tt ff_cold} {1.5e-3 2e-3} {5e-3 10e-3} {} {lead 5e-3}
}

proc loop::group_variant {} {
    concat \
        [offset_runs variant tt 3e-3 {5e-3 10e-3} lead7p5 {lead 7.5e-3}] \
        [offset_runs variant tt 3e-3 {5e-3 10e-3} tau6 {lead 5e-3 tau 6e-9}]
}

proc loop::group_stronger {} {
    concat \
        [offset_runs stronger ff_cold 3e-3 {5e-3 10e-3} lead7p5 {lead 7.5e-3}] \
        [offset_runs stronger {tt ff_cold} 5e-3 {5e-3 10e-3} lead7p5 {lead 7.5e-3}] \
        [offset_runs stronger tt 3e-3 0.5e-3 lead7p5 {lead 7.5e-3}]
}

proc loop::group_own {} {
    offset_runs own {tt ff_cold} 3.45e-3 {5e-3 10e-3} lead7p5 {lead 7.5e-3}
}

proc loop::load_tag {load} {
    string map {. p} [format %gma [expr {$load * 1e3}]]
}

# RESULTS
proc loop::read_results {} {
    variable results
    set stored [dict create]
    if {![file exists $results]} {
        return $stored
    }
    set channel [open $results]
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) (\w+) = (\S+)$} $line -> run name value]} {
            close $channel
            error "garbled line in $results: $line"
        }
        dict set stored $run $name $value
    }
    close $channel
    return $stored
}

proc loop::stored {run} {
    variable stored
    if {![dict exists $stored $run]} {
        error "no figures of $run; run its group first"
    }
    dict get $stored $run
}

proc loop::write_results {} {
    variable results
    variable stored
    set channel [open $results.part w]
    puts $channel "# Written by study/loop/sweep.tcl: run, figure = value."
    foreach run [lsort [dict keys $stored]] {
        dict for {name value} [dict get $stored $run] {
            puts $channel "$run $name = [format %.6g $value]"
        }
    }
    close $channel
    file rename -force $results.part $results
}

# POOL
proc loop::launch {settings} {
    variable work
    variable running
    set name [dict get $settings name]
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder settings.txt] w]
    puts $channel $settings
    close $channel
    set pipe [open "|[list tclsh [file join $::here run.tcl] $folder] 2>@1"]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list loop::collect $pipe $name $folder]
    dict set running $pipe $name
}

proc loop::collect {pipe name folder} {
    variable running
    variable stored
    variable failures
    variable finished
    append ::output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set figures_file [file join $folder figures.txt]
    if {$failed || ![file exists $figures_file]} {
        lappend failures $name
        puts "$name failed: [string trim $::output($pipe)] $message"
        dict unset stored $name
    } else {
        dict set stored $name [read_figures $figures_file]
    }
    unset ::output($pipe)
    dict unset running $pipe
    incr finished
}

proc loop::run_group {group jobs} {
    variable running
    variable finished
    set runs [group_$group]
    set running [dict create]
    set finished 0
    set total [llength $runs]
    set started [clock seconds]
    while {[llength $runs] || [dict size $running]} {
        while {[llength $runs] && [dict size $running] < $jobs} {
            launch [lindex $runs 0]
            set runs [lrange $runs 1 end]
        }
        vwait loop::finished
        if {$finished % 20 == 0 || $finished == $total} {
            puts "$group: $finished of $total in [expr {[clock seconds] - $started}] s"
        }
    }
    write_results
}

# COMMAND
set groups {delay corners replica loop_delay lead return load_step line_step startup kick step offsets sigma variant stronger own}
set jobs 6
set only {}
foreach {option value} $argv {
    switch -- $option {
        -jobs {set jobs $value}
        -only {set only $value}
        default {
            puts stderr "usage: tclsh study/loop/sweep.tcl ?-jobs N? ?-only {group ...}?"
            exit 2
        }
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
foreach group $only {
    if {$group ni $groups} {
        puts stderr "no group $group; the groups are $groups"
        exit 2
    }
}
set loop::stored [loop::read_results]
set loop::failures {}
foreach group $groups {
    if {[llength $only] && $group ni $only} {
        continue
    }
    foreach run [dict keys $loop::stored] {
        if {[string match ${group}_* $run]} {
            dict unset loop::stored $run
        }
    }
    loop::run_group $group $jobs
}
if {[llength $loop::failures]} {
    puts "failed: $loop::failures"
    exit 1
}
