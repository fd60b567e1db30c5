Abbisa func: a pattern of held levels at 20 kS/s, read back through the self-copy load
* Hand-written bench (the PWL table was typed out by a short script: one level a clock period).
* 4 periods at zero input, then +40 -40 +20 -20 +5 -5 0 +30 nA per side, twice; each level is
* applied a quarter period before its sampling phase (in the hold before, where S4 circulates it).
* The +40 -> -40 step is the full-scale step of the second design review (net 80 nA into X).
* Record func.dat: time, clock pin, differential output current, differential input current;
* measure.func prints err_pct, the signed error of the largest magnitude (F10). The deck prints X's
* and G's least distances from the rails and the CM errors of G and X while sampling.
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
+ vamp#branch vamn#branch vinp#branch vinn#branch v(xip.vref_g) v(xip.vref_x)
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

* G's least distance above vss and below vdd over the record
let g_room_lo_mv = 1000*min(vecmin(v(xip.gp)), vecmin(v(xip.gn)))
let g_room_hi_mv = 1000*min(vecmin(v(vdd) - v(xip.gp)), vecmin(v(vdd) - v(xip.gn)))
echo "g_room_lo_mv = $&g_room_lo_mv"
echo "g_room_hi_mv = $&g_room_hi_mv"

* CM errors of G and X against vref_g and vref_x, mean over the last 20% of sampling phases
* (20-25 us into the period): zero input in periods 0-3, 10 and 18, +40 nA per side in 4 and 12,
* -40 nA in 5 and 13. Each window has its own measure name, so that none is read twice.
let gcm = 1000*((v(xip.gp) + v(xip.gn))/2 - v(xip.vref_g))
let xcm = 1000*((v(xip.xcore.xp) + v(xip.xcore.xn))/2 - v(xip.vref_x))
let cm_sum = 0*vector(6)
let cm_count = 0*vector(3)
foreach group 0 1 2
  if $group = 0
    set periods = ( 0 1 2 3 10 18 )
  end
  if $group = 1
    set periods = ( 4 12 )
  end
  if $group = 2
    set periods = ( 5 13 )
  end
  foreach period $periods
    let w_from = $period*50e-6 + 20e-6
    let w_to = $period*50e-6 + 25e-6
    meas tran gcm_p$period avg gcm from=$&w_from to=$&w_to
    meas tran xcm_p$period avg xcm from=$&w_from to=$&w_to
    let cm_sum[2*$group] = cm_sum[2*$group] + gcm_p$period
    let cm_sum[2*$group+1] = cm_sum[2*$group+1] + xcm_p$period
    let cm_count[$group] = cm_count[$group] + 1
  end
end
let gcm_err0_mv = cm_sum[0]/cm_count[0]
let xcm_err0_mv = cm_sum[1]/cm_count[0]
let gcm_pos = cm_sum[2]/cm_count[1]
let xcm_pos = cm_sum[3]/cm_count[1]
let gcm_neg = cm_sum[4]/cm_count[2]
let xcm_neg = cm_sum[5]/cm_count[2]
echo "cm errors at +40 nA: G $&gcm_pos mV, X $&xcm_pos mV; at -40 nA: G $&gcm_neg mV, X $&xcm_neg mV"
let gcm_errfs_mv = gcm_pos
if abs(gcm_neg) > abs(gcm_pos)
  let gcm_errfs_mv = gcm_neg
end
let xcm_errfs_mv = xcm_pos
if abs(xcm_neg) > abs(xcm_pos)
  let xcm_errfs_mv = xcm_neg
end
echo "gcm_err0_mv = $&gcm_err0_mv"
echo "xcm_err0_mv = $&xcm_err0_mv"
echo "gcm_errfs_mv = $&gcm_errfs_mv"
echo "xcm_errfs_mv = $&xcm_errfs_mv"
let vclk = v(clk)
let iod = vamp#branch - vamn#branch
let iin = vinp#branch - vinn#branch
set wr_singlescale
set wr_vecnames
wrdata func.dat vclk iod iin
.endc
.end
