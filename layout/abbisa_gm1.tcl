# SIZES
# Schematic W and L in um, and the number of equal unit devices each is drawn as.
set gm1_size {
    tail  {w 15   l 4    units 15}
    pair  {w 6    l 2    units 2}
    fixed {w 4    l 4    units 4}
    trim  {w 1    l 5    units 1}
    moved {w 2    l 4    units 2}
    park  {w 0.15 l 10   units 1}
}

# PITCHES
set gm1_track 0.7       ;# Metal3 track pitch in a channel
set gm1_edge 0.55       ;# row ring to the nearest track
set gm1_bus 0.3         ;# Metal3 track width
set gm1_stub 0.2        ;# Metal2 drop from a terminal to its track
set gm1_wellgap 2.0     ;# between the tail's and the pair's rings (wells on vdd and t)

# DEVICE CELLS
proc gm1_snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# Unit cells have one gate contact, so that drains and sources leave the other side on
# Metal2. Without the second contact the generator puts its ring 0.25 um from the gate end,
# under the 0.3 um pSD rules (pSD.i, pSD.j), so the ring is moved out to 0.5 um. Units
# narrower than wrow get it further out, so that the shared ring sides of a row match.
proc gm1_unitw {kind} {
    set s [dict get $::gm1_size $kind]
    return [gm1_snap [expr {[dict get $s w] / double([dict get $s units])}]]
}

proc gm1_unit {kind type {extra {}} {wrow 0}} {
    set w [gm1_unitw $kind]
    set guard [gm1_snap [expr {0.5 + max(0.0, ($wrow - $w) / 2.0)}]]
    set p [dict merge [list botc 0 set_y_to_guard $guard] $extra]
    set cell [mos gm1_$kind $type $w [dict get $::gm1_size $kind l] 1 1 $p]
    set parent [cellname list self]
    load $cell
    set fb [property FIXED_BBOX]
    load $parent
    set ::gm1_cell($kind,cell) $cell
    set ::gm1_cell($kind,hw) [lindex $fb 2]
    set ::gm1_cell($kind,hh) [lindex $fb 3]
    # findlabel gives a 5 nm box above and right of the label point
    foreach t {D S G} {
        set p [term $cell $t]
        set ::gm1_cell($kind,$t) [list [gm1_snap [expr {[lindex $p 0] - 0.0025}]] \
                                       [gm1_snap [expr {[lindex $p 1] - 0.0025}]]]
    }
}

# PLACEMENT
# flipx puts the source on the left, flipy the gate contact at the bottom
proc gm1_put {kind name x y flipx flipy} {
    set orient {}
    if {$flipx} { lappend orient sideways }
    if {$flipy} { lappend orient upsidedown }
    place $::gm1_cell($kind,cell) $name $x $y [join $orient {; }]
    set sx [expr {$flipx ? -1 : 1}]
    set sy [expr {$flipy ? -1 : 1}]
    foreach t {D S G} {
        lassign $::gm1_cell($kind,$t) tx ty
        set ::gm1_at($name,$t) [list [expr {$x + $sx * $tx}] [expr {$y + $sy * $ty}]]
    }
    set hw $::gm1_cell($kind,hw)
    set hh $::gm1_cell($kind,hh)
    set ::gm1_at($name,ring) [list [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]]
    set ::gm1_at($name,flipy) $flipy
}

# a row of units abutted so that their guard rings share sides, centred on one line;
# each entry is {kind name flipx}; returns the row's top
proc gm1_row {units x0 ybottom flipy} {
    set hh 0
    foreach u $units { set hh [expr {max($hh, $::gm1_cell([lindex $u 0],hh))}] }
    set y [expr {$ybottom + $hh}]
    set x $x0
    foreach u $units {
        lassign $u kind name flipx
        set hw $::gm1_cell($kind,hw)
        gm1_put $kind $name [expr {$x + $hw}] $y $flipx $flipy
        set x [expr {$x + 2 * $hw}]
    }
    set ::gm1_row_right $x
    return [expr {$ybottom + 2 * $hh}]
}

