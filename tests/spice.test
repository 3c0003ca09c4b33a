source [file join [file dirname [info script]] helpers.tcl]

set folder [scratch spice]

proc deck {name text} {
    set path [file join $::folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test figures-read {printed figures come back by name} -body {
    set path [deck divider "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb=v(b)\necho \"vb = \$&vb\"\n.endc\n.end"]
    dict get [beibias::spice::run $path [file join $folder divider] vb] vb
} -result 0.75

test figure-missing {a figure that the run did not print fails and names the folder} -body {
    beibias::spice::run [file join $folder divider.sp] [file join $folder divider_missing] {vb va}
} -returnCodes error -result {ngspice run in build/tests/spice/divider_missing printed no value for va}

test figure-garbled {a figure with no number fails, never reads as zero} -body {
    beibias::spice::figures "vb = 0.75\nva = nan(ind)\n"
} -returnCodes error -result {unparsed value for va: 'nan(ind)'}

test figure-empty {a figure printed with an empty value fails} -body {
    beibias::spice::figures "gm_id = \n"
} -returnCodes error -result {unparsed value for gm_id: ''}

test run-error {an ngspice error line fails the run} -body {
    set path [deck broken "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x=v(nothere)\necho \"x = \$&x\"\n.endc\n.end"]
    beibias::spice::run $path [file join $folder broken] x
} -returnCodes error -match glob -result {ngspice reported an error in build/tests/spice/broken: *}

test deck-missing {a missing deck fails} -body {
    beibias::spice::run [file join $folder nothere.sp] [file join $folder nothere]
} -returnCodes error -result "deck build/tests/spice/nothere.sp is missing"

test folder-outside-build {a run folder outside build/ is refused before anything is deleted} -body {
    beibias::spice::run [file join $folder divider.sp] tests
} -returnCodes error -result {run folder tests is not under build/}

cleanupTests
