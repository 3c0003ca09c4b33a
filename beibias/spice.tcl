namespace eval beibias::spice {}

# Runs one deck in its own run folder with the kit's .spiceinit beside it and
# returns the "name = value" figures that it printed. An error line, a
# missing figure or an exit code other than zero fails the run.
proc beibias::spice::run {deck folder {expected {}}} {
    if {![file exists $deck]} {
        error "deck $deck is missing"
    }

    # The run folder is emptied first, so only one under build/ is taken.
    if {[lindex [file split $folder] 0] ne "build" || [llength [file split $folder]] < 2} {
        error "run folder $folder is not under build/"
    }
    file delete -force $folder
    file mkdir $folder
    set name [file tail $deck]
    file copy -force $deck [file join $folder $name]
    file copy -force [beibias::kit::spiceinit] [file join $folder .spiceinit]
    set log [file join $folder ngspice.log]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name > ngspice.log 2>@1} output]
    cd $here

    set text [beibias::read_file $log]
    if {$status} {
        error "ngspice failed in $folder: [first_error $text $output]"
    }
    set errors [lsearch -all -inline -regexp [split $text \n] {^\s*[Ee]rror}]
    if {[llength $errors] > 0} {
        error "ngspice reported an error in $folder: [lindex $errors 0]"
    }
    set figures [figures $text]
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
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unparsed value for $name: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}
