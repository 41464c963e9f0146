set tests_folder [file dirname [file normalize [info script]]]
set outcomes {}

proc read_misses {path} {
    set misses [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# Each test's outcome is read from tcltest's counters around the call, so
# the test files need nothing from the runner.
proc record_outcomes {} {
    rename ::tcltest::test ::tcltest::unrecorded_test
    proc ::tcltest::test {name args} {
        set failed $::tcltest::numTests(Failed)
        set passed $::tcltest::numTests(Passed)
        uplevel 1 [list ::tcltest::unrecorded_test $name {*}$args]
        if {$::tcltest::numTests(Failed) > $failed} {
            lappend ::outcomes $name failed
        } elseif {$::tcltest::numTests(Passed) > $passed} {
            lappend ::outcomes $name passed
        }
    }
}

proc count {wanted} {
    set n 0
    foreach {name outcome} $::outcomes {
        if {$outcome eq $wanted} {
            incr n
        }
    }
    return $n
}

# Returns 1 when the run fails.
proc run_all {folder} {
    set ::argv {}
    package require tcltest 2.5
    record_outcomes
    set misses [read_misses [file join $folder misses]]

    foreach file [lsort [glob -directory $folder *.test]] {
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "error in [file tail $file]: $message"
            lappend ::outcomes [file tail $file] failed
        }
    }

    # REPORT
    set failing 0
    foreach {name outcome} $::outcomes {
        set listed [dict exists $misses $name]
        if {$outcome eq "failed" && $listed} {
            puts "listed miss: $name [dict get $misses $name]"
        } elseif {$outcome eq "failed"} {
            puts "unlisted failure: $name"
            set failing 1
        } elseif {$listed} {
            puts "listed miss now passes: $name"
            set failing 1
        }
    }
    foreach name [dict keys $misses] {
        if {![dict exists $::outcomes $name]} {
            puts "listed miss never ran: $name"
            set failing 1
        }
    }
    return $failing
}

if {[catch {run_all $tests_folder} failing]} {
    puts "all.tcl: $::errorInfo"
    set failing 1
}
puts "[count passed] passed, [count failed] failed"
flush stdout
exit $failing
