# SIZES
# device: {w l} in um, as in xschem/src/abbisa_cmfb_x.cir; each sense device is drawn as two
# parallel units of half its width, for the common-centroid rows
set cmfbx_size [dict create \
    tail   {0.5 4} \
    sense  {0.5 4} \
    ndiode {0.5 4} \
    pdiode {0.5 4} \
    switch {0.15 0.13} \
    hold   {10 10}]

# DEVICE GEOMETRY
# ring half pitch (hx hy), source/drain offset sd and gate strip offset gy of a device cell,
# read from the .mag file that its generator saved (lambda is 0.01 um)
proc cmfbx_geom {cell} {
    set f [open $cell.mag]
    set scale 0.01
    set g [dict create]
    foreach line [split [read $f] "\n"] {
        switch -glob -- $line {
            "magscale *" { set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}] }
            "rlabel *" {
                dict set g label_[lindex $line 7] [list [expr {[lindex $line 2] * $scale}] \
                                                      [expr {[lindex $line 3] * $scale}]]
            }
            "string FIXED_BBOX *" {
                dict set g hx [expr {[lindex $line 4] * $scale}]
                dict set g hy [expr {[lindex $line 5] * $scale}]
            }
        }
    }
    close $f
    if {[dict exists $g label_S]} {
        dict set g sd [lindex [dict get $g label_S] 0]
        dict set g gy [lindex [dict get $g label_G] 1]
    }
    return $g
}

# one row of device cells on a shared guard ring; names "-" are skipped positions
proc cmfbx_row {cell y x0 names} {
    set g [cmfbx_geom $cell]
    set x $x0
    foreach name $names {
        if {$name ne "-"} {
            place $cell $name $x $y
            set ::cmfbx_dev($name) [dict merge $g [dict create x $x y $y]]
        }
        set x [expr {$x + 2 * [dict get $g hx]}]
    }
}

# point of a device: D, S (source/drain centres), GT, GB (gate strips), ring corners
# RTL RTR RBL RBR, ring columns RL RR
proc cmfbx_at {name what} {
    set d $::cmfbx_dev($name)
    dict with d {
        switch $what {
            D   { return [list [expr {$x - $sd}] $y] }
            S   { return [list [expr {$x + $sd}] $y] }
            GT  { return [list $x [expr {$y + $gy}]] }
            GB  { return [list $x [expr {$y - $gy}]] }
            RTL { return [list [expr {$x - $hx}] [expr {$y + $hy}]] }
            RTR { return [list [expr {$x + $hx}] [expr {$y + $hy}]] }
            RBL { return [list [expr {$x - $hx}] [expr {$y - $hy}]] }
            RBR { return [list [expr {$x + $hx}] [expr {$y - $hy}]] }
            RL  { return [list [expr {$x - $hx}] $y] }
            RR  { return [list [expr {$x + $hx}] $y] }
        }
    }
}
proc cmfbx_x {name what} { return [lindex [cmfbx_at $name $what] 0] }
proc cmfbx_y {name what} { return [lindex [cmfbx_at $name $what] 1] }

# TIES TO THE RING
# source or drain to the ring column beside it, in Metal1
proc cmfbx_tie_sd {name side} {
    set d $::cmfbx_dev($name)
    dict with d {
        if {$side eq "S"} {
            rect metal1 [expr {$x + $sd}] [expr {$y - 0.2}] [expr {$x + $hx}] [expr {$y + 0.2}]
        } else {
            rect metal1 [expr {$x - $hx}] [expr {$y - 0.2}] [expr {$x - $sd}] [expr {$y + 0.2}]
        }
    }
}

# gate strips to the ring above and below, in Metal1
proc cmfbx_tie_gate {name} {
    set d $::cmfbx_dev($name)
    dict with d {
        rect metal1 [expr {$x - 0.2}] [expr {$y + $gy}] [expr {$x + 0.2}] [expr {$y + $hy}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - $hy}] [expr {$x + 0.2}] [expr {$y - $gy}]
    }
}

