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

# A file that cannot be read gives an empty text.
proc beibias::read_file {path} {
    if {[catch {open $path} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    return $text
}
