Abbisa func: a pattern of held levels at 20 kS/s, read back through the self-copy load
* Hand-written bench (the PWL table was typed out by a short script: one level a clock period).
* 4 periods at zero input, then +40 -40 +20 -20 +5 -5 0 +30 nA per side, twice; each level is
* applied a quarter period before its sampling phase (in the hold before, where S4 circulates it).
* The +40 -> -40 step is the full-scale step of the second design review (net 80 nA into X).
* Record func.dat: time, clock pin, differential output current, differential input current;
* measure.func prints err_pct, the signed error of the largest magnitude (F10).
.param fs=20e3 mode=0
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
Iinp 0 sp PWL(
+ 0 0 {3.75*tper} 0n {3.75*tper+5n} 40n {4.75*tper} 40n
+ {4.75*tper+5n} -40n {5.75*tper} -40n {5.75*tper+5n} 20n {6.75*tper} 20n
+ {6.75*tper+5n} -20n {7.75*tper} -20n {7.75*tper+5n} 5n {8.75*tper} 5n
+ {8.75*tper+5n} -5n {9.75*tper} -5n {9.75*tper+5n} 0n {10.75*tper} 0n
+ {10.75*tper+5n} 30n {11.75*tper} 30n {11.75*tper+5n} 40n {12.75*tper} 40n
+ {12.75*tper+5n} -40n {13.75*tper} -40n {13.75*tper+5n} 20n {14.75*tper} 20n
+ {14.75*tper+5n} -20n {15.75*tper} -20n {15.75*tper+5n} 5n {16.75*tper} 5n
+ {16.75*tper+5n} -5n {17.75*tper} -5n {17.75*tper+5n} 0n {18.75*tper} 0n
+ {18.75*tper+5n} 30n)
Iinn 0 sn PWL(
+ 0 0 {3.75*tper} 0n {3.75*tper+5n} -40n {4.75*tper} -40n
+ {4.75*tper+5n} 40n {5.75*tper} 40n {5.75*tper+5n} -20n {6.75*tper} -20n
+ {6.75*tper+5n} 20n {7.75*tper} 20n {7.75*tper+5n} -5n {8.75*tper} -5n
+ {8.75*tper+5n} 5n {9.75*tper} 5n {9.75*tper+5n} 0n {10.75*tper} 0n
+ {10.75*tper+5n} -30n {11.75*tper} -30n {11.75*tper+5n} -40n {12.75*tper} -40n
+ {12.75*tper+5n} 40n {13.75*tper} 40n {13.75*tper+5n} -20n {14.75*tper} -20n
+ {14.75*tper+5n} 20n {15.75*tper} 20n {15.75*tper+5n} -5n {16.75*tper} -5n
+ {16.75*tper+5n} 5n {17.75*tper} 5n {17.75*tper+5n} 0n {18.75*tper} 0n
+ {18.75*tper+5n} -30n)
.save v(vdd) v(clk) v(inp) v(inn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.gp) v(xip.gn) v.xref.vpin#branch
+ vamp#branch vamn#branch vinp#branch vinn#branch
.tran 20n {20*tper+1u}
.control
set num_threads=1
run
.include benches/guard.inc
.include benches/iref_pin.inc
* The full-scale step (second design review): how close X comes to a rail, in either phase
* (the load is a copy of the cell sampling, so the held step into it is the same case).
let xdm = v(xip.xcore.xp) - v(xip.xcore.xn)
let xdm_peak = 1000*vecmax(abs(xdm))
echo "xdm_peak_mv = $&xdm_peak"
let x_lo = vecmin(v(xip.xcore.xp))
let x_lo2 = vecmin(v(xip.xcore.xn))
let x_hi = vecmin(v(vdd) - v(xip.xcore.xp))
let x_hi2 = vecmin(v(vdd) - v(xip.xcore.xn))
let x_margin_mv = 1000*min(min(x_lo, x_lo2), min(x_hi, x_hi2))
echo "x_margin_mv = $&x_margin_mv"
let vclk = v(clk)
let iod = vamp#branch - vamn#branch
let iin = vinp#branch - vinn#branch
set wr_singlescale
set wr_vecnames
wrdata func.dat vclk iod iin
.endc
.end
