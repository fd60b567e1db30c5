* Abbisa Gm2: class-AB sinh transconductor, non-inverting per side.
* Per side: I(X+) = I(gp) - I(gn) = 2*I0*sinh((Vgp-Vgn)/(2*n*UT)), I0 = 7.5 nA at G CM = vref_g (Iq = 2*I0 = 15 nA).
* The core quiescent current is fixed by the G common mode (CMFB_G), never by vbx (R3).
* vbx moves only the matched CM pair (XM9, XM10) against fixed unit sinks (XM11, XM12).
.subckt abbisa_gm2 vdd vss gp gn xp xn vbx vbias vs vbp vref_x mode pd
XM1 ap gp vs vss sg13_lv_nmos w=0.15u l=8u ng=1  ; core, gp -> mirrored into xp; W/L 1/53: G CM 0.08-0.27 V over corners; weak inversion to ~3x Iq (1/107 raised G at ff but cost 16 dB of THD at tt)
XM2 xp gn vs vss sg13_lv_nmos w=0.15u l=8u ng=1  ; core, gn sinks from xp; matched to XM1
XM3 an gn vs vss sg13_lv_nmos w=0.15u l=8u ng=1  ; core, gn -> mirrored into xn
XM4 xn gp vs vss sg13_lv_nmos w=0.15u l=8u ng=1  ; core, gp sinks from xn
XM13 vs y vss vss sg13_lv_nmos w=0.15u l=30u ng=1  ; vs shunt of the follower loop (mode 0): narrow and long, so that its gate y sits ~0.15 V above vs at the core's 38-90 nA and the follower stays saturated
XM18 vs mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; mode 1: vs to vss (G has room at 10x current, and ss 1.08 V has none to spare); ~10 mV at 0.9 uA
XM14 y vref_x vs vss sg13_lv_nmos w=0.15u l=60u ng=1 ; vs follower: vs = vref_x - VGS at 2.5 nA, ~0.15 V at ff 70 C and ~0.1 V at ss 0 C: NMOS VGS falls where G needs room
XM15 p1 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1   ; follower bias, upper unit of a half copy: Iu/2 = 2.5 nA
XM16 y vbp p1 vdd sg13_lv_pmos w=1u l=4u ng=1     ; follower bias, lower unit
XM17 y pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; pd clamp: the shunt's gate to vss in power-down; minimum L leaks least here
XM5 ap ap vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror diode; small gate keeps the mirror pole well above the loop's 0.5 MHz also at the low-current side (l=2u: 0.45 dB more HD3 at ss)
XM6 xp ap vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror output into xp, 1:1
XM7 an an vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror diode, other side
XM8 xn an vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1    ; mirror output into xn
XM9 xp vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1  ; CM pair source, ~3.3 nA at CMFB_X's balance: what X needs at tt (1u left X 25 mV high); moved by CMFB_X only
XM10 xn vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1 ; CM pair source, matched to XM9
XM11 xp vbias vss vss sg13_lv_nmos w=1u l=4u ng=1  ; fixed unit sink 5 nA: gives the CM pair a +-5 nA range at X
XM12 xn vbias vss vss sg13_lv_nmos w=1u l=4u ng=1  ; fixed unit sink, matched to XM11
.ends
