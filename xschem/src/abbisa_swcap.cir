* Abbisa switches and hold capacitors. Clock high: phi1 (S1), phi1e (S2, opens first), phi2 (S3, S4, dummies).
* S1 input to X; S2 X to H; S3 X to output; S4 joins inp to inn in hold (F1), and in power-down (pd).
* Per side H -> Rz -> CH -> G: CH is Gm1's Miller capacitor; Rz (triode NMOS on vbr, tracking 1/gm1) moves the RHP zero
* gm1/CH out (F3); it is kept near 1/gm1, not the 1.5/gm1 that would also cancel p2, because above the
* Rz-CH zero the loop gain flattens at about gm2*Rz, which must stay under 1 at full scale (stb).
.subckt abbisa_swcap vss inp inn xp xn hp hn gp gn outp outn phi1 phi1e phi2 vbr pd
XM1 inp phi1 xp vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; S1+, minimum: least charge and leakage
XM2 inn phi1 xn vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; S1-
XM3 xp phi1e hp vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; S2+, twice minimum so that the dummy can be half of it
XM4 xn phi1e hn vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; S2-, matched to XM3
XM5 hp phi2 hp vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; S2+ dummy, half size, shorted, turns on in hold and takes back S2's charge at H
XM6 hn phi2 hn vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; S2- dummy
XM7 xp phi2 outp vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; S3+, minimum
XM8 xn phi2 outn vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; S3-
XM9 inp phi2 inn vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; S4: the balanced input circulates in hold
XM12 inp pd inn vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; S4 in power-down: the input still circulates while the cell rests in its sampling state
XM13 gp pd gn vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; G join in power-down: holds G's DM at zero while the bias returns, so Gm1 cannot run one G to a rail
XM10 hp vbr cp vss sg13_lv_nmos w=2u l=4u ng=1        ; Rz+, triode, ~1.7 MOhm in mode 0 (the 2u vbr stack's own width): 2.5u left 43.3 deg at ss mode 0 once the power-down devices were drawn; 5u (0.7 MOhm) left 41 deg at ss
XM11 hn vbr cn vss sg13_lv_nmos w=2u l=4u ng=1        ; Rz-, matched to XM10
XC1 cp gp cap_cmim w=10u l=10u                          ; CH+ ~150 fF: tracking error -67 dBc at x = 2 (F5); kT/C
XC2 cn gn cap_cmim w=10u l=10u                          ; CH-, matched to XC1
.ends
