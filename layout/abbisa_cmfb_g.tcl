# SIZES
# device: {w l} in um, as in xschem/src/abbisa_cmfb_g.cir; each sense device is drawn as two
# parallel units of half its width, for the common-centroid rows; stack_count is the number
# of devices in the vbn diode stack, XM7 at its top
set cmfbg_size [dict create \
    tail        {1 8} \
    sense       {2 1} \
    stack       {1 4} \
    stack_count 4]

# DEVICE GEOMETRY
# ring half pitch (hx hy), source/drain offset sd and gate strip offset gy of a device cell,
# read from the .mag file that its generator saved (lambda is 0.01 um)
proc cmfbg_geom {cell} {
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
proc cmfbg_row {cell y x0 names} {
    set g [cmfbg_geom $cell]
    set x $x0
    foreach name $names {
        if {$name ne "-"} {
            place $cell $name $x $y
            set ::cmfbg_dev($name) [dict merge $g [dict create x $x y $y]]
        }
        set x [expr {$x + 2 * [dict get $g hx]}]
    }
}

# point of a device: D, S (source/drain centres), GT, GB (gate strips), ring corners
# RTL RTR RBL RBR, ring columns RL RR
proc cmfbg_at {name what} {
    set d $::cmfbg_dev($name)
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
proc cmfbg_x {name what} { return [lindex [cmfbg_at $name $what] 0] }
proc cmfbg_y {name what} { return [lindex [cmfbg_at $name $what] 1] }

# TIES TO THE RING
# source or drain to the ring column beside it, in Metal1
proc cmfbg_tie_sd {name side} {
    set d $::cmfbg_dev($name)
    dict with d {
        if {$side eq "S"} {
            rect metal1 [expr {$x + $sd}] [expr {$y - 0.2}] [expr {$x + $hx}] [expr {$y + 0.2}]
        } else {
            rect metal1 [expr {$x - $hx}] [expr {$y - 0.2}] [expr {$x - $sd}] [expr {$y + 0.2}]
        }
    }
}

# gate strips to the ring above and below, in Metal1
proc cmfbg_tie_gate {name} {
    set d $::cmfbg_dev($name)
    dict with d {
        rect metal1 [expr {$x - 0.2}] [expr {$y + $gy}] [expr {$x + 0.2}] [expr {$y + $hy}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - $hy}] [expr {$x + 0.2}] [expr {$y - $gy}]
    }
}

# Metal1 and Metal2 of a source or drain grown towards the ring, to the minimum areas
# (the generator's are smaller at these widths)
proc cmfbg_sd_pads {name} {
    set d $::cmfbg_dev($name)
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
proc cmfbg_dummy {name} {
    cmfbg_tie_sd $name S
    cmfbg_tie_sd $name D
    cmfbg_tie_gate $name
}

# WIRES
# via2 cut area, 0.2 um square
proc cmfbg_via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical Metal3 strap with a via2 at each end
proc cmfbg_strap {x y1 y2} {
    cmfbg_via2 $x $y1
    cmfbg_via2 $x $y2
    rect metal3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# strap from a device terminal to a Metal2 track at height y
proc cmfbg_drop {name what y} {
    lassign [cmfbg_at $name $what] px py
    cmfbg_strap $px $py $y
}

# horizontal Metal2 track
proc cmfbg_track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

# ring corner or column to Metal2
proc cmfbg_ring_via {name what} {
    lassign [cmfbg_at $name $what] px py
    via via1 $px $py
}

leaf_begin abbisa_cmfb_g
# lib.tcl's mos, term and bbox take the selected cell as the one to return to, and the leaf
# drawn before this one may still be selected
select clear

# DEVICE CELLS
lassign [dict get $cmfbg_size tail] w l
mos cmfbg_tail sg13_lv_pmos $w $l
lassign [dict get $cmfbg_size sense] w l
mos cmfbg_sense sg13_lv_pmos [expr {$w / 2.0}] $l
lassign [dict get $cmfbg_size stack] w l
mos cmfbg_stack sg13_lv_nmos $w $l

# ROWS
# N: the vbn diode stack, left to right from its top; U: tb pair (gn); T: ta pair (gp);
# P: tails. The pair rows are common-centroid (A B B A) with the same columns, so that the
# straps between U and T meet on equal nets. Wells of different nets are kept 1.8 um apart.
set sense [cmfbg_geom cmfbg_sense]
set tail [cmfbg_geom cmfbg_tail]
set nmos [cmfbg_geom cmfbg_stack]
set pitch_s [expr {2 * [dict get $sense hx]}]
set pitch_t [expr {2 * [dict get $tail hx]}]
set pitch_n [expr {2 * [dict get $nmos hx]}]
set well_s [expr {[dict get $sense hy] + 0.46}]
set well_t [expr {[dict get $tail hy] + 0.46}]
set count [dict get $cmfbg_size stack_count]
set stack {}
for {set i 1} {$i <= $count} {incr i} { lappend stack stack$i }

set y_n 0.0
set y_u [expr {max([dict get $nmos hy] + 1.96 + [dict get $sense hy], \
                   [dict get $nmos gy] + [dict get $sense gy] + 1.53)}]
set y_t [expr {$y_u + 2 * $well_s + 1.85}]
set y_p [expr {$y_t + $well_s + 1.85 + $well_t}]

cmfbg_row cmfbg_stack $y_n [expr {-0.5 * ($count + 1) * $pitch_n}] [list ndum1 {*}$stack ndum2]
cmfbg_row cmfbg_sense $y_u [expr {-2.5 * $pitch_s}] {udum1 m5a m6a m6b m5b udum2}
cmfbg_row cmfbg_sense $y_t [expr {-2.5 * $pitch_s}] {tdum1 m3a m4a m4b m3b tdum2}
cmfbg_row cmfbg_tail $y_p [expr {-1.5 * $pitch_t}] {pdum1 m1 m2 pdum2}

# RING TIES
foreach name {ndum1 ndum2 udum1 udum2 tdum1 tdum2 pdum1 pdum2} { cmfbg_dummy $name }
foreach name [list [lindex $stack end] m5a m5b m6a m6b m3a m3b m4a m4b m1 m2] { cmfbg_tie_sd $name S }
foreach name [array names ::cmfbg_dev] { cmfbg_sd_pads $name }

# stack: each source to the next drain over the ring column between them, in Metal2
foreach upper [lrange $stack 0 end-1] lower [lrange $stack 1 end] {
    rect metal2 [cmfbg_x $upper S] [expr {$y_n - 0.15}] [cmfbg_x $lower D] [expr {$y_n + 0.15}]
}

# TRACKS
# channel N-U: vbn, gn; channel U-T: vref_g, vss, vbn; channel T-P: ta, gp, tb, vbp
set t_vbn [expr {$y_n + [dict get $nmos gy] + 0.53}]
set t_gn [expr {$y_u - [dict get $sense gy] - 0.5}]
set clear [expr {max(0.85, [dict get $sense gy] + 0.5)}]
set u_vref [expr {$y_u + $clear}]
set u_vss [expr {($y_u + $y_t) / 2.0}]
set u_vbn [expr {$y_t - $clear}]
set p_ta [expr {$y_t + [dict get $sense hy] + 0.15}]
set p_gp [expr {$p_ta + 0.5}]
set p_tb [expr {$p_gp + 0.5}]
set p_vbp [expr {$p_tb + 0.5}]
set y_vss [expr {$y_n - [dict get $nmos hy] - 0.3}]
set y_bottom [expr {$y_vss - 0.8}]
set y_vdd [expr {$y_p + [dict get $tail hy] + 0.5}]
set y_top [expr {$y_vdd + 0.8}]

# spines, Metal3: nets to the ports on the left, tb on the right
set x_edge [expr {min([cmfbg_x udum1 RL], [cmfbg_x ndum1 RL], [cmfbg_x pdum1 RL]) - 0.95}]
foreach net {vss vbn gn vref gp vbp} {
    set sx($net) $x_edge
    set x_edge [expr {$x_edge - 0.5}]
}
set sx(tb) [expr {max([cmfbg_x udum2 RR], [cmfbg_x ndum2 RR], [cmfbg_x pdum2 RR]) + 0.95}]

# stack: diode drain and every gate on vbn
cmfbg_drop [lindex $stack 0] D $t_vbn
foreach name $stack { cmfbg_drop $name GT $t_vbn }

# pair rows: drains and reference gates meet in channel U-T, signal gates go outwards
foreach {u t} {m5a m3a m5b m3b} {
    cmfbg_drop $u D $u_vss
    cmfbg_drop $t D $u_vss
    cmfbg_drop $u GB $t_gn
    cmfbg_drop $t GT $p_gp
}
foreach {u t} {m6a m4a m6b m4b} {
    cmfbg_drop $u D $u_vbn
    cmfbg_drop $t D $u_vbn
    cmfbg_drop $u GT $u_vref
    cmfbg_drop $t GB $u_vref
}

# tails
cmfbg_drop m1 D $p_ta
cmfbg_drop m2 D $p_tb
cmfbg_drop m1 GB $p_vbp
cmfbg_drop m2 GB $p_vbp

# ta ring to its track, at the corners beside XM1's drain
cmfbg_ring_via m4a RTL
cmfbg_ring_via m4b RTL

# tb ring to its spine
lassign [cmfbg_at udum2 RR] rx ry
via via1 $rx $ry
cmfbg_track $ry $rx $sx(tb)
cmfbg_via2 $sx(tb) $ry

# vss ring to the bottom rail
foreach name [list ndum1 {*}$stack ndum2] {
    cmfbg_ring_via $name RBL
}
cmfbg_ring_via ndum2 RBR

# TRACKS AND SPINES
cmfbg_track $t_vbn $sx(vbn) [cmfbg_x [lindex $stack end] GT]
cmfbg_track $t_gn $sx(gn) [cmfbg_x m5b GB]
cmfbg_track $u_vref $sx(vref) [cmfbg_x m6b GT]
cmfbg_track $u_vss $sx(vss) [cmfbg_x m5b D]
cmfbg_track $u_vbn $sx(vbn) [cmfbg_x m6b D]
cmfbg_track $p_ta [expr {min([cmfbg_x m4a RTL], [cmfbg_x m1 D])}] \
    [expr {max([cmfbg_x m4b RTL], [cmfbg_x m1 D])}]
cmfbg_track $p_gp $sx(gp) [cmfbg_x m3b GT]
cmfbg_track $p_tb [cmfbg_x m2 D] $sx(tb)
cmfbg_track $p_vbp $sx(vbp) [cmfbg_x m2 GB]

foreach {net y1 y2} [list vss $y_vss $u_vss tb $y_u $p_tb vbn $t_vbn $u_vbn \
                         gn $t_gn $y_top vref $u_vref $y_top gp $p_gp $y_top vbp $p_vbp $y_top] {
    cmfbg_via2 $sx($net) $y1
    if {$y2 != $y_top} { cmfbg_via2 $sx($net) $y2 }
    rect metal3 [expr {$sx($net) - 0.1}] [expr {$y1 - 0.15}] [expr {$sx($net) + 0.1}] \
        [expr {min($y2 + 0.15, $y_top)}]
}
# vbn also down to its port, beside the stack
rect metal3 [expr {$sx(vbn) - 0.1}] $y_bottom [expr {$sx(vbn) + 0.1}] $t_vbn

# RAILS
rect metal2 [expr {$sx(vss) - 0.15}] [expr {$y_vss - 0.15}] [expr {[cmfbg_x ndum2 RBR] + 0.19}] [expr {$y_vss + 0.15}]

set x_vdd [expr {[cmfbg_x pdum1 RTL] - 0.19}]
set x_right [expr {[cmfbg_x pdum2 RTR] + 0.19}]
rect metal2 $x_vdd [expr {$y_vdd - 0.15}] $x_right [expr {$y_vdd + 0.15}]
foreach {name what} {pdum1 RTL m1 RTL m2 RTL pdum2 RTL pdum2 RTR} {
    cmfbg_ring_via $name $what
    lassign [cmfbg_at $name $what] rx ry
    rect metal2 [expr {$rx - 0.19}] $ry [expr {$rx + 0.19}] $y_vdd
}

# PORTS
set p [expr {$y_top - 0.4}]
pin vdd metal2 $x_vdd [expr {$y_vdd - 0.15}] [expr {$x_vdd + 1.0}] [expr {$y_vdd + 0.15}]
pin vss metal2 $sx(vss) [expr {$y_vss - 0.15}] [expr {$sx(vss) + 1.0}] [expr {$y_vss + 0.15}]
pin gp metal3 [expr {$sx(gp) - 0.1}] $p [expr {$sx(gp) + 0.1}] $y_top
pin gn metal3 [expr {$sx(gn) - 0.1}] $p [expr {$sx(gn) + 0.1}] $y_top
pin vref_g metal3 [expr {$sx(vref) - 0.1}] $p [expr {$sx(vref) + 0.1}] $y_top
pin vbp metal3 [expr {$sx(vbp) - 0.1}] $p [expr {$sx(vbp) + 0.1}] $y_top
pin vbn metal3 [expr {$sx(vbn) - 0.1}] $y_bottom [expr {$sx(vbn) + 0.1}] [expr {$y_bottom + 0.4}]

leaf_end abbisa_cmfb_g
