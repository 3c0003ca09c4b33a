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

test figure-nan {a figure printed as nan fails, although Tcl reads it as a double} -body {
    beibias::spice::figures "vb = nan\n"
} -returnCodes error -result {unparsed value for vb: 'nan'}

test figure-garbled-run {a garbled figure in a run names the run folder} -body {
    set path [deck garbled "garbled\nv1 a 0 1\n.control\nop\necho \"vb = 1.2.3\"\n.endc\n.end"]
    beibias::spice::run $path [file join $folder garbled] vb
} -returnCodes error -result {ngspice run in build/tests/spice/garbled: unparsed value for vb: '1.2.3'}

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

# STEP COUNT AND PARALLEL RUNS
set three [deck three "three ops\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nop\nop\necho \"done = 1\"\n.endc\n.end"]

test steps-within {a run of exactly its step count passes} -body {
    beibias::spice::run $three [file join $folder three_ok] done 3
} -result {done 1}

test steps-past {a run past its step count is stopped and names its folder} -body {
    beibias::spice::run $three [file join $folder three_stopped] done 2
} -returnCodes error -result {ngspice run in build/tests/spice/three_stopped went past its step count of 2 analyses}

test batch-order {parallel runs come back in job order whatever order they end in} -body {
    set slow [deck slow "slow\nv1 a 0 1\nr1 a 0 1k\n.control\nlet k=0\nwhile k < 200\nop\nlet k=k+1\nend\necho \"which = 1\"\n.endc\n.end"]
    set fast [deck fast "fast\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"which = 2\"\n.endc\n.end"]
    set results [beibias::spice::batch [list \
        [dict create deck $slow folder [file join $folder order_slow] expected which] \
        [dict create deck $fast folder [file join $folder order_fast] expected which]] 2]
    lmap result $results {dict get $result figures which}
} -result {1 2}

test batch-failure {one failed run fails the batch and names its folder} -body {
    set broken [file join $folder broken.sp]
    beibias::spice::batch [list \
        [dict create deck $three folder [file join $folder batch_good]] \
        [dict create deck $broken folder [file join $folder batch_broken] expected x]] 2
} -returnCodes error -match glob -result {ngspice reported an error in build/tests/spice/batch_broken: *}

cleanupTests
