Abbisa power: supply power at 20 kS/s with the 40 nA tone, reference current and clock generator included
* Hand-written bench: thd20k's stimulus. The IP's vdd source feeds only the IP and iref (F9); the load,
* the inputs and the clock have sources of their own. power_nw = -vdd * mean(i(Vdd)) over 32 clock
* periods after the 10 that settle (0.5 to 2.1 ms). The supply current of the class-AB cell follows |I|,
* whose period is half the tone's (6.4 clock periods), so 32 clock periods hold five of those exactly.
.param fs=20e3 mode=0 amp=40n fin={5/64*fs}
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
.save v(vdd) v(clk) v(inp) v(inn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.gp) v(xip.gn) vdd#branch v.xref.vpin#branch
* Step capped at 200 ns: at tt power_nw matched the 20 ns run within 0.01 nW, in 244 s instead
* of 659 s.
.tran 20n {42*tper} 0 200n
.control
set num_threads=1
run
.include benches/guard.inc
.include benches/iref_pin.inc
meas tran p_idd avg vdd#branch from=500u to=2.1m
meas tran p_vdd avg v(vdd) from=500u to=2.1m
let power_nw = -p_vdd*p_idd*1e9
echo "power_nw = $&power_nw"
.endc
.end
