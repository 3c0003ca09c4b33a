namespace eval beibias::kit {
    variable supported {ihp-sg13g2}
    variable name ihp-sg13g2
}

# Every run names the kit itself, because $PDK on this machine points at
# another kit and the kit's .spiceinit would load that one's models.
proc beibias::kit::use {kit} {
    variable supported
    variable name
    if {$kit ni $supported} {
        error "kit $kit is not supported: beibias knows only [join $supported {, }]"
    }
    set root [root_of $kit]
    if {![file isdirectory $root]} {
        error "kit $kit is not on this machine: no folder $root"
    }
    set name $kit
    set ::env(PDK) $kit
    return $root
}

proc beibias::kit::root_of {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit]
}

proc beibias::kit::root {} {
    variable name
    return [root_of $name]
}

proc beibias::kit::magicrc {} {
    variable name
    set path [file join [root] libs.tech magic $name.magicrc]
    if {![file exists $path]} {
        error "kit $name has no Magic start-up file at $path"
    }
    return $path
}

proc beibias::kit::spiceinit {} {
    set path [file join [root] libs.tech ngspice .spiceinit]
    if {![file exists $path]} {
        error "kit [set [namespace current]::name] has no .spiceinit at $path"
    }
    return $path
}

proc beibias::kit::models {} {
    set path [file join [root] libs.tech ngspice models]
    if {![file isdirectory $path]} {
        error "kit [set [namespace current]::name] has no ngspice models at $path"
    }
    return $path
}

# Process corners of the low-voltage MOS devices, read from the sections of
# cornerMOSlv.lib (mos_tt and so on, without the mismatch and stat ones).
proc beibias::kit::corners {} {
    set path [file join [models] cornerMOSlv.lib]
    set text [beibias::read_file $path]
    set corners [regexp -all -inline -line -nocase {^\s*\.lib\s+mos_([a-z]+)\s*$} $text]
    set corners [lsort -unique [lmap {- corner} $corners {string tolower $corner}]]
    if {[llength $corners] == 0} {
        error "no process corners found in $path"
    }
    return $corners
}

# The .lib line that selects a process corner.
proc beibias::kit::mos_corner {corner} {
    set known [corners]
    if {$corner ni $known} {
        error "unknown process corner '$corner': cornerMOSlv.lib has [join $known {, }]"
    }
    return ".lib cornerMOSlv.lib mos_$corner"
}

# A file that cannot be read gives an empty text.
proc beibias::read_file {path} {
    if {[catch {open $path} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    return $text
}

# Case names listed under misses:SUITE/ in the pending list.
proc beibias::listed_misses {pending suite} {
    if {![file exists $pending]} {
        error "no pending list at $pending"
    }
    set misses {}
    foreach line [split [read_file $pending] \n] {
        if {[regexp "^misses:$suite/(\\S+)" $line -> name]} {
            lappend misses $name
        }
    }
    return $misses
}

# A number that can enter a sum: no NaN, no infinity, no overflow.
proc beibias::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}
