Abbisa offset: held differential output at zero input, 20 kS/s, 8 cycles
* Hand-written bench. The row draws 30 mismatch samples at typical; each run is one sample.
* (fs = 20 kHz: the windows are written in us.) ioff_na is the mean held Iod (last 20% of each hold phase) over the last four of the eight holds.
* gcm_err0_mv and xcm_err0_mv are the CM errors of G and X over the last 20% of the last four sampling phases.
.param fs=20e3 mode=0
* 1 TOhm from every node to ground (at most 1.3 pA): one mismatch sample (seed 15) found no
* operating point without it, and gave 0.074 nA with it (offset, scratch).
.option rshunt=1e12
.include benches/fixture.inc
* The IP's supply feeds the IP and iref only; mode and pd on sources of their own.
Vdd vdd 0 {vdd}
Vmode modep 0 {mode*vdd}
Vpd pdp 0 0
* Clock on its own source: 0-vdd, 5 ns edges, through 10 kOhm; high = sampling. It starts high
* (sampling) so that the operating point has no floating H; the first hold begins at tper/2.
Vclks clks 0 PULSE({vdd} 0 {tper/2} 5n 5n {tper/2-10n} {tper})
Rclk clks clk 10k
.nodeset v(xip.phi1)={vdd} v(xip.phi1e)={vdd} v(xip.phi2)=0
* Both ready timers start near vdd, where they rest: from 0 the solver had to flip the bias
* blocks' ready logic, and two samples (seeds 15 and 28) found no operating point.
.nodeset v(xip.xbias.tm)={vdd} v(xbiasl.tm)={vdd}
.include spice/abbisa.spice
Xip vdd 0 inp inn outp outn clk iref modep pdp abbisa
Iinp 0 sp 0
Iinn 0 sn 0
.save v(vdd) v(clk) v(inp) v(inn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.gp) v(xip.gn) vamp#branch vamn#branch v.xref.vpin#branch
+ v(xip.vref_g) v(xip.vref_x)
* Step capped at 200 ns: at tt (two seeds) ioff_na matched the 20 ns run within 6e-5 nA, in 52 s
* instead of 130 s.
.tran 20n {8*tper+1u} 0 200n
.control
set num_threads=1
run
.include benches/guard.inc
.include benches/iref_pin.inc
let iod = vamp#branch - vamn#branch
meas tran o_h5 avg iod from=245u to=250u
meas tran o_h6 avg iod from=295u to=300u
meas tran o_h7 avg iod from=345u to=350u
meas tran o_h8 avg iod from=395u to=400u
let ioff_na = 1e9*(o_h5 + o_h6 + o_h7 + o_h8)/4
echo "ioff_na = $&ioff_na"

* CM errors of G and X against vref_g and vref_x, mean over the last 20% of the last four sampling phases
let gcm = 1000*((v(xip.gp) + v(xip.gn))/2 - v(xip.vref_g))
let xcm = 1000*((v(xip.xcore.xp) + v(xip.xcore.xn))/2 - v(xip.vref_x))
meas tran g_s5 avg gcm from=220u to=225u
meas tran g_s6 avg gcm from=270u to=275u
meas tran g_s7 avg gcm from=320u to=325u
meas tran g_s8 avg gcm from=370u to=375u
meas tran x_s5 avg xcm from=220u to=225u
meas tran x_s6 avg xcm from=270u to=275u
meas tran x_s7 avg xcm from=320u to=325u
meas tran x_s8 avg xcm from=370u to=375u
let gcm_err0_mv = (g_s5 + g_s6 + g_s7 + g_s8)/4
let xcm_err0_mv = (x_s5 + x_s6 + x_s7 + x_s8)/4
echo "gcm_err0_mv = $&gcm_err0_mv"
echo "xcm_err0_mv = $&xcm_err0_mv"
.endc
.end
