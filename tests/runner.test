package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases runner]

proc runner {pending args} {
    set status [catch {
        exec [info nameofexecutable] [file join $::here all.tcl] --folder $::cases \
            [file join $::cases $pending] {*}$args
    } output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] $output]
}

test listed-miss {a listed failing case is reported apart and passes the run} -body {
    lassign [runner pending_listed sample.test] status last output
    list $status $last [string match "*miss (listed in signoff/pending): sample.test/wrong*" $output]
} -result {0 {1 passed, 0 failed} 1}

test unlisted-failure {an unlisted failing case fails the run} -body {
    lassign [runner pending_empty sample.test] status last
    list $status $last
} -result {1 {1 passed, 1 failed}}

test stale-miss {a listed miss that now passes fails the run} -body {
    lassign [runner pending_stale sample.test] status last output
    list $status $last [string match "*drop its row from signoff/pending: sample.test/sum*" $output]
} -result {1 {1 passed, 1 failed} 1}

test crashed-suite {a suite that stops before any case fails the run} -body {
    lassign [runner pending_empty crash.test] status last
    list $status $last
} -result {1 {0 passed, 1 failed}}

test missing-pending {a missing pending list stops the run} -body {
    lassign [runner no_such_file sample.test] status last
    list $status [string match "no pending list at *no_such_file" $last]
} -result {1 1}

cleanupTests
