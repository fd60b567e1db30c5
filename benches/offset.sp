Abbisa offset: held differential output at zero input, 20 kS/s, 8 cycles
* Hand-written bench. The row draws 30 mismatch samples at typical; each run is one sample.
* (fs = 20 kHz: the windows are written in us.) ioff_na is the mean held Iod (last 20% of each hold phase) over the last four of the eight holds.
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
.endc
.end
