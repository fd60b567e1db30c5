Abbisa model: common mode of G after a step of the input, sampling state
* The cell as in the noise deck (clk held high, every loop closed). The input steps from +36 to
* +44 nA per side (in+ = -in-) at 2 us, a small step about full scale: G's common mode, which rises
* with the square of the signal, moves to its new level at the pace of CMFB_G's loop.
* Record cm_step.dat: gcm = (Vgp + Vgn)/2 and gdm = Vgp - Vgn.
.param fs=20e3
.param mode=0
.option rshunt=1e12
.include benches/fixture.inc
* The IP's supply feeds the IP and iref only; mode and pd on sources of their own.
Vdd vdd 0 {vdd}
Vmode modep 0 {mode*vdd}
Vpd pdp 0 0
* Clock held high (sampling state) on its own source, through 10 kOhm
Vclks clks 0 {vdd}
Rclk clks clk 10k
* pdi from the pd source, as in stb: the operating point does not hang on the timer's nA node
Xbias vdd 0 iref modep pdp vbp vbias vbr vref_g vref_x pdib abbisa_bias
Cpdib pdib 0 5f
Xclk vdd 0 clk pdp phi1 phi1e phi2 abbisa_clkgen
.nodeset v(phi1)={vdd} v(phi1e)={vdd} v(phi2)=0
Xcore vdd 0 inp inn outp outn phi1 phi1e phi2 vbp vbias vbr vref_g vref_x
+ gp gn gp gn vbn vbn vbx vbx pdp pdp abbisa_core
Iinp 0 sp PWL(0 36n 2u 36n 2.1u 44n)
Iinn 0 sn PWL(0 -36n 2u -36n 2.1u -44n)
.save v(gp) v(gn) v.xref.vpin#branch
.control
set num_threads=1
tran 10n 40u
.include benches/iref_pin.inc
let gcm = (v(gp) + v(gn))/2
let gdm = v(gp) - v(gn)
set wr_singlescale
set wr_vecnames
wrdata cm_step.dat gcm gdm
.endc
.end
