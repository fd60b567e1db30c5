# SIZES
# Schematic W and L in um, as in xschem/src/abbisa_gm2.cir, and the kit's device of each kind.
set gm2_size {
    core     {w 0.15 l 8    type sg13_lv_nmos}
    mirror   {w 0.5  l 1    type sg13_lv_pmos}
    cmpair   {w 0.65 l 4    type sg13_lv_pmos}
    sink     {w 1    l 4    type sg13_lv_nmos}
}

# PITCHES
set gm2_track 0.7       ;# Metal3 track pitch in a channel
set gm2_edge 0.55       ;# row ring to the nearest track
set gm2_bus 0.3         ;# Metal3 track width
set gm2_stub 0.2        ;# Metal2 drop from a terminal to its track
set gm2_spine 0.9       ;# row ends to the first Metal2 spine

# DEVICE CELLS
proc gm2_snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# Unit cells have one gate contact, so that drains and sources leave the other side on
# Metal2, and their ring 0.5 um from the device (pSD.i, pSD.j). Cells narrower than wrow get
# it further out, so that the shared ring sides of a row match.
proc gm2_unit {kind {extra {}} {wrow 0}} {
    set s [dict get $::gm2_size $kind]
    set w [dict get $s w]
    set guard [gm2_snap [expr {0.5 + max(0.0, ($wrow - $w) / 2.0)}]]
    set p [dict merge [list botc 0 set_y_to_guard $guard] $extra]
    set cell [mos gm2_$kind [dict get $s type] $w [dict get $s l] 1 1 $p]
    set parent [cellname list self]
    load $cell
    set fb [property FIXED_BBOX]
    load $parent
    set ::gm2_cell($kind,cell) $cell
    set ::gm2_cell($kind,w) $w
    set ::gm2_cell($kind,hw) [lindex $fb 2]
    set ::gm2_cell($kind,hh) [lindex $fb 3]
    # findlabel gives a 5 nm box above and right of the label point
    foreach t {D S G} {
        set p [term $cell $t]
        set ::gm2_cell($kind,$t) [list [gm2_snap [expr {[lindex $p 0] - 0.0025}]] \
                                       [gm2_snap [expr {[lindex $p 1] - 0.0025}]]]
    }
}

# PLACEMENT
# flipx puts the source on the left, flipy the gate contact at the bottom
proc gm2_put {kind name x y flipx flipy} {
    set orient {}
    if {$flipx} { lappend orient sideways }
    if {$flipy} { lappend orient upsidedown }
    place $::gm2_cell($kind,cell) $name $x $y [join $orient {; }]
    set sx [expr {$flipx ? -1 : 1}]
    set sy [expr {$flipy ? -1 : 1}]
    foreach t {D S G} {
        lassign $::gm2_cell($kind,$t) tx ty
        set ::gm2_at($name,$t) [list [expr {$x + $sx * $tx}] [expr {$y + $sy * $ty}]]
    }
    set hw $::gm2_cell($kind,hw)
    set hh $::gm2_cell($kind,hh)
    set ::gm2_at($name,ring) [list [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]]
    set ::gm2_at($name,flipy) $flipy
    set ::gm2_at($name,kind) $kind
    set ::gm2_at($name,x) $x
}

# a row of units abutted so that their guard rings share sides, centred on one line;
# each entry is {kind name flipx}; returns the row's top
proc gm2_row {units x0 ybottom flipy} {
    set hh 0
    foreach u $units { set hh [expr {max($hh, $::gm2_cell([lindex $u 0],hh))}] }
    set y [expr {$ybottom + $hh}]
    set x $x0
    foreach u $units {
        lassign $u kind name flipx
        set hw $::gm2_cell($kind,hw)
        gm2_put $kind $name [expr {$x + $hw}] $y $flipx $flipy
        set x [expr {$x + 2 * $hw}]
    }
    set ::gm2_row_right $x
    return [expr {$ybottom + 2 * $hh}]
}

# WIRES
# drain, source or gate of a unit dropped on Metal2 to a Metal3 track; a drain or source
# drop is moved 20 nm outwards, because at the contact's own x it passes the gate's Metal2
# 0.2 um away (M2.b)
proc gm2_drop {name t y} {
    lassign $::gm2_at($name,$t) x yt
    if {$t ne "G"} {
        set x [expr {$x + ($x < $::gm2_at($name,x) ? -0.02 : 0.02)}]
        gm2_m1pad $name $t
    }
    wire metal2 $::gm2_stub $x $yt $x $y
    via via2 $x $y
    return $x
}

