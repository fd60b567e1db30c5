* Abbisa Gm1: weak-inversion PMOS differential pair, inverting from each H to the G of that side.
* Output G drives the Gm2 sinh core gates and CH (Gm1's Miller capacitor in both phases).
* Iu = 5 nA in mode 0 (x10 in mode 1); unit PMOS source w=1u l=4u on vbp, unit NMOS sink w=1u l=4u on vbias.
* Each load is a fixed part (4.75 unit fingers on vbias) and a part that CMFB_G moves (3x its diode, ~7 nA): only
* the moved part sets the CM loop's gain, so CMFB_G crosses over well below its vbn pole.
.subckt abbisa_gm1 vdd vss hp hn gp gn vbp vbias vbn pd
XM1 t vbp vdd vdd sg13_lv_pmos w=15u l=4u ng=15    ; tail 15 Iu = 75 nA in fingers of the vbp unit's own 1u width (5u fingers gave 11.2-13.4 Iu over corners, which set CMFB_G's static error); 13 Iu let the full-scale step of func take inn above vdd at ss
XM2 gp hp t t sg13_lv_pmos w=6u l=2u ng=1          ; pair: W/L 3 keeps 37 nA deep in weak inversion, so gm1 holds 0.8 uS at ff 70 C (W/L 1.5: 0.79); L >= 2u; bulk at source for headroom
XM3 gn hn t t sg13_lv_pmos w=6u l=2u ng=1          ; pair: matched to XM2 (separate instance, common-centroid when drawn)
XM4 gp vbias vss vss sg13_lv_nmos w=4u l=4u ng=4   ; fixed load, 4 unit fingers (1u/4u, the vbias reference's own width: 0.75u fingers missed by 17% across corners)
XM5 gn vbias vss vss sg13_lv_nmos w=4u l=4u ng=4   ; fixed load, matched to XM4
XM12 gp vbias vss vss sg13_lv_nmos w=1u l=5u ng=1 ; fixed load, a shorter fifth unit: ~4.75 units in all centre CMFB_G's error between ff and ss
XM13 gn vbias vss vss sg13_lv_nmos w=1u l=5u ng=1 ; fixed load, matched to XM12
XM6 gp vbn m1 vss sg13_lv_nmos w=2u l=4u ng=2   ; moved load, stack of 2 (two 1u fingers) against CMFB_G's diode stack of 4 (1u/4u): 4x, ~10 nA at balance
XM7 m1 vbn vss vss sg13_lv_nmos w=2u l=4u ng=2   ; moved load, lower device
XM10 gn vbn m2 vss sg13_lv_nmos w=2u l=4u ng=2  ; moved load, other side, matched to XM6
XM11 m2 vbn vss vss sg13_lv_nmos w=2u l=4u ng=2 ; moved load, other side, matched to XM7
XM8 vdd pd gp vss sg13_lv_nmos w=0.15u l=10u ng=1 ; G park: G rests 0.22-0.27 V below vdd on the loads' leakage in power-down; L 10u (~1 uA at G = 0.3 V) lets G rise only after Gm2's footer has cut the core
XM9 vdd pd gn vss sg13_lv_nmos w=0.15u l=10u ng=1 ; G park, other side
.ends
