* Abbisa Gm2: class-AB sinh transconductor, non-inverting per side.
* Per side: I(X+) = I(gp) - I(gn) = 2*I0*sinh((Vgp-Vgn)/(2*n*UT)), I0 set by the G common mode (vref_g, CMFB_G).
* Each core device is a series stack of eight short lv NMOS with tied gates: the halo's higher threshold
* lifts G about 0.15 V over the long single device, and the stack stays in weak inversion to the peaks.
* vbx moves only the matched CM pair (XM9, XM10) against fixed unit sinks (XM11, XM12).
* In power-down (pdi high) the footer cuts the core and the mirror gates are pulled to vdd.
.subckt abbisa_gm2 vdd vss gp gn xp xn vbx vbias pdi
XM1a ap gp xm1_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; core, gp -> mirrored into xp; eight 1.2u/0.13u in series: G 198 mV at 4.4 nA, ff 70 C, 481 mV at 44 nA, ss 0 C
XM1b xm1_1 gp xm1_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 2 of 8
XM1c xm1_2 gp xm1_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 3 of 8
XM1d xm1_3 gp xm1_4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 4 of 8
XM1e xm1_4 gp xm1_5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 5 of 8
XM1f xm1_5 gp xm1_6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 6 of 8
XM1g xm1_6 gp xm1_7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 7 of 8
XM1h xm1_7 gp cs vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 8 of 8
XM2a xp gn xm2_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; core, gn sinks from xp; matched to XM1
XM2b xm2_1 gn xm2_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 2 of 8
XM2c xm2_2 gn xm2_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 3 of 8
XM2d xm2_3 gn xm2_4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 4 of 8
XM2e xm2_4 gn xm2_5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 5 of 8
XM2f xm2_5 gn xm2_6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 6 of 8
XM2g xm2_6 gn xm2_7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 7 of 8
XM2h xm2_7 gn cs vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 8 of 8
XM3a an gn xm3_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; core, gn -> mirrored into xn
XM3b xm3_1 gn xm3_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 2 of 8
XM3c xm3_2 gn xm3_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 3 of 8
XM3d xm3_3 gn xm3_4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 4 of 8
XM3e xm3_4 gn xm3_5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 5 of 8
XM3f xm3_5 gn xm3_6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 6 of 8
XM3g xm3_6 gn xm3_7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 7 of 8
XM3h xm3_7 gn cs vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 8 of 8
XM4a xn gp xm4_1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; core, gp sinks from xn
XM4b xm4_1 gp xm4_2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 2 of 8
XM4c xm4_2 gp xm4_3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 3 of 8
XM4d xm4_3 gp xm4_4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 4 of 8
XM4e xm4_4 gp xm4_5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 5 of 8
XM4f xm4_5 gp xm4_6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 6 of 8
XM4g xm4_6 gp xm4_7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 7 of 8
XM4h xm4_7 gp cs vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack 8 of 8
XM5 ap ap vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror diode; small gate keeps the mirror pole well above the loop's 0.5 MHz also at the low-current side (l=2u: 0.45 dB more HD3 at ss)
XM6 xp ap vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror output into xp, 1:1
XM7 an an vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror diode, other side
XM8 xn an vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror output into xn
XM9 xp vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1  ; CM pair source, ~3.3 nA at CMFB_X's balance: what X needs at tt (1u left X 25 mV high); moved by CMFB_X only
XM10 xn vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1 ; CM pair source, matched to XM9
XM11 xp vbias vss vss sg13_lv_nmos w=1u l=4u ng=1  ; fixed unit sink 5 nA: gives the CM pair a +-5 nA range at X
XM12 xn vbias vss vss sg13_lv_nmos w=1u l=4u ng=1  ; fixed unit sink, matched to XM11
XM13 cs pdib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; footer: cuts the core in power-down
XM14 ap pdib vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; mirror gate pull-up in power-down
XM15 an pdib vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; mirror gate pull-up, other side
XM16 pdib pdi vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; pdi inverter, minimum NMOS: least off current
XM17 pdib pdi vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; pdi inverter, PMOS
.ends
