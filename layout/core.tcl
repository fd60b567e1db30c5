# Abbisa core leaves, drawn into the current folder (make layout runs it in build/layout).
# The leaves to draw can be narrowed with the environment variable LAYOUT_CELLS.
drc off
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

set leaves {abbisa_swcap abbisa_gm1 abbisa_gm2 abbisa_cmfb_g abbisa_cmfb_x}
if {[info exists env(LAYOUT_CELLS)] && $env(LAYOUT_CELLS) ne ""} {
    set leaves $env(LAYOUT_CELLS)
}
foreach leaf $leaves {
    source [file join $here $leaf.tcl]
}

# GDS of each leaf, for the layout plot
foreach leaf $leaves {
    load $leaf
    select clear
    gds write $leaf.gds
}
quit -noprompt
