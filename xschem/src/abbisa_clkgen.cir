* abbisa_clkgen: two-phase non-overlapping clock generator of the Abbisa cell.
* clk high = sampling. pd = 1 forces the sampling state (phi1 = phi1e = 1, phi2 = 0).
* s = clk OR pd, a = s AND NOT p2d, b = NOT s AND NOT p1d (p1d, p2d: phi1, phi2 delayed).
* phi1 = a OR ad, phi1e = a AND ad (ad = a delayed): phi1e rises after and falls before phi1.
* Non-overlap = eight delay stages + three gates (about 5 ns at tt), early = four stages (about 2 ns).
* Every NMOS is 0.15/0.13: in this kit a longer NMOS leaks more (off and through its gate).
* Delay and current limit come from long PMOS: each stage pulls up slowly and down fast,
* so a slow rising edge only meets a next stage whose weak PMOS bounds its through-current.
.subckt abbisa_clkgen vdd vss clk pd phi1 phi1e phi2
* input gate sb = NOR(clk, pd)
XM1 sb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; clk pull-down, minimum (least leakage)
XM2 sb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pd pull-down, minimum
XM3 n0 pd vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1  ; series pull-up: L 0.3 bounds the through-current on the 5 ns clk edge
XM4 sb clk n0 vdd sg13_lv_pmos w=0.15u l=0.3u ng=1  ; series pull-up (clk side), as XM3
Cw1 sb vss 2f  ; estimated wire load, sb fans out to two gates
* s = NOT sb
XM5 s sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; inverter pull-down, minimum
XM6 s sb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1  ; inverter pull-up, L 0.3 limits through-current
Cw2 s vss 1f  ; estimated wire load
* a = NOR(sb, p2d): sampling request once phi2 is seen low
XM7 a sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pull-down from sb, minimum
XM8 a p2d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pull-down from delayed phi2, minimum
XM9 n1 p2d vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1  ; series pull-up, part of the non-overlap delay
XM10 a sb n1 vdd sg13_lv_pmos w=0.15u l=0.3u ng=1  ; series pull-up, as XM9
Cw3 a vss 2f  ; estimated wire load, a fans out to the early chain and two gates
* b = NOR(s, p1d): hold request once phi1 is seen low
XM11 b s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pull-down from s, minimum
XM12 b p1d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pull-down from delayed phi1, minimum
XM13 n2 p1d vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1  ; series pull-up, part of the non-overlap delay
XM14 b s n2 vdd sg13_lv_pmos w=0.15u l=0.3u ng=1  ; series pull-up, as XM13
Cw4 b vss 1f  ; estimated wire load
* early chain: ad = a delayed by four delay stages
XM15 e1 a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage pull-down, minimum (fast fall)
XM16 e1 a vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage pull-up: L 1.5 gives ~1 ns a stage pair and a ~1.3 ns rise at tt
Cw5 e1 vss 1f  ; estimated wire load
XM17 e2 e1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM18 e2 e1 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw6 e2 vss 1f  ; estimated wire load
XM19 e3 e2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM20 e3 e2 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw7 e3 vss 1f  ; estimated wire load
XM21 ad e3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM22 ad e3 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw8 ad vss 1f  ; estimated wire load
* phi1 = NOT NOR(a, ad)
XM23 x1 a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pull-down from a, minimum
XM24 x1 ad vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; pull-down from ad, minimum
XM25 n3 a vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; series pull-up, minimum: a fast x1 rise keeps the phi1 fall sharp
XM26 x1 ad n3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; series pull-up, as XM25
Cw9 x1 vss 1f  ; estimated wire load
XM27 phi1 x1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; output driver, minimum: 2 switch gates + wire
XM28 phi1 x1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; output driver pull-up, minimum
* phi1e = NOT NAND(a, ad)
XM29 n4 a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; series pull-down, minimum
XM30 x1e ad n4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; series pull-down, minimum
XM31 x1e a vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; pull-up from a, minimum: x1e rise starts phi1e fall
XM32 x1e ad vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; pull-up from ad, minimum
Cw10 x1e vss 1f  ; estimated wire load
XM33 phi1e x1e vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; output driver, minimum: 4 switch gates + wire
XM34 phi1e x1e vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; output driver pull-up, minimum
* phi2 = NOT NOT b
XM35 bn b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; buffer stage pull-down, minimum
XM36 bn b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; buffer stage pull-up, minimum
Cw11 bn vss 1f  ; estimated wire load
XM37 phi2 bn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; output driver, minimum: 6 switch gates + wire
XM38 phi2 bn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; output driver pull-up, minimum
* feedback chain p1d = phi1 delayed by eight delay stages
XM39 f1 phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM40 f1 phi1 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw12 f1 vss 1f  ; estimated wire load
XM41 f2 f1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM42 f2 f1 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw13 f2 vss 1f  ; estimated wire load
XM43 f3 f2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM44 f3 f2 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw14 f3 vss 1f  ; estimated wire load
XM45 f4 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM46 f4 f3 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw15 f4 vss 1f  ; estimated wire load
XM47 f5 f4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM48 f5 f4 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw16 f5 vss 1f  ; estimated wire load
XM49 f6 f5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM50 f6 f5 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw17 f6 vss 1f  ; estimated wire load
XM51 f7 f6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM52 f7 f6 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw18 f7 vss 1f  ; estimated wire load
XM53 p1d f7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM54 p1d f7 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw19 p1d vss 1f  ; estimated wire load
* feedback chain p2d = phi2 delayed by eight delay stages
XM55 g1 phi2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM56 g1 phi2 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw20 g1 vss 1f  ; estimated wire load
XM57 g2 g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM58 g2 g1 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw21 g2 vss 1f  ; estimated wire load
XM59 g3 g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM60 g3 g2 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw22 g3 vss 1f  ; estimated wire load
XM61 g4 g3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM62 g4 g3 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw23 g4 vss 1f  ; estimated wire load
XM63 g5 g4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM64 g5 g4 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw24 g5 vss 1f  ; estimated wire load
XM65 g6 g5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM66 g6 g5 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw25 g6 vss 1f  ; estimated wire load
XM67 g7 g6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM68 g7 g6 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw26 g7 vss 1f  ; estimated wire load
XM69 p2d g7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; delay stage, as XM15
XM70 p2d g7 vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1  ; delay stage, as XM16
Cw27 p2d vss 1f  ; estimated wire load
.ends
