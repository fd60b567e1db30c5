# SIZES
# Schematic W and L in um, as in xschem/src/abbisa_gm2.cir, and the kit's device of each kind.
# A core device is a series stack with tied gates, its gate lengths listed from the drain.
set gm2_size {
    core     {w 0.15 gates {8} type sg13_lv_nmos}
    mirror   {w 0.5  l 1    type sg13_lv_pmos}
    cmpair   {w 0.65 l 4    type sg13_lv_pmos}
    sink     {w 1    l 4    type sg13_lv_nmos}
    footer   {w 1    l 0.13 type sg13_lv_nmos}
    pullup   {w 0.15 l 1    type sg13_lv_pmos}
    invn     {w 0.15 l 0.13 type sg13_lv_nmos}
    invp     {w 0.15 l 1    type sg13_lv_pmos}
}
set gm2_gatespace 0.18  ;# series gates of a stack on one active strip (Gat.b)

# The core's end dummies have the stack's outline with one gate over its whole length: a
# dummy stack would leave a floating node between its gates, which LVS does not drop.
proc gm2_length {s} {
    if {![dict exists $s gates]} { return [dict get $s l] }
    set gates [dict get $s gates]
    return [expr {[tcl::mathop::+ {*}$gates] + ([llength $gates] - 1) * $::gm2_gatespace}]
}
set core [dict get $gm2_size core]
dict set gm2_size coredummy [list w [dict get $core w] l [gm2_length $core] type [dict get $core type]]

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
    set gates [expr {[dict exists $s gates] ? [dict get $s gates] : [list [dict get $s l]]}]
    set guard [gm2_snap [expr {0.5 + max(0.0, ($wrow - $w) / 2.0)}]]
    set p [dict merge [list botc 0 set_y_to_guard $guard] $extra]
    set new [expr {[lsearch [cellname list allcells] gm2_$kind] < 0}]
    set cell [mos gm2_$kind [dict get $s type] $w [gm2_snap [gm2_length $s]] 1 1 $p]
    if {$new && [llength $gates] > 1} { gm2_stack_cut $cell $gates }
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

