# Common procedures of the core's layout script. Units are microns; every device is a subcell
# made by the kit's generator, so its terminal labels stay local to it.

units microns

# the cell being edited: with a selection, cellname list self names the selected cell instead
proc edit_cell {} {
    select clear
    return [cellname list self]
}

# DEVICE CELLS
proc mos {cell type w l {nf 1} {guard 1} {extra {}}} {
    set parent [edit_cell]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
        load $cell
        box 0 0 0 0
        set p [dict merge [sg13g2::${type}_defaults] \
                   [list w $w l $l nf $nf guard $guard] $extra]
        sg13g2::${type}_draw $p
        save $cell
        load $parent
    }
    return $cell
}

proc cmim {cell w l} {
    set parent [edit_cell]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
        load $cell
        box 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
        save $cell
        load $parent
    }
    return $cell
}

# terminal of a device cell, as {x y} in the cell's own microns
proc term {cell pin} {
    set parent [edit_cell]
    load $cell
    select clear
    findlabel $pin
    set b [box values]
    load $parent
    # findlabel gives a 5 nm box above and right of the label point
    return [list [expr {round(([lindex $b 0] - 0.0025) / 0.005) * 0.005}] \
                 [expr {round(([lindex $b 1] - 0.0025) / 0.005) * 0.005}]]
}

# size of a device cell, as {llx lly urx ury} in microns
proc bbox {cell} {
    set parent [edit_cell]
    load $cell
    select top cell
    set b [box values]
    load $parent
    return $b
}

# PLACEMENT
proc um {v} { return [format %.3fum $v] }

proc place {cell name x y {orient {}}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    if {$orient ne ""} { eval $orient }
    select clear
    return $name
}

# WIRES
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# horizontal or vertical wire of width w between two points
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# via stack at a point: via1 joins metal1 and metal2, via2 metal2 and metal3
proc via {kind x y} {
    set h 0.19
    switch $kind {
        via1 { rect metal1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
               rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
               rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
        via2 { rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
               rect metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
               rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    }
}

# PORTS
set ::port_index 0
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    incr ::port_index
    port make $::port_index
}

# LEAF CELLS
proc leaf_begin {name} {
    select clear
    cellname create $name
    load $name
    set ::port_index 0
}

proc leaf_end {name} {
    load $name
    select top cell
    save $name
}
