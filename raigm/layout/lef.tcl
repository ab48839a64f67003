# Abstract of a drawn cell for the level above: the labelled ports on their metal, and every other
# shape under an obstruction (lef write -hide). Run from the project's root with CELL set.
set cell $env(CELL)
gds read build/$cell/$cell.gds
load $cell
file mkdir build/lef
lef write build/lef/$cell.lef -hide

# GENERATED NOTE
set path build/lef/$cell.lef
set handle [open $path r]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle "# Written by raigm/layout/lef.tcl (make lef) from build/$cell/$cell.gds; do not edit.\n$text"
close $handle
quit -noprompt
