set tests [file dirname [file normalize [info script]]]
set pending [file join [file dirname $tests] signoff pending]
if {[lindex $argv 0] eq "--folder"} {
    lassign $argv - tests pending
    set argv [lrange $argv 3 end]
    set argc [llength $argv]
}

proc listed_misses {pending} {
    set misses {}
    if {![file exists $pending]} {
        puts "no pending list at $pending"
        exit 1
    }
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^misses:(\S+)} $line -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

# Cases named under misses: in the pending list are reported apart.
set misses [listed_misses $pending]
set passed {}
set failed {}
set files [lsort [glob -directory $tests *.test]]
if {$argc > 0} {
    set files [lmap name $argv {file join $tests $name}]
}

foreach file $files {
    set suite [file tail $file]
    set status [catch {
        exec [info nameofexecutable] $file -verbose {pass skip error} 2>@1
    } output]
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $suite/$name
            incr seen
        } elseif {[regexp {^(\+\+\+\+|====) (\S+) (FAILED|SKIPPED)} $line -> - name]} {
            # a skipped case could not run, which counts as a failure
            if {"$suite/$name" ni $failed} {
                lappend failed $suite/$name
            }
            incr seen
        }
    }
    if {$seen == 0 || ($status && [llength [lsearch -all -inline $failed $suite/*]] == 0)} {
        lappend failed $suite
        puts "$suite did not run to its end:\n$output"
    }
    set shown 0
    foreach name [lsearch -all -inline $failed $suite/*] {
        if {$name ni $misses && !$shown} {
            puts $output
            set shown 1
        }
    }
}

set listed [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
set stale [lmap name $misses {expr {$name in $passed ? $name : [continue]}}]
foreach name $listed {
    puts "miss (listed in signoff/pending): $name"
}
foreach name $stale {
    puts "listed miss now passes, drop its row from signoff/pending: $name"
}
puts "[llength $passed] passed, [expr {[llength $unlisted] + [llength $stale]}] failed"
exit [expr {[llength $unlisted] + [llength $stale] > 0}]
