* Abbisa Gm1: weak-inversion PMOS differential pair, inverting from each H to the G of that side.
* Output G drives the Gm2 sinh core gates and CH (Gm1's Miller capacitor in both phases).
* Iu = 5 nA in mode 0 (x10 in mode 1); unit PMOS source w=1u l=4u on vbp, unit NMOS sink w=1u l=4u on vbias.
* Each load is a fixed part (5.25 unit fingers on vbias) and a part that CMFB_G moves (3x its diode, ~7 nA): only
* the moved part sets the CM loop's gain, so CMFB_G crosses over well below its vbn pole.
.subckt abbisa_gm1 vdd vss hp hn gp gn vbp vbias vbn pd
XM1 t vbp vdd vdd sg13_lv_pmos w=15u l=4u ng=3     ; tail 15 Iu = 75 nA: a full-scale step (net 80 nA into X) no longer drives X near a rail (60 nA did at ss); gm1 ~ 1.1 uS per side
XM2 gp hp t t sg13_lv_pmos w=3u l=2u ng=1          ; pair: W/L 1.5 keeps 30 nA deep in weak inversion; L >= 2u; bulk at source for headroom
XM3 gn hn t t sg13_lv_pmos w=3u l=2u ng=1          ; pair: matched to XM2 (separate instance, common-centroid when drawn)
XM4 gp vbias vss vss sg13_lv_nmos w=4u l=4u ng=4   ; fixed load, 4 unit fingers: ~25 nA at G = vref_g (more at low VDS than the 20 nA a unit ratio gives)
XM5 gn vbias vss vss sg13_lv_nmos w=4u l=4u ng=4   ; fixed load, matched to XM4
XM12 gp vbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1 ; fixed load trim, 1.25 units: centres CMFB_G's range (fixed ~31 nA at G = vref_g, tt)
XM13 gn vbias vss vss sg13_lv_nmos w=1.25u l=4u ng=1 ; fixed load trim, matched to XM12
XM6 gp vbn m1 vss sg13_lv_nmos w=0.75u l=4u ng=1  ; moved load, stack of 2 (0.75u/4u) against CMFB_G's diode stack of 4 (0.5u/4u): 3x, ~7 nA at balance
XM7 m1 vbn vss vss sg13_lv_nmos w=0.75u l=4u ng=1  ; moved load, lower device; the ratio of 3 keeps CMFB_G's crossover below its vbn pole
XM10 gn vbn m2 vss sg13_lv_nmos w=0.75u l=4u ng=1  ; moved load, other side, matched to XM6
XM11 m2 vbn vss vss sg13_lv_nmos w=0.75u l=4u ng=1 ; moved load, other side, matched to XM7
XM8 gp pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; pd clamp: G to vss so no Gm2 gate floats in power-down; minimum L leaks least here
XM9 gn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; pd clamp, other side
Cw1 t vss 2f                                       ; estimated wire load, tail node
Cw2 gp vss 1f                                      ; estimated wire load, G+
Cw3 gn vss 1f                                      ; estimated wire load, G-
.ends
