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

test corners-read {the process corners are read from cornerMOSlv.lib} -body {
    beibias::kit::corners
} -result {ff fs sf ss tt}

test corner-unknown {an unknown corner stops with the known ones} -body {
    beibias::kit::mos_corner nocorner
} -returnCodes error -result {unknown process corner 'nocorner': cornerMOSlv.lib has ff, fs, sf, ss, tt}

test corner-line {a known corner gives its .lib line} -body {
    beibias::kit::mos_corner sf
} -result {.lib cornerMOSlv.lib mos_sf}

test corners-none {a corner file without sections stops} -setup {
    set saved $env(PDK_ROOT)
    set root [scratch kit_empty]
    file mkdir $root/ihp-sg13g2/libs.tech/ngspice/models
    close [open $root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib w]
    set env(PDK_ROOT) $root
} -body {
    beibias::kit::corners
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {no process corners found in */cornerMOSlv.lib}

cleanupTests
