source [file join [file dirname [file normalize [info script]]] layout.tcl]

# The runner runs in its own tclsh on a folder of made-up tests, so that
# its verdict can be read from its exit code and its last line.

set runner_source [file join $layout::root tests all.tcl]
set runner_count 0

proc run_suite {tests {misses ""}} {
    set folder [file join $layout::work runner[incr ::runner_count]]
    file delete -force $folder
    file mkdir $folder
    file copy $::runner_source $folder
    dict for {name body} $tests {
        set channel [open [file join $folder $name.test] w]
        puts $channel "package require tcltest 2.5\nnamespace import -force ::tcltest::test\n$body"
        close $channel
    }
    if {$misses ne "none"} {
        set channel [open [file join $folder misses] w]
        puts $channel "# made-up misses\n$misses"
        close $channel
    }
    set log [file join $folder run.txt]
    set code [catch {exec tclsh [file join $folder all.tcl] > $log 2>@1}]
    set channel [open $log]
    set output [read $channel]
    close $channel
    list $code [lindex [split [string trim $output] \n] end]
}

set passing {test good-one {} -body {expr 1} -result 1}
set failing {test bad-one {} -body {expr 1} -result 2}

test runner-all-pass {two passing tests} -body {
    run_suite [dict create a $passing b {test good-two {} -body {expr 2} -result 2}]
} -result {0 {2 passed, 0 failed}}

test runner-unlisted-failure {a failure not in misses fails the run} -body {
    run_suite [dict create a $passing b $failing]
} -result {1 {1 passed, 1 failed}}

test runner-listed-failure {a failure in misses passes the run} -body {
    run_suite [dict create a $passing b $failing] "bad-one expected to fail"
} -result {0 {1 passed, 1 failed}}

test runner-listed-passes {a listed miss that passes fails the run} -body {
    run_suite [dict create a $passing] "good-one no longer a miss"
} -result {1 {1 passed, 0 failed}}

test runner-listed-never-ran {a listed name with no test fails the run} -body {
    run_suite [dict create a $passing] "no-such-test gone"
} -result {1 {1 passed, 0 failed}}

test runner-no-misses-file {a missing list of misses fails the run} -body {
    run_suite [dict create a $passing] none
} -match glob -result {1 *}

test runner-broken-file {a test file that does not load fails the run} -body {
    run_suite [dict create a $passing b "test broken \{"]
} -result {1 {1 passed, 1 failed}}

cleanupTests