# Metal1 and Metal2 of a source or drain grown towards the ring, to the minimum areas
# (the generator's are smaller at these widths)
proc cmfbx_sd_pads {name} {
    set d $::cmfbx_dev($name)
    dict with d {
        foreach k {-1 1} {
            set c [expr {$x + $k * $sd}]
            set m1 [expr {$x + $k * ($hx - 0.26)}]
            set m2 [expr {$x + $k * ($hx - 0.11)}]
            set in [expr {$c - $k * 0.1}]
            rect metal1 $c [expr {$y - 0.2}] $m1 [expr {$y + 0.2}]
            rect metal2 $in [expr {$y - 0.15}] $m2 [expr {$y + 0.15}]
        }
    }
}

# dummy: every terminal on its ring
proc cmfbx_dummy {name} {
    cmfbx_tie_sd $name S
    cmfbx_tie_sd $name D
    cmfbx_tie_gate $name
}

# WIRES
# via2 cut area, 0.2 um square
proc cmfbx_via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical Metal3 strap with a via2 at each end
proc cmfbx_strap {x y1 y2} {
    cmfbx_via2 $x $y1
    cmfbx_via2 $x $y2
    rect metal3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# strap from a device terminal to a Metal2 track at height y
proc cmfbx_drop {name what y} {
    lassign [cmfbx_at $name $what] px py
    cmfbx_strap $px $py $y
}

# horizontal Metal2 track
proc cmfbx_track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

# ring corner or column to Metal2
proc cmfbx_ring_via {name what} {
    lassign [cmfbx_at $name $what] px py
    via via1 $px $py
}

# via stack from Metal3 up to Metal5 (pads of 0.4 um on Metal3 and Metal4, for the area rule)
proc cmfbx_stack35 {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach cut {via3 via4} {
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

leaf_begin abbisa_cmfb_x
# lib.tcl's mos, term and bbox take the selected cell as the one to return to, and the leaf
# drawn before this one may still be selected
select clear

# DEVICE CELLS
lassign [dict get $cmfbx_size tail] w l
mos cmfbx_tail sg13_lv_pmos $w $l
lassign [dict get $cmfbx_size pdiode] w l
mos cmfbx_pdiode sg13_lv_pmos $w $l
lassign [dict get $cmfbx_size sense] w l
mos cmfbx_sense sg13_lv_pmos [expr {$w / 2.0}] $l
lassign [dict get $cmfbx_size ndiode] w l
mos cmfbx_ndiode sg13_lv_nmos $w $l
lassign [dict get $cmfbx_size switch] w l
# the gate contacts moved out by 0.13 um: at this width the generator's own Metal1, Metal2
# and Via1 of gate and source/drain are closer than the rules allow
mos cmfbx_switch sg13_lv_pmos $w $l 1 1 {gate_to_polycont 0.35}
lassign [dict get $cmfbx_size hold] w l
cmim cmfbx_hold $w $l

# ROWS
# N: NMOS diode and mirror; U: tb pair (xn); T: ta pair (xp); P: tails and PMOS diode.
# The pair rows are common-centroid (A B B A) with the same columns, so that the straps
# between U and T meet on equal nets. Wells of different nets are kept 1.8 um apart.
set sense [cmfbx_geom cmfbx_sense]
set tail [cmfbx_geom cmfbx_tail]
set nmos [cmfbx_geom cmfbx_ndiode]
set pitch_s [expr {2 * [dict get $sense hx]}]
set pitch_t [expr {2 * [dict get $tail hx]}]
set pitch_n [expr {2 * [dict get $nmos hx]}]
set well_s [expr {[dict get $sense hy] + 0.46}]
set well_t [expr {[dict get $tail hy] + 0.46}]

set y_n 0.0
set y_u [expr {max(2.8, [dict get $nmos gy] + [dict get $sense gy] + 1.98)}]
set y_t [expr {$y_u + 2 * $well_s + 1.85}]
set y_p [expr {$y_t + $well_s + 1.85 + $well_t}]

cmfbx_row cmfbx_ndiode $y_n [expr {-1.5 * $pitch_n}] {ndum1 n1 n2 ndum2}
cmfbx_row cmfbx_sense $y_u [expr {-2.5 * $pitch_s}] {udum1 m5a m6a m6b m5b udum2}
cmfbx_row cmfbx_sense $y_t [expr {-2.5 * $pitch_s}] {tdum1 m3a m4a m4b m3b tdum2}
cmfbx_row cmfbx_tail $y_p [expr {-2 * $pitch_t}] {pdum1 m1 - m2 pdum2}
# XM7 takes the middle of the tail row, so it must have the tails' ring
set pdiode [cmfbx_geom cmfbx_pdiode]
if {[dict get $pdiode hx] != [dict get $tail hx] || [dict get $pdiode hy] != [dict get $tail hy]} {
    error "abbisa_cmfb_x: XM7 and the tails differ in size; the tail row needs another floorplan"
}
place cmfbx_pdiode m7 0 $y_p
set ::cmfbx_dev(m7) [dict merge $pdiode [dict create x 0 y $y_p]]

# RING TIES
foreach name {ndum1 ndum2 udum1 udum2 tdum1 tdum2 pdum1 pdum2} { cmfbx_dummy $name }
foreach name {n1 n2 m5a m5b m6a m6b m3a m3b m4a m4b m1 m2 m7} { cmfbx_tie_sd $name S }
foreach name [array names ::cmfbx_dev] { cmfbx_sd_pads $name }

# TRACKS
# channel N-U: nd, d, xn; channel U-T: vref_x, nd, vss; channel T-P: ta, xp, tb, d, vbp
set t_nd [expr {$y_n + [dict get $nmos gy] + 0.53}]
set t_d [expr {$t_nd + 0.5}]
set t_xn [expr {$y_u - [dict get $sense gy] - 0.5}]
set clear [expr {max(0.85, [dict get $sense gy] + 0.5)}]
set u_vref [expr {$y_u + $clear}]
set u_nd [expr {($y_u + $y_t) / 2.0}]
set u_vss [expr {$y_t - $clear}]
set p_ta [expr {$y_t + [dict get $sense hy] + 0.15}]
set p_xp [expr {$p_ta + 0.5}]
set p_tb [expr {$p_xp + 0.5}]
set p_d [expr {$p_tb + 0.5}]
set p_vbp [expr {$p_d + 0.5}]
set y_vss [expr {$y_n - [dict get $nmos hy] - 0.3}]
set y_vdd [expr {$y_p + [dict get $tail hy] + 0.5}]
set y_top [expr {$y_vdd + 0.8}]

# spines, Metal3: nets to the ports on the left, tb and d on the right (away from X)
set x_edge [expr {min([cmfbx_x udum1 RL], [cmfbx_x ndum1 RL], [cmfbx_x pdum1 RL]) - 0.95}]
foreach net {vss nd xn vref xp vbp} {
    set sx($net) $x_edge
    set x_edge [expr {$x_edge - 0.5}]
}
set sx(tb) [expr {max([cmfbx_x udum2 RR], [cmfbx_x ndum2 RR], [cmfbx_x pdum2 RR]) + 0.95}]
set sx(d) [expr {$sx(tb) + 0.5}]

# NMOS row: diode and mirror
cmfbx_drop n1 D $t_nd
cmfbx_drop n1 GT $t_nd
cmfbx_drop n2 GT $t_nd
cmfbx_drop n2 D $t_d

# pair rows: drains and reference gates meet in channel U-T, signal gates go outwards
foreach {u t} {m5a m3a m5b m3b} {
    cmfbx_drop $u D $u_nd
    cmfbx_drop $t D $u_nd
    cmfbx_drop $u GB $t_xn
    cmfbx_drop $t GT $p_xp
}
foreach {u t} {m6a m4a m6b m4b} {
    cmfbx_drop $u D $u_vss
    cmfbx_drop $t D $u_vss
    cmfbx_drop $u GT $u_vref
    cmfbx_drop $t GB $u_vref
}

# tails and PMOS diode
cmfbx_drop m1 D $p_ta
cmfbx_drop m2 D $p_tb
cmfbx_drop m1 GB $p_vbp
cmfbx_drop m2 GB $p_vbp
cmfbx_drop m7 D $p_d
cmfbx_drop m7 GB $p_d

# ta ring to its track, at the corners beside XM1's drain
cmfbx_ring_via m3a RTL
cmfbx_ring_via m4a RTL

# tb ring to its spine
lassign [cmfbx_at udum2 RR] rx ry
via via1 $rx $ry
cmfbx_track $ry $rx $sx(tb)
cmfbx_via2 $sx(tb) $ry

# vss ring to the bottom rail
foreach name {ndum1 n1 n2 ndum2} {
    cmfbx_ring_via $name RBL
}
cmfbx_ring_via ndum2 RBR

# HOLD SWITCH AND CAPACITOR
# XM8 right of the P row; XC1 between the rows and XM8, its top plate (vbx) reached through
# TopMetal1 on the switch side and its bottom plate (vdd) through a Metal5 tab on the row side
lassign [bbox cmfbx_hold] cx1 cy1 cx2 cy2
set half_plate [expr {$cx2}]
set half_mim [expr {$half_plate - 0.6}]
set half_cc [expr {$half_mim - 0.2}]
set x_cap [expr {[cmfbx_x tdum2 RR] + 2.6 + $half_plate}]
set y_cap [expr {$p_d + 0.15}]
place cmfbx_hold c1 $x_cap $y_cap
select clear

set swg [cmfbx_geom cmfbx_switch]
set x_sw [expr {$x_cap + $half_cc + 1.51 + 5.0}]
place cmfbx_switch m8 $x_sw $y_p
set ::cmfbx_dev(m8) [dict merge $swg [dict create x $x_sw y $y_p]]
cmfbx_sd_pads m8

# top plate: TopMetal1 to a TopVia1 on a Metal5 island, then down to Metal3
set x_top [expr {$x_cap + $half_cc + 1.2 + 0.31}]
rect metal6 [expr {$x_cap}] [expr {$y_cap - 0.82}] [expr {$x_top + 0.82}] [expr {$y_cap + 0.82}]
rect metal5 [expr {$x_top - 0.31}] [expr {$y_cap - 0.31}] [expr {$x_top + 0.31}] [expr {$y_cap + 0.31}]
rect via5 [expr {$x_top - 0.31}] [expr {$y_cap - 0.31}] [expr {$x_top + 0.31}] [expr {$y_cap + 0.31}]
cmfbx_stack35 $x_top $y_cap

# bottom plate: Metal5 tab to a stack down to Metal3, then up to the vdd rail
set x_bot [expr {$x_cap - $half_mim - 1.0}]
rect metal5 [expr {$x_bot - 0.3}] [expr {$y_cap - 0.31}] [expr {$x_cap - $half_plate + 0.1}] [expr {$y_cap + 0.31}]
cmfbx_stack35 $x_bot $y_cap
cmfbx_strap $x_bot $y_vdd $y_vdd
rect metal3 [expr {$x_bot - 0.1}] $y_cap [expr {$x_bot + 0.1}] $y_vdd

# switch: drain sideways to the top plate's riser, source down to d, gate over the ring to its
# port (the unused lower contact grown to the Metal2 area), ring to the vdd rail, which ends short
# of the gate. Each 0.1 fF from phi2 to vbx puts about 2.5 mV on XC1 (the 0.7 V that phi2 still
# rises after XM8 is off, over 26 fF), so the two are kept apart.
lassign [cmfbx_at m8 D] dx dy
cmfbx_track $dy $x_top $dx
cmfbx_via2 $x_top $dy
cmfbx_drop m8 S $p_d
lassign [cmfbx_at m8 GT] gx gy
set y_gate [expr {[cmfbx_y m8 RTL] + 0.35}]
rect metal2 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$y_gate + 0.15}]
cmfbx_via2 $gx $y_gate
lassign [cmfbx_at m8 GB] bx by
rect metal2 [expr {$bx - 0.1}] [expr {$by - 0.6}] [expr {$bx + 0.1}] [expr {$by + 0.145}]
rect metal3 [expr {$gx - 0.1}] [expr {$y_gate - 0.15}] [expr {$gx + 0.1}] $y_top
set x_right [expr {[cmfbx_x m8 RTL] + 0.19}]

# vbx up to its port
rect metal3 [expr {$x_top - 0.1}] $y_cap [expr {$x_top + 0.1}] $y_top

# TRACKS AND SPINES
cmfbx_track $t_nd $sx(nd) [cmfbx_x n2 GT]
cmfbx_track $t_d [cmfbx_x n2 D] $sx(d)
cmfbx_track $t_xn $sx(xn) [cmfbx_x m5b GB]
cmfbx_track $u_vref $sx(vref) [cmfbx_x m6b GT]
cmfbx_track $u_nd $sx(nd) [cmfbx_x m5b D]
cmfbx_track $u_vss $sx(vss) [cmfbx_x m6b D]
cmfbx_track $p_ta [expr {min([cmfbx_x m3a RTL], [cmfbx_x m1 D])}] \
    [expr {max([cmfbx_x m4a RTL], [cmfbx_x m1 D])}]
cmfbx_track $p_xp $sx(xp) [cmfbx_x m3b GT]
cmfbx_track $p_tb [cmfbx_x m2 D] $sx(tb)
cmfbx_track $p_d [cmfbx_x m7 D] [cmfbx_x m8 S]
cmfbx_track $p_vbp $sx(vbp) [cmfbx_x m2 GB]

foreach {net y1 y2} [list vss $y_vss $u_vss nd $t_nd $u_nd tb $y_u $p_tb d $t_d $p_d \
                         xn $t_xn $y_top vref $u_vref $y_top xp $p_xp $y_top vbp $p_vbp $y_top] {
    cmfbx_via2 $sx($net) $y1
    if {$y2 != $y_top} { cmfbx_via2 $sx($net) $y2 }
    rect metal3 [expr {$sx($net) - 0.1}] [expr {$y1 - 0.15}] [expr {$sx($net) + 0.1}] \
        [expr {min($y2 + 0.15, $y_top)}]
}

# RAILS
rect metal2 [expr {$sx(vss) - 0.15}] [expr {$y_vss - 0.15}] [cmfbx_x ndum2 RBR] [expr {$y_vss + 0.15}]
foreach name {ndum1 n1 n2 ndum2} {
    lassign [cmfbx_at $name RBL] rx ry
    rect metal2 [expr {$rx - 0.1}] [expr {$y_vss}] [expr {$rx + 0.1}] $ry
}
lassign [cmfbx_at ndum2 RBR] rx ry
rect metal2 [expr {$rx - 0.1}] [expr {$y_vss}] [expr {$rx + 0.1}] $ry

set x_vdd [expr {[cmfbx_x pdum1 RTL] - 0.19}]
rect metal2 $x_vdd [expr {$y_vdd - 0.15}] $x_right [expr {$y_vdd + 0.15}]
foreach {name what} {pdum1 RTL m1 RTL m7 RTL m2 RTL pdum2 RTL pdum2 RTR m8 RTL} {
    cmfbx_ring_via $name $what
    lassign [cmfbx_at $name $what] rx ry
    rect metal2 [expr {$rx - 0.19}] $ry [expr {$rx + 0.19}] $y_vdd
}

# PORTS
set p [expr {$y_top - 0.4}]
pin vdd metal2 $x_vdd [expr {$y_vdd - 0.15}] [expr {$x_vdd + 1.0}] [expr {$y_vdd + 0.15}]
pin vss metal2 $sx(vss) [expr {$y_vss - 0.15}] [expr {$sx(vss) + 1.0}] [expr {$y_vss + 0.15}]
pin xp metal3 [expr {$sx(xp) - 0.1}] $p [expr {$sx(xp) + 0.1}] $y_top
pin xn metal3 [expr {$sx(xn) - 0.1}] $p [expr {$sx(xn) + 0.1}] $y_top
pin vref_x metal3 [expr {$sx(vref) - 0.1}] $p [expr {$sx(vref) + 0.1}] $y_top
pin vbp metal3 [expr {$sx(vbp) - 0.1}] $p [expr {$sx(vbp) + 0.1}] $y_top
pin vbx metal3 [expr {$x_top - 0.1}] $p [expr {$x_top + 0.1}] $y_top
pin phi2 metal3 [expr {$gx - 0.1}] $p [expr {$gx + 0.1}] $y_top

leaf_end abbisa_cmfb_x