# A stack is drawn by the generator as one device of the stack's whole length, and then cut
# into its gates: the gaps become active without contacts, and the poly is notched 0.18 um past
# the active on both sides, so that the gates stay joined by the bar that carries the gate
# contact. The contact must then sit 0.35 um from the active (gate_to_polycont). Gates are
# listed from the drain, so the list is walked from the drain's side of the cell.
proc gm2_stack_cut {cell gates} {
    if {[lindex [term $cell D] 0] > [lindex [term $cell S] 0]} { set gates [lreverse $gates] }
    set parent [edit_cell]
    load $cell
    box -50um -50um 50um 50um
    select area nmos
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set s $::gm2_gatespace
    set xa $x1
    foreach l [lrange $gates 0 end-1] {
        set xa [gm2_snap [expr {$xa + $l}]]
        set xb [gm2_snap [expr {$xa + $s}]]
        box [um $xa] [um $y1] [um $xb] [um $y2]
        erase nmos
        paint ndiff
        box [um $xa] [um $y2] [um $xb] [um [expr {$y2 + 0.18}]]
        erase poly
        box [um $xa] [um [expr {$y1 - 0.3}]] [um $xb] [um $y1]
        erase poly
        set xa $xb
    }
    save $cell
    load $parent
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
# drain, source or gate of a unit dropped on Metal2 towards a Metal3 track; a drain or source
# drop is moved 20 nm outwards, because at the contact's own x it passes the gate's Metal2
# 0.2 um away (M2.b)
proc gm2_drop_x {name t} {
    if {[info exists ::gm2_over($name,$t)]} { return [lindex $::gm2_over($name,$t) 0] }
    set x [lindex $::gm2_at($name,$t) 0]
    if {$t ne "G"} {
        set x [expr {$x + ($x < $::gm2_at($name,x) ? -0.02 : 0.02)}]
    }
    return $x
}

proc gm2_drop {name t y} {
    set x [gm2_drop_x $name $t]
    if {$t ne "G"} { gm2_m1pad $name $t }
    set y0 [lindex $::gm2_at($name,$t) 1]
    if {[info exists ::gm2_over($name,$t)]} { set y0 [lindex $::gm2_over($name,$t) 1] }
    wire metal2 $::gm2_stub $x $y0 $x $y
    return $x
}

# The gate of a short device moved on Metal1 towards its source, which is tied to the ring,
# and 0.1 um away from the device, onto a Via1: where gate and drain drop into one channel,
# the drain's drop would pass the gate's Metal2 closer than 0.21 um (M2.b). Such units are
# drawn without the generator's Via1 on the gate.
proc gm2_jog {name dx} {
    lassign $::gm2_at($name,G) x y
    set s [expr {[lindex $::gm2_at($name,S) 0] < $x ? -1 : 1}]
    set d [expr {$::gm2_at($name,flipy) ? -0.1 : 0.1}]
    set xn [expr {$x + $s * $dx}]
    set yn [expr {$y + $d}]
    rect metal1 [expr {min($x, $xn) - 0.1}] [expr {min($y, $yn) - 0.1}] \
                [expr {max($x, $xn) + 0.1}] [expr {max($y, $yn) + 0.1}]
    via via1 $xn $yn
    set ::gm2_at($name,G) [list $xn $yn]
}

# A core-row drain whose drop would pass another net's Via2 pad in the channel above (drops
# of the PMOS row into tracks below its own, within 0.5 um) is moved towards its unit's centre
# on a Metal2 jog just over the row's ring. pdrops holds {x track} of the PMOS row's drops.
proc gm2_clear {name t y pdrops} {
    set x0 [gm2_drop_x $name $t]
    set dir [expr {$::gm2_at($name,x) > $x0 ? 1 : -1}]
    for {set k 0} {$k <= 20} {incr k} {
        set x [expr {$x0 + $dir * $k * 0.05}]
        set ok 1
        foreach d $pdrops {
            lassign $d px py
            if {$py < $y - 0.01 && abs($x - $px) < 0.5} { set ok 0 }
        }
        if {$ok} { break }
    }
    if {$k == 0} { return }
    lassign $::gm2_at($name,$t) xc yc
    set yj [expr {[lindex $::gm2_at($name,ring) 3] + 0.1}]
    wire metal2 $::gm2_stub $x0 $yc $x0 $yj
    wire metal2 $::gm2_stub $x0 $yj $x $yj
    set ::gm2_over($name,$t) [list $x $yj]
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

# The generator's Metal1 over a source or drain contact is under the minimum area (M1.d) at
# widths below 0.5 um: it is lengthened away from the gate contact.
proc gm2_m1pad {name t} {
    if {$::gm2_cell($::gm2_at($name,kind),w) >= 0.5} { return }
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

# Track over the drops of the named terminals and any extra x (spines, ports). Drops of the
# net closer than 0.6 um, one from each row, land on one Metal2 pad with a single Via2 (M2.b,
# V2.b).
proc gm2_net {y terms {extra {}}} {
    set drops {}
    foreach {name t} $terms { lappend drops [gm2_drop $name $t $y] }
    set drops [lsort -real $drops]
    set groups {}
    set group {}
    foreach x $drops {
        if {[llength $group] && $x - [lindex $group end] >= 0.6} {
            lappend groups $group
            set group {}
        }
        lappend group $x
    }
    if {[llength $group]} { lappend groups $group }
    foreach group $groups {
        via via2 [lindex $group 0] $y
        rect metal2 [expr {[lindex $group 0] - 0.19}] [expr {$y - 0.19}] \
                    [expr {[lindex $group end] + 0.19}] [expr {$y + 0.19}]
    }
    set xs [concat $extra $drops]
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

# width of a list of units placed side by side
proc gm2_width {units} {
    set x 0
    foreach u $units { set x [expr {$x + 2 * $::gm2_cell([lindex $u 0],hw)}] }
    return $x
}

# CELL
proc gm2_draw {} {
    global gm2_cell gm2_track gm2_edge gm2_bus gm2_spine gm2_row_right

    # Devices of 0.15 um get their gate contact further out (0.35 um), or its Metal1 comes
    # within 0.18 um of the source and drain pads (M1.b); the stacks need it for their
    # notches. Every unit of a row has the same, so that the row's ring sides match.
    set far {gate_to_polycont 0.35}
    set wcore 0
    foreach kind {core footer invn} {
        set wcore [expr {max($wcore, [dict get $::gm2_size $kind w])}]
    }
    gm2_unit core $far $wcore
    gm2_unit coredummy [dict merge $far {viagate 0}] $wcore
    gm2_unit footer $far $wcore
    gm2_unit invn $far $wcore
    gm2_unit sink
    gm2_unit mirror $far 1
    gm2_unit cmpair $far 1
    gm2_unit pullup [dict merge $far {viagate 0}] 1
    gm2_unit invp $far 1

    set T $gm2_track
    set E $gm2_edge

    # Core XM1 (gp, A) and XM2 (gn, B) on side p, XM3 (gn) and XM4 (gp) on side n, in ABBA:
    # each gate's pair shares the row's centre, and a gradient along the row shifts both
    # sides' currents alike. Side n is drawn as a shifted copy of side p, so the diode nodes
    # ap and an reach the mirrors over equal lengths. The footer and the pd inverter's NMOS
    # follow the right-hand dummy.
    set core_left {{coredummy cd0 0} {core xm1 1} {core xm2 0}}
    set core [concat $core_left {{core xm3 1} {core xm4 0} {coredummy cd5 1}
                                 {footer xm13 0} {invn xm16 0}}]

    # fixed sinks XM11, XM12 between dummies
    set sinks {{sink sd0 0} {sink xm11 0} {sink xm12 1} {sink sd3 1}}

    # PMOS row: the CM pair between dummies, the mirrors over the core's axis with side n the
    # mirror image of side p about the pull-ups, which sit between the two diodes; the pd
    # inverter's PMOS at the right end
    set prow_left {{cmpair pd0 0} {cmpair xm9 0} {cmpair xm10 1} {cmpair pd3 1}
                   {mirror md0 0} {mirror xm6 0} {mirror xm5 0} {pullup xm14 1}}
    set prow [concat $prow_left {{pullup xm15 0} {mirror xm7 1} {mirror xm8 1} {mirror md5 1}
                                 {invp xm17 1}}]

    set xcore 0.0
    set xaxis [expr {$xcore + [gm2_width $core_left]}]

    # ROWS, BOTTOM UP
    # sink row, gates up, its ring on the vss rail
    set yvss 0.3
    set xsink [gm2_snap [expr {$xaxis - 4 * $gm2_cell(sink,hw)}]]
    set ytop [gm2_row $sinks $xsink $yvss 0]
    set xsink_r $gm2_row_right

    # channel between the sink row and the core, the footer's and the inverter's gates
    set yvbias [expr {$ytop + $E}]
    set yxp2 [expr {$yvbias + $T}]
    set yxn2 [expr {$yxp2 + $T}]
    set ypdi2 [expr {$yxn2 + $T}]
    set ypdib2 [expr {$ypdi2 + $T}]
    set ygn [expr {$ypdib2 + $T}]
    set ygp [expr {$ygn + $T}]

    # core row, gates down
    set ycore [expr {$ygp + $E}]
    set ytop [gm2_row $core $xcore $ycore 1]
    set xcore_r $gm2_row_right

    # The stacks' common source leaves upwards with their drains: a gate contact of a 0.13 um
    # device is too close to its source and drain for both to drop into one channel (M2.b).
    # Each diode node lies beside its own side's X track and the other diode node.
    set ycs [expr {$ytop + $E}]
    set yxp [expr {$ycs + $T}]
    set yap [expr {$yxp + $T}]
    set yan [expr {$yap + $T}]
    set yxn [expr {$yan + $T}]
    set yvbx [expr {$yxn + $T}]
    set ypdib [expr {$yvbx + $T}]
    set ypdi [expr {$ypdib + $T}]

    # PMOS row, gates down, its ring on the vdd rail
    set yprow [expr {$ypdi + $E}]
    set xprow [gm2_snap [expr {$xaxis - [gm2_width $prow_left]}]]
    set ytop [gm2_row $prow $xprow $yprow 1]
    set xprow_r $gm2_row_right
    set yvdd $ytop

    # spines right of every row, ports at both edges
    set xxp [gm2_snap [expr {max($xsink_r, $xcore_r, $xprow_r) + $gm2_spine}]]
    set xxn [expr {$xxp + $T}]
    set xpdib [expr {$xxn + $T}]
    set xpdi [expr {$xpdib + $T}]
    set xleft [gm2_snap [expr {min($xcore, $xprow, $xsink) - 1.2}]]
    set xright [gm2_snap [expr {$xpdi + 0.8}]]

    # DUMMIES AND TIES
    foreach d {cd0 cd5 sd0 sd3 md0 md5 pd0 pd3} { gm2_dummy $d }
    foreach d {xm11 xm12 xm5 xm6 xm7 xm8 xm9 xm10 xm13 xm14 xm15 xm16 xm17} { gm2_ground $d }

    # vss: the core's ring down to the sink row's, at both ends of the shorter
    set xa [expr {max($xsink, $xcore) + 0.08}]
    set xb [expr {min($xsink_r, $xcore_r) - 0.08}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.08}] [lindex $::gm2_at(sd0,ring) 3] [expr {$x + 0.08}] $ycore
    }
    gm2_rail $yvss $xleft $xright
    gm2_rail $yvdd $xleft $xright

    # CHANNEL UNDER THE CORE: vbias, xp, xn, pd, pdib, gn, gp
    gm2_net $yvbias {xm11 G xm12 G} [list $xleft]
    gm2_net $yxp2 {xm11 D} [list $xxp]
    gm2_net $yxn2 {xm12 D} [list $xxn]
    gm2_net $ypdi2 {xm16 G} [list $xpdi]
    gm2_net $ypdib2 {xm13 G} [list $xpdib]
    gm2_net $ygn {xm2 G xm3 G} [list $xleft]
    gm2_net $ygp {xm1 G xm4 G} [list $xleft]

    foreach name {xm14 xm15} { gm2_jog $name 0.25 }
    set pdrops {}
    foreach {name t y} [list xm5 D $yap xm5 G $yap xm6 G $yap xm14 D $yap xm6 D $yxp xm9 D $yxp \
                            xm7 D $yan xm7 G $yan xm8 G $yan xm15 D $yan xm8 D $yxn xm10 D $yxn \
                            xm9 G $yvbx xm10 G $yvbx xm14 G $ypdib xm15 G $ypdib xm17 D $ypdib \
                            xm17 G $ypdi] {
        lappend pdrops [list [gm2_drop_x $name $t] $y]
    }
    foreach {name y} [list xm1 $yap xm2 $yxp xm3 $yan xm4 $yxn xm16 $ypdib] { gm2_clear $name D $y $pdrops }

    # CHANNEL UNDER THE PMOS ROW: cs, xp, ap, an, xn, vbx, pdib, pd
    gm2_net $ycs {xm1 S xm2 S xm3 S xm4 S xm13 D}
    gm2_net $yap {xm1 D xm5 D xm5 G xm6 G xm14 D}
    gm2_net $yxp {xm2 D xm6 D xm9 D} [list $xxp $xright]
    gm2_net $yan {xm3 D xm7 D xm7 G xm8 G xm15 D}
    gm2_net $yxn {xm4 D xm8 D xm10 D} [list $xxn $xright]
    gm2_net $yvbx {xm9 G xm10 G} [list $xleft]
    gm2_net $ypdib {xm14 G xm15 G xm16 D xm17 D} [list $xpdib]
    gm2_net $ypdi {xm17 G} [list $xpdi $xright]

    # SPINES
    gm2_spine $xxp [list $yxp2 $yxp]
    gm2_spine $xxn [list $yxn2 $yxn]
    gm2_spine $xpdib [list $ypdib2 $ypdib]
    gm2_spine $xpdi [list $ypdi2 $ypdi]

    # PORTS
    set h [expr {$gm2_bus / 2.0}]
    pin vdd metal3 $xleft [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
    pin vss metal3 $xleft [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]
    foreach {name y side} [list gp $ygp l gn $ygn l xp $yxp r xn $yxn r vbx $yvbx l vbias $yvbias l pd $ypdi r] {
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
