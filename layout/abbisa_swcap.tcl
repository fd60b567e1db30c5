# SIZES
# w l in um, as in the leaf's source; the placement below follows the generated cells
set swcap_sizes {
    switch {0.15 0.13}
    s2     {0.3 0.13}
    dummy  {0.15 0.13}
    rz     {2.0 4}
    ch     {10 10}
}
# switch: S1, S3, S4 and its pd twin; s2: S2; dummy: the S2 dummies; rz: Rz; ch: CH

# TERMINALS AND OUTLINES
# Own versions of term and bbox: they set the box in the cell that they read and clear the
# selection, because a box left in another cell makes findlabel miss and load keep the old cell.
proc swcap_term {cell pin} {
    set parent [cellname list self]
    load $cell
    box 0 0 0 0
    select clear
    findlabel $pin
    set b [box values]
    select clear
    load $parent
    box 0 0 0 0
    return [list [lindex $b 0] [lindex $b 1]]
}

proc swcap_bbox {cell} {
    set parent [cellname list self]
    load $cell
    box 0 0 0 0
    select top cell
    set b [box values]
    select clear
    load $parent
    box 0 0 0 0
    return $b
}

proc swcap_half {cell} { return [lindex [swcap_bbox $cell] 2] }

# MIRRORED DRAWING
# A point is given by its side (-1 for the + half on the left, +1 for the - half on the right)
# and its distance d from the cell's axis. Left devices are placed as drawn, right ones
# sideways, so a device terminal at local x lies at side*(d - x) on both halves.
proc swcap_x {side d {local 0}} { return [expr {$side * ($d - $local)}] }

proc swcap_rect {layer side d1 y1 d2 y2} {
    rect $layer [swcap_x $side $d1] $y1 [swcap_x $side $d2] $y2
}

# vertical metal2 riser and horizontal metal3 track, each on its centre line
proc swcap_riser {side d y1 y2} {
    wire metal2 0.2 [swcap_x $side $d] $y1 [swcap_x $side $d] $y2
}

proc swcap_track {side d1 d2 y} {
    wire metal3 0.3 [swcap_x $side $d1] $y [swcap_x $side $d2] $y
}