# drain or source tied on Metal1 to the nearer side of the unit's ring
proc gm2_tie {name t} {
    lassign $::gm2_at($name,$t) x y
    lassign $::gm2_at($name,ring) x1 y1 x2 y2
    set xr [expr {abs($x - $x1) < abs($x - $x2) ? $x1 : $x2}]
    # kept 20 nm away from the gate contact: a minimum device leaves 0.18 um there
    set d [expr {$::gm2_at($name,flipy) ? 0.02 : -0.02}]
    rect metal1 $xr [expr {$y + $d - 0.08}] $x [expr {$y + $d + 0.08}]
}

# The generator's Metal2 over a source or drain contact is under the minimum area (M2.d) at
# widths below 1 um: where no drop joins it, it is lengthened away from the gate contact.
proc gm2_pad {name t} {
    if {$::gm2_cell($::gm2_at($name,kind),w) >= 1} { return }
    lassign $::gm2_at($name,$t) x y
    set s [expr {$::gm2_at($name,flipy) ? 1 : -1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $s * 0.1}] [expr {$x + 0.1}] [expr {$y + $s * 0.65}]
}

# The generator's Metal1 over a source or drain contact of a 0.15 um device is under the
# minimum area (M1.d): it is lengthened away from the gate contact.
proc gm2_m1pad {name t} {
    if {$::gm2_cell($::gm2_at($name,kind),w) >= 0.3} { return }
    lassign $::gm2_at($name,$t) x y
    set s [expr {$::gm2_at($name,flipy) ? 1 : -1}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - $s * 0.105}] [expr {$x + 0.15}] [expr {$y + $s * 0.215}]
}

# a dummy: drain, source and gate on its ring (the bulk), gate off
proc gm2_dummy {name} {
    foreach t {D S} {
        gm2_tie $name $t
        gm2_pad $name $t
    }
    lassign $::gm2_at($name,G) x y
    lassign $::gm2_at($name,ring) x1 y1 x2 y2
    set yr [expr {$::gm2_at($name,flipy) ? $y1 : $y2}]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yr
}

# source on its ring
proc gm2_ground {name} {
    gm2_tie $name S
    gm2_pad $name S
}

proc gm2_track {y x1 x2} {
    wire metal3 $::gm2_bus $x1 $y $x2 $y
}

