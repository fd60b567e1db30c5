Abbisa droop: held-current droop over 25 us after a full-scale sample, clock held low 50 us
* Hand-written bench; droop_na is judged at ff (1.32 V, 70 C), settle_us at every corner. +40 nA / -40 nA
* per side is sampled for four periods; the fifth sampling phase ends at t_h = 4.5*tper and the clock
* then stays low for 50 us. Record droop.dat (with G+ and G-); measure.droop fits a line to Iod over the
* last 20 us, finds t_s, after which Iod stays within 0.04 nA of that line, and prints
* droop_na = abs(Iod(t_s + 25 us) - Iod(t_s)) and settle_us = t_s - t_h. The load (a second cell taking
* the full-scale step) settles in the first microseconds, so 50 us leaves 25 us for the reading and
* 20 us for the fit with t_s up to 5 us.
.param fs=20e3 mode=0
.include benches/fixture.inc
* The IP's supply feeds the IP and iref only; mode and pd on sources of their own.
Vdd vdd 0 {vdd}
Vmode modep 0 {mode*vdd}
Vpd pdp 0 0
* Clock on its own source: 0-vdd, 5 ns edges, through 10 kOhm; high = sampling. Five sampling
* phases from t = 0, then held low (hold) from 4.5*tper to the end. (PWL typed out by a short script.)
Vclks clks 0 PWL(
+ 0 {vdd} {0.5*tper} {vdd} {0.5*tper+5n} 0 {1*tper-5n} 0
+ {1*tper} {vdd} {1.5*tper} {vdd} {1.5*tper+5n} 0 {2*tper-5n} 0
+ {2*tper} {vdd} {2.5*tper} {vdd} {2.5*tper+5n} 0 {3*tper-5n} 0
+ {3*tper} {vdd} {3.5*tper} {vdd} {3.5*tper+5n} 0 {4*tper-5n} 0
+ {4*tper} {vdd} {4.5*tper} {vdd} {4.5*tper+5n} 0)
Rclk clks clk 10k
.nodeset v(xip.phi1)={vdd} v(xip.phi1e)={vdd} v(xip.phi2)=0
.include spice/abbisa.spice
Xip vdd 0 inp inn outp outn clk iref modep pdp abbisa
Iinp 0 sp 40n
Iinn 0 sn -40n
.save v(vdd) v(clk) v(inp) v(inn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.gp) v(xip.gn) v.xref.vpin#branch
+ vamp#branch vamn#branch vinp#branch vinn#branch
.tran 20n {4.5*tper+50u}
.control
set num_threads=1
run
.include benches/guard.inc
.include benches/iref_pin.inc
let vclk = v(clk)
let iod = vamp#branch - vamn#branch
let iin = vinp#branch - vinn#branch
* G+ and G- go into the record too, for the hold-phase plot (doc/plot_hold.py)
let gp = v(xip.gp)
let gn = v(xip.gn)
set wr_singlescale
set wr_vecnames
wrdata droop.dat vclk iod iin gp gn
.endc
.end