# WIRES
# drain, source or gate of a unit dropped on Metal2 to a Metal3 track
proc gm1_drop {name t y} {
    lassign $::gm1_at($name,$t) x yt
    wire metal2 $::gm1_stub $x $yt $x $y
    via via2 $x $y
    return $x
}

# drain or source tied on Metal1 to the nearer side of the unit's ring
proc gm1_tie {name t} {
    lassign $::gm1_at($name,$t) x y
    lassign $::gm1_at($name,ring) x1 y1 x2 y2
    set xr [expr {abs($x - $x1) < abs($x - $x2) ? $x1 : $x2}]
    # kept 20 nm away from the gate contact: a minimum device leaves 0.18 um there
    set d [expr {$::gm1_at($name,flipy) ? 0.02 : -0.02}]
    rect metal1 $xr [expr {$y + $d - 0.08}] $x [expr {$y + $d + 0.08}]
}

# a dummy: drain, source and gate on its ring (the bulk), gate off
proc gm1_dummy {name} {
    gm1_tie $name D
    gm1_tie $name S
    lassign $::gm1_at($name,G) x y
    lassign $::gm1_at($name,ring) x1 y1 x2 y2
    set yr [expr {$::gm1_at($name,flipy) ? $y1 : $y2}]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yr
}

# The generator's Metal1 over a source or drain contact of a 0.15 um device is under the
# minimum area (M1.d): it is lengthened away from the gate contact.
proc gm1_m1pad {name t} {
    lassign $::gm1_at($name,$t) x y
    set s [expr {$::gm1_at($name,flipy) ? 1 : -1}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - $s * 0.105}] [expr {$x + 0.15}] [expr {$y + $s * 0.215}]
}

proc gm1_track {y x1 x2} {
    wire metal3 $::gm1_bus $x1 $y $x2 $y
}

# track over the drops of the named terminals and any extra x (spines, ports)
proc gm1_net {y terms {extra {}}} {
    set xs $extra
    foreach {name t} $terms { lappend xs [gm1_drop $name $t $y] }
    gm1_track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Metal1 rail with Metal3 over it, joined every few um
proc gm1_rail {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 4.0}]} {
        via via1 [gm1_snap $x] $y
        via via2 [gm1_snap $x] $y
    }
}

