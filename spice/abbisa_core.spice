* Abbisa core: Gm1, Gm2, CMFB_G, CMFB_X and the switched capacitors of one fully differential cell.
* Hand-written. Gm1 output / Gm2 input (gp/gp2, gn/gn2) and both CMFB outputs (vbn/vbn2, vbx/vbx2)
* come out twice; the level above joins them, and the stability benches break each loop there.
* The plain name is the driving side (Gm1 output, CMFB output), the "2" name the driven side.
.subckt abbisa_core vdd vss inp inn outp outn phi1 phi1e phi2 vbp vbias vbr vref_g vref_x
+ gp gn gp2 gn2 vbn vbn2 vbx vbx2 pd pdi
Xgm1 vdd vss hp hn gp gn vbp vbias vbn2 pd abbisa_gm1
Xgm2 vdd vss gp2 gn2 xp xn vbx2 vbias pd abbisa_gm2
Xcmg vdd vss gp gn vref_g vbp vbn abbisa_cmfb_g
Xcmx vdd vss xp xn vref_x vbp vbx phi2 abbisa_cmfb_x
Xsw vss inp inn xp xn hp hn gp gn outp outn phi1 phi1e phi2 vbr pdi abbisa_swcap
* ESTIMATED LOADS BETWEEN THE LEAVES
* Floorplan: swcap in the centre, gm1 left, gm2 right, cmfb_g below gm1, cmfb_x below gm2; Metal2 and
* Metal3 at ~0.1 fF per um of route. G runs gm1 -> swcap -> gm2 and down to cmfb_g (~120 um); X runs
* gm2 -> swcap and cmfb_x (~60 um); H swcap -> gm1 (~40 um); vbn and vbx ~20 um each.
Cwgp gp vss 12f
Cwgn gn vss 12f
Cwxp xp vss 6f
Cwxn xn vss 6f
Cwhp hp vss 4f
Cwhn hn vss 4f
Cwvbn vbn vss 2f
Cwvbx vbx vss 2f
.ends
