namespace eval beibias::magic {}

# Runs a Tcl script in Magic without graphics from the project root. Any error
# in the script ends Magic with exit code 1, which fails the call with the
# script's message and the log's path.
proc beibias::magic::run {script log} {
    set rc [beibias::kit::magicrc]
    file mkdir [file dirname $log]
    set wrapper [file rootname $log].tcl
    set channel [open $wrapper w]
    puts $channel [string map [list @SCRIPT@ $script] {
if {[catch {@SCRIPT@} message]} {
    puts stderr "beibias: $message"
    exit 1
}
quit -noprompt
}]
    close $channel
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc $wrapper < /dev/null > $log 2>@1
    } output options]
    if {$status} {
        set reason [lsearch -inline -all [split [beibias::read_file $log] \n] "beibias: *"]
        if {$reason eq ""} {
            set reason [lindex [split [dict get $options -errorinfo] \n] 0]
        }
        error "magic failed ([join $reason {; }]); log in $log"
    }
    return $log
}
