* Abbisa Gm2: class-AB sinh transconductor, non-inverting per side.
* Per side: I(X+) = I(gp) - I(gn) = 2*I0*sinh((Vgp-Vgn)/(2*n*UT)), I0 = 7.5 nA at G CM = vref_g (Iq = 2*I0 = 15 nA).
* The core quiescent current is fixed by the G common mode (CMFB_G), never by vbx (R3).
* vbx moves only the matched CM pair (XM9, XM10) against fixed unit sinks (XM11, XM12).
* In power-down the footer cuts the core from vss and the mirror gates are pulled to vdd, so the core draws
* nothing whatever G's level. The footer follows pd, not the bias block's pdi: the cell's operating point must
* not hang on the ready timer, and at the pd entry Gm2 is cut before G's park lifts G.
.subckt abbisa_gm2 vdd vss gp gn xp xn vbx vbias pd
XM1 ap gp cs vss sg13_lv_nmos w=0.15u l=8u ng=1 ; core, gp -> mirrored into xp; W/L 1/53: G CM 0.08-0.27 V over corners; weak inversion to ~3x Iq (1/107 raised G at ff but cost 16 dB of THD at tt)
XM2 xp gn cs vss sg13_lv_nmos w=0.15u l=8u ng=1 ; core, gn sinks from xp; matched to XM1
XM3 an gn cs vss sg13_lv_nmos w=0.15u l=8u ng=1 ; core, gn -> mirrored into xn
XM4 xn gp cs vss sg13_lv_nmos w=0.15u l=8u ng=1 ; core, gp sinks from xn
XM5 ap ap vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror diode; small gate keeps the mirror pole well above the loop's 0.5 MHz also at the low-current side (l=2u: 0.45 dB more HD3 at ss)
XM6 xp ap vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror output into xp, 1:1
XM7 an an vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror diode, other side
XM8 xn an vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror output into xn
XM9 xp vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1  ; CM pair source, ~3.3 nA at CMFB_X's balance: what X needs at tt (1u left X 25 mV high); moved by CMFB_X only
XM10 xn vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1 ; CM pair source, matched to XM9
XM11 xp vbias vss vss sg13_lv_nmos w=1u l=4u ng=1  ; fixed unit sink 5 nA: gives the CM pair a +-5 nA range at X
XM12 xn vbias vss vss sg13_lv_nmos w=1u l=4u ng=1  ; fixed unit sink, matched to XM11
XM13 cs pdib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; footer: cuts the core in power-down; 0.70 mV at 1 uA (mode 1 peak) at tt, 0.88 ss, 0.67 ff; off 0.5 nA at ff 70 C
XM14 ap pdib vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; mirror gate pull-up in power-down; long: 0.03 nA off at ff 70 C into the diode (0.2 nA at l=0.13u)
XM15 an pdib vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; mirror gate pull-up, other side
XM16 pdib pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; pd inverter, minimum NMOS: least off current
XM17 pdib pd vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; pd inverter, PMOS
.ends
