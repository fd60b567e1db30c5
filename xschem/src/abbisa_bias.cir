* Abbisa bias: a mirror of iref (5 nA into an NMOS diode), x1 or x10 from mode, off and clamped in pd.
* Units: NMOS and PMOS w=1u l=4u. Iu = 5 nA (mode 0) or 50 nA (mode 1) flows in the vbp diode.
* A weak-inversion NMOS here copies well only to an identical device at the same VDS: its current rises
* ~20% from VDS = VGS to the X level (~50% at ff 70 C, where VGS ~ 0.05 V); W ratios miss by up to 30%,
* L ratios by several times. So two cascodes hold the root's units at one VDS, the vbias reference is
* one unit with its drain at the X level, and ratios are series stacks or PMOS (L-scaled within 4%).
* vref_g: 6 Gm2 core devices (w=0.15u l=8u) in series at ~Iu/3: the core, drain at X, takes ~12 nA at tt.
* vbr: 6 Rz devices (w=2u l=4u) in series at Ir = Iu/2 from vref_x: Rz = UT/(6*Ir) in weak inversion.
* vref_x: PMOS diodes to vss at Ir, 1 leg in mode 0, 10 in mode 1: the same density in both modes.
* Logic: own inverters. Off NMOS switches are minimum size (least off current here), PMOS switches long.
* Current from vdd besides iref, by design: Iu + 1.31 Iu + Iu/3 + Iu/2 = 3.1 Iu (16 nA in mode 0).
* The pin sits at two NMOS VGS (0.08-0.38 V): a reference source of 1 GOhm would lose 2-8% of iref there.
* pdi, the core's power-down, stays high after pd falls until the bias is back: a PMOS unit on vbp at
* ~Iu/8 charges a cap_cmim (~0.3 pF) from 0, an inverter with a long PMOS detects it, pdi = pd OR NOT ready.
* A Schmitt trigger was not kept: its bistable range stops ngspice's operating point in every bench.
* The delay follows Iu (about 0.4 ms in mode 0, 40 us in mode 1), where vref_x needs about 0.2 ms.
.subckt abbisa_bias vdd vss iref mode pd vbp vbias vbr vref_g vref_x pdi
XM1 a a vss vss sg13_lv_nmos w=1u l=4u ng=1               ; iref diode, one unit: 5 nA at unit density
XM2 iref iref a vss sg13_lv_nmos w=1u l=4u ng=1           ; input cascode diode, 1 of 2 in parallel: at half the output cascodes' density its VGS is
XM3 iref iref a vss sg13_lv_nmos w=1u l=4u ng=1           ; input cascode diode, 2 of 2: ~n*UT*ln2 lower, which offsets their drain-induced VGS drop, so b ~ a
XM4 b a vss vss sg13_lv_nmos w=1u l=4u ng=1               ; root output, unit 1 of 10: Iu = 5 nA in both modes
XM5 r iref b vss sg13_lv_nmos w=1u l=4u ng=1              ; output cascode: holds b at a (an NMOS unit's current rises ~50% from VDS 0.1 V to 0.9 V)
XM6 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1              ; root output, unit 2 of 10, on in mode 1 only
XM7 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1              ; root output, unit 3 of 10, on in mode 1 only
XM8 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1              ; root output, unit 4 of 10, on in mode 1 only
XM9 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1              ; root output, unit 5 of 10, on in mode 1 only
XM10 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1             ; root output, unit 6 of 10, on in mode 1 only
XM11 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1             ; root output, unit 7 of 10, on in mode 1 only
XM12 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1             ; root output, unit 8 of 10, on in mode 1 only
XM13 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1             ; root output, unit 9 of 10, on in mode 1 only
XM14 n9 a vss vss sg13_lv_nmos w=1u l=4u ng=1             ; root output, unit 10 of 10, on in mode 1 only
XM15 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 1 of 9: units as XM5 (NMOS W ratios miss here)
XM16 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 2 of 9: units as XM5 (NMOS W ratios miss here)
XM17 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 3 of 9: units as XM5 (NMOS W ratios miss here)
XM18 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 4 of 9: units as XM5 (NMOS W ratios miss here)
XM19 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 5 of 9: units as XM5 (NMOS W ratios miss here)
XM20 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 6 of 9: units as XM5 (NMOS W ratios miss here)
XM21 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 7 of 9: units as XM5 (NMOS W ratios miss here)
XM22 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 8 of 9: units as XM5 (NMOS W ratios miss here)
XM23 c9 iref n9 vss sg13_lv_nmos w=1u l=4u ng=1           ; cascode of the mode-1 units, 9 of 9: units as XM5 (NMOS W ratios miss here)
XM24 r modeb c9 vdd sg13_lv_pmos w=0.5u l=1u ng=1         ; mode switch: PMOS, ~pA off where a minimum NMOS leaks ~0.3 nA at ff 70 C
XM25 vbp pd r vdd sg13_lv_pmos w=0.5u l=1u ng=1           ; pd cut of the root: keeps the units' zero-gate leakage (~2.5 nA each at ff 70 C) out of vdd
XM26 vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1          ; vbp diode, one PMOS unit at Iu
XM27 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1        ; pd: pulls vbp to vdd, every PMOS source off
XM28 d vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1            ; vbias feed, one PMOS unit: Iu into the reference
XM29 d vbp vdd vdd sg13_lv_pmos w=1u l=13u ng=1           ; vbias feed, ~Iu/3.2: sets CMFB_G's static error (+3.5 mV tt, +1.6 mV ss with Gm1's tail in unit fingers, design note 81), and G's CM rise at full scale grows with it (design note 54)
XM30 d vbias vss vss sg13_lv_nmos w=1u l=4u ng=1          ; vbias reference: one unit, the sinks' own geometry, drain d near the X level like theirs
XM31 vbias vbias d d sg13_lv_pmos w=1u l=16u ng=1         ; level shift d -> vbias, ~0.25 V at ~Iu/8 (bulk d: no body effect); vref_x - vbias is ~0.24 V at all corners
XM32 vbias vbias nd1 vss sg13_lv_nmos w=1u l=4u ng=1      ; level shifter's sink, unit 1 of 8 in series (~Iu/8); a weak loop (gain ~2), no capacitor needed
XM33 nd1 vbias nd2 vss sg13_lv_nmos w=1u l=4u ng=1        ; level shifter's sink, unit 2 of 8
XM34 nd2 vbias nd3 vss sg13_lv_nmos w=1u l=4u ng=1        ; level shifter's sink, unit 3 of 8
XM35 nd3 vbias nd4 vss sg13_lv_nmos w=1u l=4u ng=1        ; level shifter's sink, unit 4 of 8
XM36 nd4 vbias nd5 vss sg13_lv_nmos w=1u l=4u ng=1        ; level shifter's sink, unit 5 of 8
XM37 nd5 vbias nd6 vss sg13_lv_nmos w=1u l=4u ng=1        ; level shifter's sink, unit 6 of 8
XM38 nd6 vbias nd7 vss sg13_lv_nmos w=1u l=4u ng=1        ; level shifter's sink, unit 7 of 8
XM39 nd7 vbias vss vss sg13_lv_nmos w=1u l=4u ng=1        ; level shifter's sink, unit 8 of 8
XM40 vref_g vbp vdd vdd sg13_lv_pmos w=1u l=12u ng=1      ; vref_g feed, ~Iu/3: with Gm1's tail in unit fingers G's CM at ff rose 17 mV and Iq with it, and 1u/10u left pm_loop 40.5 deg at ff mode 0 (design note 81); a smaller G DM at full scale compresses CMFB_G's sense pairs less (ss THD, note 54)
XM41 vref_g vref_g ng1 vss sg13_lv_nmos w=0.15u l=8u ng=1 ; vref_g diode, Gm2 core device 1 of 6 in series: the core's W and L, stacked: the core at 7.5 nA
XM42 ng1 vref_g ng2 vss sg13_lv_nmos w=0.15u l=8u ng=1       ; vref_g diode, core device 2 of 6 (the core's W and L: NMOS W or L ratios miss here)
XM43 ng2 vref_g ng3 vss sg13_lv_nmos w=0.15u l=8u ng=1       ; vref_g diode, core device 3 of 6
XM44 ng3 vref_g ng4 vss sg13_lv_nmos w=0.15u l=8u ng=1       ; vref_g diode, core device 4 of 6
XM45 ng4 vref_g ng5 vss sg13_lv_nmos w=0.15u l=8u ng=1       ; vref_g diode, core device 5 of 6
XM46 ng5 vref_g vss vss sg13_lv_nmos w=0.15u l=8u ng=1       ; vref_g diode, core device 6 of 6
XM47 ph3 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1          ; vbr feed, upper unit of a half copy: Ir = Iu/2
XM48 vbr vbp ph3 vdd sg13_lv_pmos w=1u l=4u ng=1          ; vbr feed, lower unit of the half copy
XM49 vbr vbr nr1 vss sg13_lv_nmos w=2u l=4u ng=1          ; vbr replica, Rz device 1 of 6 in series: 6 x Ir = 15 nA gives Rz = UT/15 nA ~ 1.7 MOhm
XM50 nr1 vbr nr2 vss sg13_lv_nmos w=2u l=4u ng=1          ; vbr replica, Rz device 2 of 6
XM51 nr2 vbr nr3 vss sg13_lv_nmos w=2u l=4u ng=1          ; vbr replica, Rz device 3 of 6
XM52 nr3 vbr nr4 vss sg13_lv_nmos w=2u l=4u ng=1          ; vbr replica, Rz device 4 of 6
XM53 nr4 vbr nr5 vss sg13_lv_nmos w=2u l=4u ng=1          ; vbr replica, Rz device 5 of 6
XM54 nr5 vbr vref_x vss sg13_lv_nmos w=2u l=4u ng=1       ; vbr replica, Rz device 6 of 6: source on vref_x and bulk vss, as Rz
XM55 vss vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1 ; vref_x leg 1 of 10 (always): PMOS diode to vss at Ir: ~0.37 V tt, ~0.43 V ss 0 C, ~0.28 V ff 70 C
XM56 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 2 of 10, mode 1 only: ten legs keep the density at 10 Ir
XM57 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 3 of 10
XM58 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 4 of 10
XM59 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 5 of 10
XM60 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 6 of 10
XM61 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 7 of 10
XM62 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 8 of 10
XM63 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 9 of 10
XM64 nx vss vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1  ; vref_x leg 10 of 10
XM65 nx mode nx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; vref_x legs' mode switch, two minimum NMOS in series: least off current; < 1 mV at 22.5 nA
XM66 nx2 mode vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; vref_x legs' mode switch, lower device
XM67 iref pd np1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; pd: takes iref to vss, root off; two minimum in series: ~0.07 nA off at ff 70 C
XM68 np1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; pd clamp of iref, lower device
XM69 vbias pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; pd: vbias to vss; minimum, least off current
XM70 vref_g pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pd: vref_g to vss (VDS ~0.1 V: small off current)
XM71 vbr pd np2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; pd: vbr to vss, Rz off; two in series against off current
XM72 np2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; pd clamp of vbr, lower device
XM73 vref_x pd np3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pd: vref_x to vss; two in series against off current
XM74 np3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; pd clamp of vref_x, lower device
XM75 pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; pd inverter, NMOS minimum: least off current
XM76 pdb pd vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1        ; pd inverter, PMOS long: least off current; drives one gate
XM77 modeb mode vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; mode inverter, NMOS minimum
XM78 modeb mode vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1    ; mode inverter, PMOS long
XM79 tm vbp vdd vdd sg13_lv_pmos w=1u l=32u ng=1         ; ready timer source, ~Iu/8 by length from the unit: 0.6 nA (mode 0)
XC1 tm vss cap_cmim w=14u l=14u                           ; ready timer capacitor ~0.3 pF: ~0.4 ms to the inverter's threshold in mode 0
XM80 tm pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; timer reset on pd, one minimum NMOS: ~0.17 nA off at ff 70 C stretches the delay there by ~40 %; a series pair left a floating node that stopped the operating point
XM82 tmb tm vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1        ; timer inverter pull-up: one long PMOS bounds the through-current of the slow ramp (no floating stack node)
XM84 tmb tm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; timer inverter pull-down, minimum
XM88 rdy pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; ready = NOR(pd, tmb): pd forces the core down without the bias
XM89 rdy tmb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; NOR pull-down from the timer
XM90 nq1 pd vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1        ; NOR series pull-up
XM91 rdy tmb nq1 vdd sg13_lv_pmos w=0.15u l=2u ng=1       ; NOR series pull-up
XM92 pdi rdy vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; pdi inverter, NMOS minimum
XM93 pdi rdy vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1       ; pdi inverter, PMOS; drives the clock generator's pd and the S4 twin
Cw1 iref vss 2f                                           ; estimated wire load, iref pin, cascode gates
Cw2 a vss 2f                                              ; estimated wire load, root units' gates
Cw3 b vss 1f                                              ; estimated wire load, root output unit drain
Cw4 n9 vss 1f                                             ; estimated wire load, mode-1 units' drains
Cw5 r vss 1f                                              ; estimated wire load, root output
Cw6 vbp vss 2f                                            ; estimated wire load, vbp output
Cw7 d vss 1f                                              ; estimated wire load, vbias reference drain
Cw8 vbias vss 2f                                          ; estimated wire load, vbias output
Cw9 vref_g vss 2f                                        ; estimated wire load, vref_g output
Cw10 vbr vss 2f                                           ; estimated wire load, vbr output
Cw11 vref_x vss 2f                                        ; estimated wire load, vref_x output
Cw12 nx vss 1f                                            ; estimated wire load, vref_x legs' switch node
Cw13 pdb vss 1f                                           ; estimated wire load, pdb
Cw14 modeb vss 1f                                         ; estimated wire load, modeb
Cw15 pdi vss 3f                                           ; estimated wire load, pdi to the clock generator and the core
.ends
