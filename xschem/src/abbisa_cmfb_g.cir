* Abbisa CMFB_G: CM of the Gm1 outputs (gp, gn) against vref_g, output vbn to Gm1's NMOS loads. Always on.
* If the G CM rises, the vref_g-side devices take more of their tails, vbn rises, the loads sink more: negative.
.subckt abbisa_cmfb_g vdd vss gp gn vref_g vbp vbn
XM1 ta vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1    ; tail Iu/2 = 2.5 nA by length from the 1u/4u unit (a 0.5u width gave 3.2 nA); total CMFB_G 5 nA, budget <= 6 nA
XM2 tb vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1    ; tail of the second pair
XM3 vss gp ta ta sg13_lv_pmos w=2u l=1u ng=1       ; senses G+; drain to vss. W/L 2, not 1/8: |VGS| ~85 mV lower, so the tail stays saturated with G at 0.46-0.53 V at ss 1.08 V
XM4 vbn vref_g ta ta sg13_lv_pmos w=2u l=1u ng=1   ; reference side into the vbn diode
XM5 vss gn tb tb sg13_lv_pmos w=2u l=1u ng=1       ; senses G-
XM6 vbn vref_g tb tb sg13_lv_pmos w=2u l=1u ng=1   ; reference side into the vbn diode
XM7 vbn vbn s1 vss sg13_lv_nmos w=1u l=4u ng=1   ; diode, top of a stack of four: the unit 1u/4u, as Gm1's moved load fingers, so the ratio holds over corners
XM8 s1 vbn s2 vss sg13_lv_nmos w=1u l=4u ng=1    ; diode stack, 2 of 4
XM9 s2 vbn s3 vss sg13_lv_nmos w=1u l=4u ng=1    ; diode stack, 3 of 4
XM10 s3 vbn vss vss sg13_lv_nmos w=1u l=4u ng=1  ; diode stack, 4 of 4: 2.5 nA here gives ~10 nA in Gm1's moved load (a stack of 2, two fingers)
.ends
