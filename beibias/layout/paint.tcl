# PAINT HELPERS
namespace eval beibias::paint {
    namespace export rect
}

# coordinates in microns
proc beibias::paint::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The cell must be new to this Magic process, so the script runs from the
# project root, where no leaf .mag lies on the search path.
proc beibias::paint::start {cell} {
    drc off
    load $cell -silent
}

# Fails the script on any Magic DRC error, so that a broken leaf is never saved.
# Magic marks an error beside the failing edge and lists only errors inside
# the box, so the box is grown past the cell first.
proc beibias::paint::drc_clean {cell} {
    select top cell
    box grow c 2um
    drc on
    drc check
    drc catchup
    set errors [drc listall why]
    drc off
    if {[llength $errors] > 0} {
        error "magic drc: $cell has errors: $errors"
    }
}

# Magic stamps every save with the time. A fixed stamp keeps a rebuilt leaf
# equal to its committed view.
proc beibias::paint::finish {cell generator} {
    beibias::paint::drc_clean $cell
    property generator $generator
    set folder [folder]
    file mkdir $folder
    set path [file join $folder $cell.mag]
    save $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Leaf views go beside their scripts unless the caller names another folder.
proc beibias::paint::folder {} {
    if {[info exists ::leaf_folder]} {
        return $::leaf_folder
    }
    return cells/leaf
}
