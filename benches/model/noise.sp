Abbisa model: noise of the sampling state at G, zero input
* The cell as in the stb bench, with both DM loops and both CM loops closed: clk held high through
* 10 kOhm, so the clock generator keeps phi1 and phi1e on. ngspice has no periodic noise analysis, so
* this .noise of the sampling state is the estimate of what S2 freezes onto G at the end of sampling.
* Record noise.dat: the spectrum of Vgp - Vgn in V/sqrt(Hz).
.param fs=20e3
* 1 TOhm from every node to ground, as in stb: without it the noise analysis found no operating
* point of its own at tt (gmin stepping had found one for the op before it)
.option rshunt=1e12
.param mode=0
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
Iinp 0 sp DC 0 AC 1
Iinn 0 sn 0
.control
set num_threads=1
op
let gdm_op_mv = (v(gp) - v(gn))*1e3
let xdm_op_mv = (v(xcore.xp) - v(xcore.xn))*1e3
echo "gdm_op_mv = $&gdm_op_mv"
echo "xdm_op_mv = $&xdm_op_mv"
let iref_pin_na = 1e9*v.xref.vpin#branch
echo "iref_pin_na = $&iref_pin_na"
noise v(gp,gn) Iinp dec 20 1 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
