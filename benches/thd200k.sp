Abbisa thd200k: THD of the held samples at 200 kS/s (mode 1), 100 nA amplitude, coherent tone 5/64*fs = 15.625 kHz
* Hand-written bench. 10 clock periods to settle, then 64 held samples (settle counted in periods, F8).
* The tone starts at t = 0; the first sampling instant is the clock's first falling edge (tper/2).
* Record thd200k.dat: time, clock pin, differential output current, differential input current;
* measure.thd prints thd_dbc, gain (about -1: the held copy is inverted), n_samples. The deck
* prints G's least distance from each rail over the record (g_room_lo_mv, g_room_hi_mv).
.param fs=200e3 mode=1 amp=100n fin={5/64*fs}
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
.include spice/abbisa.spice
Xip vdd 0 inp inn outp outn clk iref modep pdp abbisa
Iinp 0 sp SIN(0 {amp} {fin})
Iinn 0 sn SIN(0 {-amp} {fin})
.save v(vdd) v(clk) v(inp) v(inn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.gp) v(xip.gn) v.xref.vpin#branch
+ vamp#branch vamn#branch vinp#branch vinn#branch
.tran 20n {74*tper}
.control
set num_threads=1
run
.include benches/guard.inc
.include benches/iref_pin.inc
* G's least distance above vss and below vdd over the record
let g_room_lo_mv = 1000*min(vecmin(v(xip.gp)), vecmin(v(xip.gn)))
let g_room_hi_mv = 1000*min(vecmin(v(vdd) - v(xip.gp)), vecmin(v(vdd) - v(xip.gn)))
echo "g_room_lo_mv = $&g_room_lo_mv"
echo "g_room_hi_mv = $&g_room_hi_mv"
let vclk = v(clk)
let iod = vamp#branch - vamn#branch
let iin = vinp#branch - vinn#branch
set wr_singlescale
set wr_vecnames
wrdata thd200k.dat vclk iod iin
.endc
.end