# CELL
proc gm1_draw {} {
    global gm1_cell gm1_track gm1_edge gm1_bus gm1_stub gm1_wellgap gm1_row_right

    set wft [expr {max([gm1_unitw fixed], [gm1_unitw trim])}]
    gm1_unit tail  sg13_lv_pmos
    gm1_unit pair  sg13_lv_pmos
    gm1_unit fixed sg13_lv_nmos {} $wft
    gm1_unit trim  sg13_lv_nmos {} $wft
    gm1_unit moved sg13_lv_nmos
    # a 0.15 um device's gate contact 0.35 um out, or its Metal1 comes within 0.18 um of
    # the source and drain pads (M1.b)
    gm1_unit park sg13_lv_nmos {gate_to_polycont 0.35}

    set T $gm1_track
    set E $gm1_edge

    # Load rows start at x = 0. Fixed XM4 (A) and XM5 (B) have four units each, crossed over two
    # rows (BABA over ABAB, one centroid), and each row ends in a trim unit, XM12 over XM13.
    set ft1 {{fixed ft1_d0 0} {fixed xm5a 0} {fixed xm4a 0} {fixed xm5b 1} {fixed xm4d 1} {trim xm12 1} {trim ft1_d5 1}}
    set ft2 {{fixed ft2_d0 0} {fixed xm4b 0} {fixed xm5c 0} {fixed xm4c 1} {fixed xm5d 1} {trim xm13 1} {trim ft2_d5 1}}

    # Moved loads: two units for each of XM6, XM7 (gp stack) and XM10, XM11 (gn stack), every
    # device common-centroid over two rows. The lower device of each column has its inner node
    # under the upper device's source, so the two rows' drops never share an x.
    set mv1 {{moved mv1_d0 0} {moved xm6a 0} {moved xm10a 0} {moved xm11a 1} {moved xm7a 1} {moved mv1_d5 1}}
    set mv2 {{moved mv2_d0 1} {moved xm7b 1} {moved xm11b 1} {moved xm10b 0} {moved xm6b 0} {moved mv2_d5 0}}

    set xrow 0.0
    set mvw [expr {6 * $gm1_cell(moved,hw)}]

    # ROWS, BOTTOM UP
    # G parks XM8 (gp) and XM9 (gn) in a row of their own under the moved loads, mirrored,
    # gates up; their drains on vdd and sources on G leave downwards
    set yvss 0.3
    set yvddp [expr {$yvss + 0.85}]
    set ygnp [expr {$yvddp + $T}]
    set ygpp [expr {$ygnp + $T}]
    set ypark [expr {$ygpp + $E}]
    set xpark [gm1_snap [expr {$xrow + $mvw - 2 * $gm1_cell(park,hw)}]]
    set ytop [gm1_row {{park xm8 0} {park xm9 1}} $xpark $ypark 0]
    set xpark_r $gm1_row_right
    set ypd [expr {$ytop + $E}]
    set yvbn5 [expr {$ypd + $T}]

    # lower moved row, gates down
    set ymv2 [expr {$yvbn5 + $E}]
    set ytop [gm1_row $mv2 $xrow $ymv2 1]
    set xmv_r $gm1_row_right

    set ym2 [expr {$ytop + $E}]
    set ym1 [expr {$ym2 + $T}]
    set ygnm [expr {$ym1 + $T}]
    set ygpm [expr {$ygnm + $T}]

    # upper moved row, gates up
    set ymv1 [expr {$ygpm + $E}]
    set ytop [gm1_row $mv1 $xrow $ymv1 0]
    set yvbn3 [expr {$ytop + $E}]
    set ygn3 [expr {$yvbn3 + $T}]
    set ygp3 [expr {$ygn3 + $T}]

    # lower fixed and trim row, gates up
    set yft2 [expr {$ygp3 + $E}]
    set ytop [gm1_row $ft2 $xrow $yft2 0]
    set xft_r $gm1_row_right
    set yvbias [expr {$ytop + $E}]

    # upper fixed and trim row, gates down
    set yft1 [expr {$yvbias + $E}]
    set ytop [gm1_row $ft1 $xrow $yft1 1]
    set ygn1 [expr {$ytop + $E}]
    set ygp1 [expr {$ygn1 + $T}]
    set yt1 [expr {$ygp1 + $T}]

    # G spines right of every load row, the vbn and vdd spines left of the rows
    set xgn [gm1_snap [expr {max($xft_r, $xmv_r, $xpark_r) + 0.96}]]
    set xgp [expr {$xgn + $T}]
    set xvbn [gm1_snap [expr {min($xrow, $xpark) - 0.9}]]


    # pair XM2 (A), XM3 (B) in ABBA with end dummies, well on t, at the right edge;
    # tail XM1 as fifteen units of the vbp diode's own width, well on vdd, beside it, in two
    # rows that face their gates across one vbp track: eight units below with their drains on t's
    # track under the band, seven above with theirs on a t track over the block
    set pw [expr {2 * $gm1_cell(pair,hw)}]
    set tw [expr {2 * $gm1_cell(tail,hw)}]
    set ntail [dict get $::gm1_size tail units]
    set tcols [expr {($ntail + 1) / 2}]
    set tails_a {}
    set tails_b {}
    set row_a {}
    set row_b {}
    for {set i 0} {$i < $ntail} {incr i} {
        set flip [expr {$i % $tcols >= $tcols / 2}]
        if {$i < $tcols} {
            lappend tails_a xm1_$i
            lappend row_a [list tail xm1_$i $flip]
        } else {
            lappend tails_b xm1_$i
            lappend row_b [list tail xm1_$i $flip]
        }
    }
    set tails [concat $tails_a $tails_b]
    set xpair [gm1_snap [expr {$xgp + 0.7 - 6 * $pw}]]
    set xtail [expr {$xpair - $gm1_wellgap - $tcols * $tw}]
    # t's spine from the upper t track down to the band's, in the gap between the two wells
    set xts [gm1_snap [expr {$xpair - $gm1_wellgap / 2.0}]]
    # the vdd spine left of everything, on the rail's first via
    set xvddp [gm1_snap [expr {min($xtail, $xvbn) - $T}]]
    set xleft [expr {$xvddp - 0.5}]
    set xright [gm1_snap [expr {$xpair + 6 * $pw + 0.6}]]

    set yband [expr {$yt1 + $E}]
    set ypair_top [gm1_row {{pair pair_d0 0} {pair xm2a 0} {pair xm3a 0} {pair xm3b 1} {pair xm2b 1} {pair pair_d5 1}} \
                       $xpair $yband 0]
    set ytail_a [gm1_row $row_a $xtail $yband 0]
    set xtail_a $gm1_row_right
    set yvbp [expr {$ytail_a + $E}]
    set ytail_top [gm1_row $row_b $xtail [expr {$yvbp + $E}] 1]
    set xtail_b $gm1_row_right
    # one well over both rows and the vbp channel between them (NW.b)
    rect nwell [expr {$xtail - 0.6}] [expr {$yband - 0.31}] [expr {$xtail_a + 0.31}] [expr {$ytail_top + 0.31}]
    set yt2 [expr {$ytail_top + $E}]
    set yhn [expr {$ypair_top + $E}]
    set yhp [expr {$yhn + $T}]
    set yvdd [expr {max($yt2, $yhp) + 0.8}]

    # DUMMIES AND TIES
    foreach d {mv2_d0 mv2_d5 mv1_d0 mv1_d5 ft2_d0 ft2_d5 ft1_d0 ft1_d5 pair_d0 pair_d5} {
        gm1_dummy $d
    }
    foreach d [concat {xm7a xm7b xm11a xm11b xm12 xm13 xm4a xm4b xm4c xm4d xm5a xm5b xm5c xm5d
                       xm2a xm2b xm3a xm3b} $tails] {
        gm1_tie $d S
    }

    # vss: the load rows' ring sides carried through the channels to the rail
    rect metal1 [expr {$xrow - 0.08}] $yvss [expr {$xrow + 0.08}] $yft1
    rect metal1 [expr {$xmv_r - 0.08}] $yvss [expr {$xmv_r + 0.08}] $yft2
    foreach x [list $xpark $xpark_r] {
        rect metal1 [expr {$x - 0.08}] $yvss [expr {$x + 0.08}] $ypark
    }
    rect metal1 [expr {$xft_r - 0.08}] $yft2 [expr {$xft_r + 0.08}] $yft1
    gm1_rail $yvss $xleft $xright

    # vdd: both tail rows' outer ring sides up to the rail
    foreach x [list $xtail $xtail_a $xtail_b] {
        rect metal1 [expr {$x - 0.08}] [expr {$ytail_a - 0.08}] [expr {$x + 0.08}] $yvdd
    }
    gm1_rail $yvdd $xleft $xright

    # CHANNEL UNDER THE PARKS: vdd, gn, gp
    foreach name {xm8 xm9} {
        foreach t {D S} { gm1_m1pad $name $t }
    }
    gm1_net $yvddp {xm8 D xm9 D} [list $xvddp]
    gm1_net $ygnp {xm9 S} [list $xgn]
    gm1_net $ygpp {xm8 S} [list $xgp]
    via via2 $xvddp $yvddp
    wire metal2 $gm1_stub $xvddp $yvddp $xvddp $yvdd

    # CHANNEL UNDER THE LOWER MOVED ROW: vbn, pd
    gm1_net $yvbn5 {xm7b G xm11b G xm10b G xm6b G} [list $xleft]
    gm1_net $ypd {xm8 G xm9 G} [list $xleft]

    # CHANNEL BETWEEN THE MOVED ROWS: gp, gn, m1, m2
    gm1_net $ygpm {xm6a D xm6b D} [list $xgp]
    gm1_net $ygnm {xm10a D xm10b D} [list $xgn]
    gm1_net $ym1 {xm6a S xm7b D xm6b S xm7a D}
    gm1_net $ym2 {xm10a S xm11b D xm10b S xm11a D}

    # CHANNEL UNDER THE FIXED ROWS: vbn, gp, gn
    gm1_net $yvbn3 {xm6a G xm10a G xm11a G xm7a G} [list $xvbn]
    gm1_net $ygn3 {xm5c D xm5d D xm13 D} [list $xgn]
    gm1_net $ygp3 {xm4b D xm4c D} [list $xgp]
    foreach y [list $yvbn5 $yvbn3] { via via2 $xvbn $y }
    wire metal2 $gm1_stub $xvbn $yvbn5 $xvbn $yvbn3

    # CHANNEL BETWEEN THE FIXED ROWS: vbias
    gm1_net $yvbias {xm4a G xm4b G xm4c G xm4d G xm5a G xm5b G xm5c G xm5d G xm12 G xm13 G} [list $xleft]

    # CHANNEL UNDER THE BAND: t, gp, gn
    gm1_net $ygp1 {xm4a D xm4d D xm12 D xm2a D xm2b D} [list $xright $xgp]
    gm1_net $ygn1 {xm5a D xm5b D xm3a D xm3b D} [list $xright $xgn]
    foreach y [list $ygpp $ygpm $ygp3 $ygp1] { via via2 $xgp $y }
    foreach y [list $ygnp $ygnm $ygn3 $ygn1] { via via2 $xgn $y }
    wire metal2 $gm1_stub $xgp $ygpp $xgp $ygp1
    wire metal2 $gm1_stub $xgn $ygnp $xgn $ygn1

    gm1_net $yt1 [concat {*}[lmap d $tails_a {list $d D}]] [list $xpair]
    gm1_net $yt2 [concat {*}[lmap d $tails_b {list $d D}]] [list $xts]
    foreach y [list $yt1 $yt2] { via via2 $xts $y }
    wire metal2 $gm1_stub $xts $yt1 $xts $yt2
    # t onto the corner of the pair's ring, which ties its well
    via via2 $xpair $yt1
    via via1 $xpair $yband
    rect metal2 [expr {$xpair - 0.19}] $yt1 [expr {$xpair + 0.19}] $yband

    # CHANNEL OVER THE BAND: pair gates, tail gates
    gm1_net $yhp {xm2a G xm2b G} [list $xright]
    gm1_net $yhn {xm3a G xm3b G} [list $xright]
    gm1_net $yvbp [concat {*}[lmap d $tails {list $d G}]] [list $xleft]

    # PORTS
    set h [expr {$gm1_bus / 2.0}]
    pin vdd metal3 $xleft [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
    pin vss metal3 $xleft [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]
    foreach {name y} [list hp $yhp hn $yhn gp $ygp1 gn $ygn1] {
        pin $name metal3 [expr {$xright - 0.6}] [expr {$y - $h}] $xright [expr {$y + $h}]
    }
    foreach {name y} [list vbp $yvbp vbias $yvbias vbn $yvbn5 pd $ypd] {
        pin $name metal3 $xleft [expr {$y - $h}] [expr {$xleft + 0.6}] [expr {$y + $h}]
    }
}

leaf_begin abbisa_gm1
gm1_draw
leaf_end abbisa_gm1
