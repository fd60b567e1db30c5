* Abbisa Gm1: weak-inversion PMOS differential pair, inverting from each H to the G of that side.
* Output G drives the Gm2 sinh core gates and CH (Gm1's Miller capacitor in both phases).
* Iu = 5 nA in mode 0 (x10 in mode 1); unit PMOS source w=1u l=4u on vbp.
.subckt abbisa_gm1 vdd vss hp hn gp gn vbp vbn pd
XM1 t vbp vdd vdd sg13_lv_pmos w=12u l=4u ng=2     ; tail 12 Iu = 60 nA: gm1 = 30 nA/(n*UT) ~ 0.9 uS per side; L as the unit source
XM2 gp hp t t sg13_lv_pmos w=3u l=2u ng=1          ; pair: W/L 1.5 keeps 30 nA deep in weak inversion; L >= 2u; bulk at source for headroom
XM3 gn hn t t sg13_lv_pmos w=3u l=2u ng=1          ; pair: matched to XM2 (separate instance, common-centroid when drawn)
XM4 gp vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1   ; load 30 nA, 12x the CMFB_G diode stack (4 x 0.5u/4u); L 4u for gain at G
XM5 gn vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1   ; load, matched to XM4
XM6 gp pd vss vss sg13_lv_nmos w=0.15u l=1u ng=1   ; pd clamp: G to vss so no Gm2 gate floats in power-down; L 1u for low leakage
XM7 gn pd vss vss sg13_lv_nmos w=0.15u l=1u ng=1   ; pd clamp, other side
Cw1 t vss 2f                                       ; estimated wire load, tail node
Cw2 gp vss 1f                                      ; estimated wire load, G+
Cw3 gn vss 1f                                      ; estimated wire load, G-
.ends
