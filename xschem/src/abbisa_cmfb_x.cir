* Abbisa CMFB_X: CM of the summing nodes (xp, xn) against vref_x, output vbx to Gm2's CM pair.
* It drives vbx only while phi2 is low (sampling and the non-overlap gaps); in hold (phi2 high)
* vbx is held on XC1, so the cell and its load never fight over a shared X (F4).
* A PMOS switch is used because vbx sits about |Vgs,p| below vdd, where an NMOS switch is off.
* If the X CM rises, the X-side devices take less of their tails, the NMOS diode and its mirror draw less
* from the PMOS diode, vbx rises, the CM pair sources less: negative. (The X-side drains go to an NMOS diode:
* a PMOS diode sits above the pair's tail node and would turn the X-side devices round.)
.subckt abbisa_cmfb_x vdd vss xp xn vref_x vbp vbx phi2
XM1 ta vbp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1    ; tail Iu/2 = 2.5 nA
XM2 tb vbp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1    ; tail of the second pair
XM3 nd xp ta ta sg13_lv_pmos w=0.5u l=4u ng=1       ; senses X+ into the NMOS diode
XM4 vss vref_x ta ta sg13_lv_pmos w=0.5u l=4u ng=1  ; reference side to vss
XM5 nd xn tb tb sg13_lv_pmos w=0.5u l=4u ng=1       ; senses X- into the NMOS diode
XM6 vss vref_x tb tb sg13_lv_pmos w=0.5u l=4u ng=1  ; reference side to vss
XN1 nd nd vss vss sg13_lv_nmos w=0.5u l=4u ng=1      ; NMOS diode, 2.5 nA at balance (both X-side halves)
XN2 d nd vss vss sg13_lv_nmos w=0.5u l=4u ng=1       ; mirror 1:1 into the PMOS diode
XM7 d d vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1       ; PMOS diode 2.5 nA; half the CM pair device (1u/4u) -> 5 nA per side at balance
XM8 vbx phi2 d vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; hold switch, minimum size for least charge on XC1
XC1 vbx vdd cap_cmim w=10u l=10u                    ; hold capacitor ~150 fF to vdd (vbx is a PMOS gate: held VSG): the hold switch's charge moved 25 fF by 3.1 mV, this by ~0.5 mV
.ends
