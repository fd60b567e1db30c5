* Abbisa core: Gm1, Gm2, CMFB_G, CMFB_X and the switched capacitors of one fully differential cell.
* Hand-written. Gm1 output / Gm2 input (gp/gp2, gn/gn2) and both CMFB outputs (vbn/vbn2, vbx/vbx2)
* come out twice; the level above joins them, and the stability benches break each loop there.
* The plain name is the driving side (Gm1 output, CMFB output), the "2" name the driven side.
.subckt abbisa_core vdd vss inp inn outp outn phi1 phi1e phi2 vbp vbias vbr vref_g vref_x
+ gp gn gp2 gn2 vbn vbn2 vbx vbx2 pd vs mode pdi
Xgm1 vdd vss hp hn gp gn vbp vbias vbn2 pd abbisa_gm1
Xgm2 vdd vss gp2 gn2 xp xn vbx2 vbias vs vbp vref_x mode pd abbisa_gm2
Xcmg vdd vss gp gn vref_g vbp vbn abbisa_cmfb_g
Xcmx vdd vss xp xn vref_x vbp vbx phi2 abbisa_cmfb_x
Xsw vss inp inn xp xn hp hn gp gn outp outn phi1 phi1e phi2 vbr pdi abbisa_swcap
.ends