proc swcap_cut {kind side d y} {
    set x [swcap_x $side $d]
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked cuts on one spot, from cut bottom to cut top, with metal3 and metal4 pads above
# the minimum area
proc swcap_stack {side d y bottom top} {
    set x [swcap_x $side $d]
    set cuts {via2 metal3 via3 metal4 via4 {}}
    set cuts [lrange $cuts [lsearch $cuts $bottom] [expr {[lsearch $cuts $top] + 1}]]
    foreach {cut metal} $cuts {
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$metal ne ""} {
            rect $metal [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
    }
}

# DEVICE CELLS
# The gate contact of a minimum device is moved out (0.35 um) so that its metal clears the
# S/D pads, and only the top contact is drawn, since the gates face the clock tracks. The
# open gate end is drawn 0.3 um long to keep the ring's pSD 0.3 um from the gate (pSD.j).
set swcap_gate {botc 0 gate_to_polycont 0.35 gate_extension 0.3}
foreach {name size} $swcap_sizes {
    lassign $size w l
    switch $name {
        ch { cmim swcap_ch $w $l }
        rz { mos swcap_rz sg13_lv_nmos $w $l 1 1 }
        default { mos swcap_$name sg13_lv_nmos $w $l 1 1 $swcap_gate }
    }
}

leaf_begin abbisa_swcap

foreach cell {swcap_switch swcap_s2 swcap_dummy swcap_rz} {
    set pad($cell) [lindex [swcap_term $cell S] 0]
    set sd($cell) [lindex [swcap_term $cell S] 1]
    set gate($cell) [lindex [swcap_term $cell G] 1]
    set half($cell) [swcap_half $cell]
}
set rz_top [lindex [swcap_bbox swcap_rz] 3]
set rz_w [lindex [dict get $swcap_sizes rz] 0]
set sw_box [swcap_bbox swcap_switch]
set s2_box [swcap_bbox swcap_s2]
set ch_half [swcap_half swcap_ch]
set ch_contact [expr {$ch_half - 0.8}]

# FLOORPLAN
# switch row, outward from the axis: S4 with its pd twin below it, S1, S2, dummy, S3
set d_s1 [expr {$half(swcap_switch) * 2}]
set d_s2 [expr {$d_s1 + $half(swcap_switch) + $half(swcap_s2)}]
set d_dummy [expr {$d_s2 + $half(swcap_s2) + $half(swcap_dummy)}]
set d_s3 [expr {$d_dummy + $half(swcap_dummy) + $half(swcap_switch)}]

# Rz beside the axis, its H riser 1.6 um out so that it clears the pd twin. The Rz to CH
# stack sits on the outer Rz stripe, and CH is placed 6.4 um beyond it: TopVia1 must stay
# 1.17 um from the MIM contact and the Metal5 pad 0.24 um from the bottom plate.
set d_hriser 1.6
set d_rz [expr {$d_hriser + 0.21 + $pad(swcap_rz)}]
set d_cp [expr {$d_rz + $pad(swcap_rz)}]
set d_ch [expr {$d_cp + 6.4}]
set d_gtap [expr {$d_ch + $ch_half + 0.4}]
set d_edge [expr {$d_gtap + 0.3}]

# heights: CH and Rz centred on y = 0, tracks above CH, then the switch row and its clocks
set y_gate_rz [expr {$gate(swcap_rz) - $sd(swcap_rz)}]
set y_hp [expr {$ch_half + 0.6}]
set y_outp [expr {$y_hp + 0.6}]
set y_xp [expr {$y_outp + 0.6}]
set y_inp [expr {$y_xp + 0.6}]
set y_sw [expr {$y_inp + 1.3}]
set y_pd [expr {$y_sw - 2 * [lindex [swcap_bbox swcap_switch] 3]}]
set y_phi1 [expr {$y_sw + 1.3}]
set y_phi1e [expr {$y_phi1 + 0.6}]
set y_phi2 [expr {$y_phi1e + 0.6}]
set y_bottom [expr {-$ch_half}]

# The generated substrate ring's outer Metal1 edge lies 0.38 um inside the cell's outline,
# and the ring is 0.16 um wide.
foreach cell {swcap_switch swcap_s2 swcap_dummy swcap_rz} {
    set ring($cell) [expr {$half($cell) - 0.38}]
}
set ring_low {}
set ring_high {}
foreach box [list $sw_box $s2_box] {
    lappend ring_low [expr {[lindex $box 1] + 0.38}]
    lappend ring_high [expr {[lindex $box 1] + 0.54}]
}
set rail_lo [expr {$y_sw + [tcl::mathfunc::min {*}$ring_low]}]
set rail_hi [expr {$y_sw + [tcl::mathfunc::max {*}$ring_high]}]

# PLACEMENT
place swcap_switch xm9 0 $y_sw
place swcap_switch xm12 0 $y_pd upsidedown
foreach side {-1 1} tag {p n} {
    set flip [expr {$side > 0 ? "sideways" : ""}]
    place swcap_switch s1$tag [swcap_x $side $d_s1] $y_sw $flip
    place swcap_s2 s2$tag [swcap_x $side $d_s2] $y_sw $flip
    place swcap_dummy dummy$tag [swcap_x $side $d_dummy] $y_sw $flip
    place swcap_switch s3$tag [swcap_x $side $d_s3] $y_sw $flip
    place swcap_rz rz$tag [swcap_x $side $d_rz] [expr {-$sd(swcap_rz)}] $flip
    place swcap_ch ch$tag [swcap_x $side $d_ch] 0 $flip
}

# S/D METAL1
# the generated S/D pads of a minimum device are under the Metal1 minimum area: each is
# extended 0.14 um toward the substrate ring
proc swcap_pad_metal1 {x y dir limit} {
    set y1 [expr {$y - $dir * 0.1}]
    set y2 [expr {$y - $dir * 0.245}]
    if {$dir * ($y2 - $limit) < 0.18} { set y2 [expr {$limit + $dir * 0.18}] }
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}
foreach side {-1 1} {
    foreach {cell d} [list swcap_switch $d_s1 swcap_s2 $d_s2 swcap_dummy $d_dummy swcap_switch $d_s3] {
        foreach local [list $pad($cell) [expr {-$pad($cell)}]] {
            swcap_pad_metal1 [swcap_x $side $d $local] [expr {$y_sw + $sd($cell)}] 1 $rail_hi
        }
    }
}
foreach local [list $pad(swcap_switch) [expr {-$pad(swcap_switch)}]] {
    swcap_pad_metal1 $local [expr {$y_sw + $sd(swcap_switch)}] 1 $rail_hi
    swcap_pad_metal1 $local [expr {$y_pd - $sd(swcap_switch)}] -1 \
        [expr {$y_pd - [lindex $sw_box 1] - 0.54}]
}

# SIGNAL TRACKS
# Every net of a half is drawn once per side at mirrored places: X, H and the S/D risers
# of the + half are the exact mirror image of the - half.
foreach side {-1 1} {
    set sw_sd [expr {$y_sw + $sd(swcap_switch)}]
    set s2_sd [expr {$y_sw + $sd(swcap_s2)}]
    set dummy_sd [expr {$y_sw + $sd(swcap_dummy)}]
    set p_sw $pad(swcap_switch)
    set p_s2 $pad(swcap_s2)
    set p_dummy $pad(swcap_dummy)

    # inp: S4 and its twin to S1
    swcap_riser $side $p_sw [expr {$y_pd - $sd(swcap_switch)}] $sw_sd
    swcap_cut via2 $side $p_sw $y_inp
    swcap_riser $side [expr {$d_s1 - $p_sw}] $sw_sd [expr {$y_inp - 0.05}]
    swcap_cut via2 $side [expr {$d_s1 - $p_sw}] $y_inp
    swcap_track $side $p_sw [expr {$d_s1 - $p_sw}] $y_inp

    # xp: S1, S2 and S3
    foreach {d top} [list [expr {$d_s1 + $p_sw}] $sw_sd [expr {$d_s2 - $p_s2}] $s2_sd \
                          [expr {$d_s3 - $p_sw}] $sw_sd] {
        swcap_riser $side $d $top [expr {$y_xp - 0.05}]
        swcap_cut via2 $side $d $y_xp
    }
    swcap_track $side [expr {$d_s1 + $p_sw}] [expr {$d_s3 - $p_sw}] $y_xp

    # hp: S2, the dummy (both terminals) and Rz
    swcap_riser $side [expr {$d_s2 + $p_s2}] $s2_sd [expr {$y_hp - 0.05}]
    swcap_cut via2 $side [expr {$d_s2 + $p_s2}] $y_hp
    foreach d [list [expr {$d_dummy - $p_dummy}] [expr {$d_dummy + $p_dummy}]] {
        swcap_riser $side $d $dummy_sd [expr {$y_hp - 0.05}]
        swcap_cut via2 $side $d $y_hp
    }
    swcap_track $side $d_hriser [expr {$d_dummy + $p_dummy}] $y_hp

    # Rz: jog off its inner stripe below the gate strip, then up to the H track
    set stripe_top [expr {$rz_w / 2.0 - 0.03}]
    swcap_rect metal2 $side [expr {$d_hriser - 0.1}] [expr {$stripe_top - 0.5}] \
        [expr {$d_rz - $pad(swcap_rz) + 0.1}] $stripe_top
    swcap_riser $side $d_hriser [expr {$stripe_top - 0.4}] [expr {$y_hp + 0.05}]
    swcap_cut via2 $side $d_hriser $y_hp

    # outp: S3
    swcap_riser $side [expr {$d_s3 + $p_sw}] $sw_sd [expr {$y_outp - 0.05}]
    swcap_cut via2 $side [expr {$d_s3 + $p_sw}] $y_outp
    swcap_track $side [expr {$d_s3 + $p_sw}] [expr {$d_s3 + $p_sw + 0.4}] $y_outp

    # vbr on the Rz gate strip
    swcap_cut via2 $side [expr {$d_rz - 1.5}] $y_gate_rz

    # Rz to CH top plate: via stack on the outer stripe, TopVia1 and a TopMetal1 strap
    swcap_stack $side $d_cp 0 via2 via4
    swcap_rect metal5 $side [expr {$d_cp - 0.31}] -0.31 [expr {$d_cp + 0.31}] 0.31
    swcap_rect via5 $side [expr {$d_cp - 0.31}] -0.31 [expr {$d_cp + 0.31}] 0.31
    swcap_rect metal6 $side [expr {$d_cp - 0.73}] -0.82 [expr {$d_ch - $ch_contact + 0.3}] 0.82

    # CH bottom plate to G: a Metal5 tab off the outer edge, via4 clear of the MIM
    swcap_rect metal5 $side [expr {$d_ch + $ch_half - 0.3}] -0.5 $d_edge 0.5
    swcap_stack $side $d_gtap 0 via3 via4
}

# vbr across the axis and down to the bottom edge
swcap_track 1 [expr {1.5 - $d_rz}] [expr {$d_rz - 1.5}] $y_gate_rz
swcap_cut via2 1 0 $y_gate_rz
wire metal2 0.2 0 [expr {$y_gate_rz + 0.05}] 0 [expr {$y_bottom + 0.1}]

# pd: down from the twin's gate (it faces down) and on Metal4 along the axis, over vbr, so
# that it couples equally into H+ and H-
set y_pd_gate [expr {$y_pd - $gate(swcap_switch)}]
set y_pd_via [expr {$y_pd_gate - 0.6}]
wire metal2 0.2 0 $y_pd_gate 0 [expr {$y_pd_via - 0.05}]
swcap_stack 1 0 $y_pd_via via2 via3
wire metal4 0.3 0 $y_pd_via 0 [expr {$y_bottom + 0.15}]

# G JOIN
# XM13 on the axis between the Rz pair and the pd twin, gate up onto the pd stack; each
# terminal goes out on Metal3 to a Metal5 tab off the inner edge of its own CH bottom plate,
# drawn like the outer G tab, so that G+ and G- see the same wiring
set y_join 4.1
set y_jtrack 3.0
set d_jtap [expr {$d_ch - $ch_half - 0.4}]
place swcap_switch xm13 0 $y_join
set join_sd [expr {$y_join + $sd(swcap_switch)}]
set ring_in [expr {$d_rz - $ring(swcap_rz)}]
wire metal2 0.2 0 [expr {$y_join + $gate(swcap_switch)}] 0 $y_pd_via
foreach side {-1 1} {
    swcap_pad_metal1 [swcap_x $side $pad(swcap_switch)] $join_sd 1 \
        [expr {$y_join - [lindex $sw_box 3] + 0.54}]
    swcap_rect metal1 $side [expr {$ring(swcap_switch) - 0.16}] [expr {$y_join - 0.1}] \
        $ring_in [expr {$y_join + 0.1}]
    swcap_riser $side $pad(swcap_switch) $join_sd [expr {$y_jtrack - 0.05}]
    swcap_cut via2 $side $pad(swcap_switch) $y_jtrack
    swcap_track $side $pad(swcap_switch) $d_jtap $y_jtrack
    swcap_rect metal3 $side [expr {$d_jtap - 0.21}] [expr {$y_jtrack - 0.21}] \
        [expr {$d_jtap + 0.21}] [expr {$y_jtrack + 0.21}]
    swcap_stack $side $d_jtap $y_jtrack via3 via4
    swcap_rect metal5 $side [expr {$d_ch - $ch_half - 0.7}] [expr {$y_jtrack - 0.5}] \
        [expr {$d_ch - $ch_half + 0.3}] [expr {$y_jtrack + 0.5}]
}

# CLOCK TRACKS
wire metal2 0.2 0 [expr {$y_sw + $gate(swcap_switch)}] 0 [expr {$y_phi2 + 0.05}]
swcap_cut via2 1 0 $y_phi2
foreach side {-1 1} {
    foreach {d cell y} [list $d_s1 swcap_switch $y_phi1 $d_s2 swcap_s2 $y_phi1e \
                             $d_dummy swcap_dummy $y_phi2 $d_s3 swcap_switch $y_phi2] {
        swcap_riser $side $d [expr {$y_sw + $gate($cell)}] [expr {$y + 0.05}]
        swcap_cut via2 $side $d $y
    }
}
foreach y [list $y_phi1 $y_phi1e $y_phi2] {
    wire metal3 0.3 [swcap_x -1 $d_s3] $y [swcap_x 1 $d_s3] $y
}

# SUBSTRATE RINGS
# one Metal1 rail along the bottom of the switch rings; the pd twin and both Rz rings join it
set rail_end [expr {$d_s3 + $ring(swcap_switch)}]
rect metal1 [expr {-$rail_end}] $rail_lo $rail_end $rail_hi
set pd_ring_top [expr {$y_pd - [lindex $sw_box 1] - 0.38}]
set pd_ring_bottom [expr {$y_pd - [lindex $sw_box 3] + 0.38}]
set pd_ring_side [expr {$ring(swcap_switch) - 0.16}]
foreach side {-1 1} {
    swcap_rect metal1 $side $pd_ring_side [expr {$pd_ring_top - 0.16}] $ring(swcap_switch) $rail_hi
    set ring_in [expr {$d_rz - $ring(swcap_rz)}]
    swcap_rect metal1 $side $ring_in [expr {$rz_top - $sd(swcap_rz) - 0.7}] \
        [expr {$ring_in + 0.16}] [expr {$pd_ring_bottom + 0.16}]
    swcap_rect metal1 $side $pd_ring_side $pd_ring_bottom [expr {$ring_in + 0.16}] \
        [expr {$pd_ring_bottom + 0.16}]
}

# PORTS
set x_in [swcap_x -1 [expr {$d_s1 - $pad(swcap_switch)}]]
set x_xp [swcap_x -1 [expr {$d_s3 - $pad(swcap_switch)}]]
set x_hp [swcap_x -1 [expr {$d_dummy + $pad(swcap_dummy)}]]
set x_out [swcap_x -1 [expr {$d_s3 + $pad(swcap_switch) + 0.4}]]
set x_g [swcap_x -1 $d_gtap]
set x_clk [swcap_x -1 $d_s3]
pin vss metal1 [expr {-$rail_end}] $rail_lo [expr {-$rail_end + 0.4}] $rail_hi
foreach {name x y} [list inp $x_in $y_inp inn [expr {-$x_in}] $y_inp xp $x_xp $y_xp xn [expr {-$x_xp}] $y_xp \
                        hp $x_hp $y_hp hn [expr {-$x_hp}] $y_hp gp $x_g 0 gn [expr {-$x_g}] 0 \
                        outp $x_out $y_outp outn [expr {-$x_out}] $y_outp \
                        phi1 $x_clk $y_phi1 phi1e $x_clk $y_phi1e phi2 $x_clk $y_phi2] {
    set h [expr {$name in {gp gn} ? 0.21 : 0.15}]
    pin $name metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
pin vbr metal2 -0.15 $y_bottom 0.15 [expr {$y_bottom + 0.3}]
pin pd metal4 -0.15 $y_bottom 0.15 [expr {$y_bottom + 0.3}]

leaf_end abbisa_swcap
