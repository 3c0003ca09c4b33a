source [file join [file dirname [info script]] helpers.tcl]

test nokit-refused {an unknown kit name is refused with its name} -body {
    beibias::kit::use nokit
} -returnCodes error -result {kit nokit is not supported: beibias knows only ihp-sg13g2}

test nokit-command {the command refuses an unknown kit and exits with 1} -body {
    set status [catch {exec tclsh beibias/beibias --kit nokit leaf 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {beibias: kit nokit is not supported: beibias knows only ihp-sg13g2}}

test pdk-set {using the kit sets PDK for child runs whatever it was} -setup {
    set saved $env(PDK)
    set env(PDK) nokit
} -body {
    beibias::kit::use ihp-sg13g2
    set env(PDK)
} -cleanup {
    set env(PDK) $saved
} -result ihp-sg13g2

test pdk-root-missing {an unset PDK_ROOT stops the run} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    beibias::kit::use ihp-sg13g2
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test kit-folder-missing {a kit root without the kit's folder stops the run} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [scratch kit]
} -body {
    beibias::kit::use ihp-sg13g2
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit ihp-sg13g2 is not on this machine: no folder *}

test kit-files {the kit gives Magic's start-up file and ngspice's .spiceinit} -body {
    list [file exists [beibias::kit::magicrc]] [file exists [beibias::kit::spiceinit]]
} -result {1 1}

cleanupTests
