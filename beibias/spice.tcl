namespace eval beibias::spice {
    variable jobs {}
    variable next 0
    variable default_steps 10000
}

# Runs one deck in its own run folder with the kit's .spiceinit beside it and
# returns the "name = value" figures that it printed. An error line, a missing
# figure, an exit code other than zero or more analyses than 'steps' fails the
# run. Standard output goes to ngspice.log and standard error to ngspice.err,
# so that a note on one cannot split a printed line of the other.
proc beibias::spice::run {deck folder {expected {}} {steps 0}} {
    set result [batch [list [dict create deck $deck folder $folder expected $expected steps $steps]] 1]
    return [dict get [lindex $result 0] figures]
}

# Runs decks side by side, at most 'workers' at a time (0 takes the core
# count). Each job is a dict of deck, folder and optional expected, steps and
# then, a command that is given the log text as the run ends and whose result
# is kept in place of the text. Returns one dict a job with its figures, its
# text or result and its seconds, in job order. A failed job stops new
# starts, and the first failure is raised once all running jobs have ended.
proc beibias::spice::batch {list {workers 0}} {
    variable jobs
    variable next
    if {$workers <= 0} {
        set workers [cores]
    }
    set jobs {}
    foreach job $list {
        dict set job state waiting
        prepare $job
        lappend jobs $job
    }
    set next 0
    while {1} {
        lassign [tally] running failure
        while {$failure eq "" && $running < $workers && $next < [llength $jobs]} {
            start $next
            incr next
            lassign [tally] running failure
        }
        if {$running == 0} {
            break
        }
        vwait [namespace current]::finished
    }
    if {$failure ne ""} {
        error $failure
    }
    set results [lmap job $jobs {dict filter $job key figures text result folder seconds}]
    set jobs {}
    return $results
}

# Running jobs and the first failure so far.
proc beibias::spice::tally {} {
    variable jobs
    set running 0
    set failure ""
    foreach job $jobs {
        switch -- [dict get $job state] {
            running {
                incr running
            }
            failed {
                if {$failure eq ""} {
                    set failure [dict get $job message]
                }
            }
        }
    }
    return [list $running $failure]
}

proc beibias::spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot read the core count of this machine"
    }
    return $count
}

# The run folder is emptied first, so only one under build/ is taken.
proc beibias::spice::prepare {job} {
    set deck [dict get $job deck]
    set folder [dict get $job folder]
    if {![file exists $deck]} {
        error "deck $deck is missing"
    }
    under_build $folder
    file delete -force $folder
    file mkdir $folder
    file copy -force $deck [file join $folder [file tail $deck]]
    file copy -force [beibias::kit::spiceinit] [file join $folder .spiceinit]
}

proc beibias::spice::under_build {folder} {
    if {[lindex [file split $folder] 0] ne "build" || [llength [file split $folder]] < 2} {
        error "run folder $folder is not under build/"
    }
}

proc beibias::spice::start {index} {
    variable jobs
    variable default_steps
    set job [lindex $jobs $index]
    set folder [dict get $job folder]
    set limit [expr {[dict exists $job steps] && [dict get $job steps] > 0
        ? [dict get $job steps] : $default_steps}]
    set log [open [file join $folder ngspice.log] w]

    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b [file tail [dict get $job deck]] 2> ngspice.err] r} channel]
    cd $here
    if {$status} {
        close $log
        lset jobs $index [dict merge $job [list state failed \
            message "ngspice did not start in $folder: $channel"]]
        set [namespace current]::finished $index
        return
    }
    fconfigure $channel -blocking 0 -buffering line
    lset jobs $index [dict merge $job [list state running channel $channel log $log \
        limit $limit steps_seen 0 killed 0 partial {} started [clock milliseconds]]]
    fileevent $channel readable [list [namespace current]::readable $index]
}

# Counts analyses as they are printed, so a run that goes on past its step
# count is stopped there rather than by a clock. Only whole lines are
# searched, and the rest waits for the next read.
proc beibias::spice::readable {index} {
    variable jobs
    set job [lindex $jobs $index]
    set channel [dict get $job channel]
    set chunk [read $channel]
    puts -nonewline [dict get $job log] $chunk
    set text "[dict get $job partial]$chunk"
    set end [string last \n $text]
    dict set job partial [string range $text $end+1 end]
    dict incr job steps_seen [regexp -all -line {^No\. of Data Rows} [string range $text 0 $end]]
    if {[dict get $job steps_seen] > [dict get $job limit] && ![dict get $job killed]} {
        dict set job killed 1
        catch {exec kill {*}[pid $channel]}
    }
    lset jobs $index $job
    if {[eof $channel]} {
        finish $index
    }
}

proc beibias::spice::finish {index} {
    variable jobs
    set job [lindex $jobs $index]
    set channel [dict get $job channel]
    set folder [dict get $job folder]
    fconfigure $channel -blocking 1
    set status [catch {close $channel} output]
    close [dict get $job log]
    set text [beibias::read_file [file join $folder ngspice.log]]
    dict set job text $text
    dict set job errors [beibias::read_file [file join $folder ngspice.err]]
    dict set job seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    dict unset job channel
    dict unset job log

    if {[dict get $job killed]} {
        set message "ngspice run in $folder went past its step count of [dict get $job limit] analyses"
    } elseif {[catch {check $job $status $output} figures]} {
        set message $figures
    } else {
        set message ""
        dict set job figures $figures
        if {[dict exists $job then]} {
            if {[catch {{*}[dict get $job then] $text} result]} {
                set message "ngspice run in $folder: $result"
            } else {
                dict set job result $result
                dict unset job text
            }
        }
    }
    if {$message eq ""} {
        dict set job state done
    } else {
        dict set job state failed
        dict set job message $message
    }
    lset jobs $index $job
    set [namespace current]::finished $index
}

proc beibias::spice::check {job status output} {
    set folder [dict get $job folder]
    set text [dict get $job text]
    set both "[dict get $job errors]\n$text"
    if {$status} {
        error "ngspice failed in $folder: [first_error $both $output]"
    }
    set errors [lsearch -all -inline -regexp [lsearch -all -inline -glob [split $both \n] *rror*] \
        {^\s*[Ee]rror}]
    if {[llength $errors] > 0} {
        error "ngspice reported an error in $folder: [lindex $errors 0]"
    }
    if {[catch {figures $text} figures]} {
        error "ngspice run in $folder: $figures"
    }
    set expected [expr {[dict exists $job expected] ? [dict get $job expected] : {}}]
    foreach figure $expected {
        if {![dict exists $figures $figure]} {
            error "ngspice run in $folder printed no value for $figure"
        }
    }
    return $figures
}

proc beibias::spice::first_error {text fallback} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line]} {
            return [string trim $line]
        }
    }
    return [lindex [split $fallback \n] 0]
}

# A line that names a figure but holds no number is an error, never a zero.
proc beibias::spice::figures {text} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line \
            {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $text] {
        if {![beibias::finite $value]} {
            error "unparsed value for $name: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Lines that start with 'tag', each with exactly 'count' numbers after it.
proc beibias::spice::rows {text tag count} {
    set rows {}
    foreach line [lsearch -all -inline -glob [split $text \n] "$tag *"] {
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $values] != $count} {
            error "a '$tag' line holds [llength $values] values where $count belong: [string trim $line]"
        }
        foreach value $values {
            if {![beibias::finite $value]} {
                error "unparsed value '$value' in line: [string trim $line]"
            }
        }
        lappend rows $values
    }
    return $rows
}
