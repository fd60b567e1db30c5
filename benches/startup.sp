Abbisa startup: both CM loops and the held level after a supply ramp, a power-down exit and a mode flip
* Hand-written bench, both modes (mode from the row's 'at'). 20 kHz clock throughout; +20 nA / -20 nA
* DC input (from 0.1 ms), so the held Iod is -40 nA. Events: vdd ramps 0 -> vdd in 10 us from t = 0; pd is 1 from
* 1.0 ms to 1.2 ms (exit at 1.2 ms, F6: nodes start from their power-down levels); mode flips at 2.2 ms; end 3.2 ms.
* Record startup.dat: time, clock pin, Iod, Iin, and the two CM errors, gcm = CM(G) - vref_g and
* xcm = CM(X) - vref_x. measure.settle prints settle_us, the worst time after an event until both
* CM errors stay within +-10 mV and the held Iod within 1% of -40 nA; none if never.
.param fs=20e3
.include benches/fixture.inc
* The load, both references, the mode pin and the clock are on the same chip as the IP: each rises
* with the supply. (With the load powered from t = 0, S3's leakage held the unpowered IP's X 0.48 mV
* above its 0 V supply; with iref and the clock on, X and G sat 0.1 nV above it.)
.param supply_ramp=1
* 1 TOhm from every node to ground (at most 1.3 pA): without it ngspice stopped with 'timestep too
* small' at iref while the bias block's ready logic switched, on the supply ramp at ss mode 0 and, in
* another run, 0.2 ms after the pd exit at tt mode 0.
.option rshunt=1e12
* The IP's supply, ramped, feeds the IP and iref only; mode and pd on sources of their own.
Vdd vdd 0 PWL(0 0 10u {vdd})
Vmode modep 0 PWL(0 0 10u {mode*vdd} 2.2m {mode*vdd} {2.2m+10n} {(1-mode)*vdd})
Vpd pdp 0 PWL(0 0 1.0m 0 {1.0m+10n} {vdd} 1.2m {vdd} {1.2m+10n} 0)
* Clock on its own source: 0-vdd, 5 ns edges, through 10 kOhm; high = sampling. It stays low until
* the supply is up and rises first at 20 us.
Vclks clks 0 PULSE(0 {vdd} 20u 5n 5n {tper/2-10n} {tper})
Rclk clks clk 10k
.include spice/abbisa.spice
Xip vdd 0 inp inn outp outn clk iref modep pdp abbisa
* The input sources come up after the supply, as the stage that feeds the cell would: 0 -> +-20 nA from
* 100 us to 110 us. (Applied from t = 0, an ideal current into the unpowered cell drove inp 2.3 V above
* vdd during the ramp, and the node guard voided the run.)
Iinp 0 sp PWL(0 0 100u 0 110u 20n)
Iinn 0 sn PWL(0 0 100u 0 110u -20n)
.save v(vdd) v(clk) v(inp) v(inn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.gp) v(xip.gn) v.xref.vpin#branch
+ v(xip.vref_g) v(xip.vref_x) vamp#branch vamn#branch vinp#branch vinn#branch
+ v(pdp) v(xip.pdi) v(xip.xcore.hp) v(xip.xcore.hn)
* Step capped at 50 ns in mode 0: with a 100 ns or 200 ns cap ngspice stops ('timestep too small'
* at the reference's node) where the ready chain releases the cell, at tt and ff. Mode 1 runs
* through with 200 ns, in about half the time.
.param step_cap={mode < 0.5 ? 50n : 200n}
.tran 50n 3.201m 0 {step_cap}
.control
set num_threads=1
run
.include benches/guard.inc
.include benches/iref_pin.inc
let vclk = v(clk)
let iod = vamp#branch - vamn#branch
let iin = vinp#branch - vinn#branch
let gcm = (v(xip.gp) + v(xip.gn))/2 - v(xip.vref_g)
let xcm = (v(xip.xcore.xp) + v(xip.xcore.xn))/2 - v(xip.vref_x)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vclk iod iin gcm xcm
* guarded and parked nodes, for the figure and the rail distances around power-down
wrdata startup_nodes.dat v(vdd) v(pdp) v(xip.pdi) v(xip.gp) v(xip.gn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.xcore.hp) v(xip.xcore.hn) v(inp) v(inn)
.endc
.end