# track over the drops of the named terminals and any extra x (spines, ports)
proc gm2_net {y terms {extra {}}} {
    set xs $extra
    foreach {name t} $terms { lappend xs [gm2_drop $name $t $y] }
    gm2_track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# vertical Metal2 spine between tracks, with a via2 on each
proc gm2_spine {x ys} {
    foreach y $ys { via via2 $x $y }
    wire metal2 $::gm2_stub $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# Metal1 rail on a row's ring side, with Metal3 over it, joined at both ends: the rows'
# contact pads come too close to the rail for vias along it
proc gm2_rail {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    foreach x [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]] {
        via via1 $x $y
        via via2 $x $y
    }
}

# CELL
proc gm2_draw {} {
    global gm2_cell gm2_track gm2_edge gm2_bus gm2_spine gm2_row_right

    # 0.15 um devices get their gate contact further out (0.35 um), or its Metal1 comes
    # within 0.18 um of the source and drain pads (M1.b)
    gm2_unit core {gate_to_polycont 0.35}
    gm2_unit sink
    gm2_unit mirror {} 1
    gm2_unit cmpair {} 1

    set T $gm2_track
    set E $gm2_edge

    # Core XM1 (gp, A) and XM2 (gn, B) on side p, XM3 (gn) and XM4 (gp) on side n, in ABBA:
    # each gate's pair shares the row's centre, and a gradient along the row shifts both
    # sides' currents alike. Side n is drawn as a shifted copy of side p, so the diode nodes
    # ap and an reach the mirrors over equal lengths.
    set core {{core cd0 0} {core xm1 1} {core xm2 0} {core xm3 1} {core xm4 0} {core cd5 1}}

    # fixed sinks XM11, XM12 between dummies
    set sinks {{sink sd0 0} {sink xm11 0} {sink xm12 1} {sink sd3 1}}

    # PMOS row: the CM pair between dummies, the mirrors over the core's axis with side n the
    # mirror image of side p about the diodes
    set prow {{cmpair pd0 0} {cmpair xm9 0} {cmpair xm10 1} {cmpair pd3 1}
              {mirror md0 0} {mirror xm6 1} {mirror xm5 1} {mirror xm7 0} {mirror xm8 0} {mirror md5 0}}

    set xcore 0.0
    set xaxis [expr {$xcore + 6 * $gm2_cell(core,hw)}]

    # ROWS, BOTTOM UP
    # sink row, gates up, its ring on the vss rail
    set yvss 0.3
    set xsink [gm2_snap [expr {$xaxis - 4 * $gm2_cell(sink,hw)}]]
    set ytop [gm2_row $sinks $xsink $yvss 0]
    set xsink_r $gm2_row_right

    # channel between the sink row and the core
    set yvbias [expr {$ytop + $E}]
    set yxp2 [expr {$yvbias + $T}]
    set yxn2 [expr {$yxp2 + $T}]
    set ygn [expr {$yxn2 + $T}]
    set ygp [expr {$ygn + $T}]

    # core row, gates down
    set ycore [expr {$ygp + $E}]
    set ytop [gm2_row $core $xcore $ycore 1]
    set xcore_r $gm2_row_right

    # each diode node beside its own side's X track and the other diode node
    set yxp [expr {$ytop + $E}]
    set yap [expr {$yxp + $T}]
    set yan [expr {$yap + $T}]
    set yxn [expr {$yan + $T}]
    set yvbx [expr {$yxn + $T}]

    # PMOS row, gates down, its ring on the vdd rail
    set yprow [expr {$yvbx + $E}]
    set xprow [gm2_snap [expr {$xaxis - 8 * $gm2_cell(cmpair,hw) - 6 * $gm2_cell(mirror,hw)}]]
    set ytop [gm2_row $prow $xprow $yprow 1]
    set xprow_r $gm2_row_right
    set yvdd $ytop

    # spines right of every row, ports at both edges
    set xxp [gm2_snap [expr {max($xsink_r, $xcore_r, $xprow_r) + $gm2_spine}]]
    set xxn [expr {$xxp + $T}]
    set xleft [gm2_snap [expr {min($xcore, $xprow) - 1.2}]]
    set xright [gm2_snap [expr {$xxn + 0.8}]]

    # DUMMIES AND TIES
    foreach d {cd0 cd5 sd0 sd3 md0 md5 pd0 pd3} { gm2_dummy $d }
    foreach d {xm1 xm2 xm3 xm4 xm11 xm12 xm5 xm6 xm7 xm8 xm9 xm10} { gm2_ground $d }

    # vss: the core's ring down to the sink row's, at both of its ends
    foreach x [list $xsink $xsink_r] {
        rect metal1 [expr {$x - 0.08}] [lindex $::gm2_at(sd0,ring) 3] [expr {$x + 0.08}] $ycore
    }
    gm2_rail $yvss $xleft $xright
    gm2_rail $yvdd $xleft $xright

    # CHANNEL UNDER THE CORE: vbias, xp, xn, gn, gp
    gm2_net $yvbias {xm11 G xm12 G} [list $xleft]
    gm2_net $yxp2 {xm11 D} [list $xxp]
    gm2_net $yxn2 {xm12 D} [list $xxn]
    gm2_net $ygn {xm2 G xm3 G} [list $xleft]
    gm2_net $ygp {xm1 G xm4 G} [list $xleft]

    # CHANNEL UNDER THE PMOS ROW: xp, ap, an, xn, vbx
    gm2_net $yap {xm1 D xm5 D xm5 G xm6 G}
    gm2_net $yxp {xm2 D xm6 D xm9 D} [list $xxp $xright]
    gm2_net $yan {xm3 D xm7 D xm7 G xm8 G}
    gm2_net $yxn {xm4 D xm8 D xm10 D} [list $xxn $xright]
    gm2_net $yvbx {xm9 G xm10 G} [list $xleft]

    # SPINES
    gm2_spine $xxp [list $yxp2 $yxp]
    gm2_spine $xxn [list $yxn2 $yxn]

    # PORTS
    set h [expr {$gm2_bus / 2.0}]
    pin vdd metal3 $xleft [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
    pin vss metal3 $xleft [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]
    foreach {name y side} [list gp $ygp l gn $ygn l xp $yxp r xn $yxn r vbx $yvbx l vbias $yvbias l] {
        if {$side eq "l"} {
            pin $name metal3 $xleft [expr {$y - $h}] [expr {$xleft + 0.6}] [expr {$y + $h}]
        } else {
            pin $name metal3 [expr {$xright - 0.6}] [expr {$y - $h}] $xright [expr {$y + $h}]
        }
    }
}

leaf_begin abbisa_gm2
gm2_draw
leaf_end abbisa_gm2
