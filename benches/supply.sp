Abbisa supply: the IP's own supply current and power at zero input, in both modes and in power-down
* Hand-written bench for the datasheet (no row of the specification). Clock at 20 kS/s in mode 0 and
* 200 kS/s in mode 1, or stopped high (clock = 0); zero input through the sources' real impedances; the
* load as every bench has it. The IP's vdd source feeds only the IP and iref, so idd_na counts the 5 nA
* reference too (iref_pin_na). idd_na and power_nw are means over clock periods 3 to 6, after two that
* settle: from the operating point the current settles in the first period (at tt the means of
* periods 2 to 10 lay within 0.01% of each other in both modes).
.param mode=0 pd=0 clock=1
.param fs={20e3*(1 + 9*mode)}
.include benches/fixture.inc

* SOURCES
Vdd vdd 0 {vdd}
Vmode modep 0 {mode*vdd}
Vpd pdp 0 {pd*vdd}
* clock: 0-vdd, 5 ns edges, through 10 kOhm, high = sampling
Vclks clks 0 PULSE({vdd} {(1 - clock)*vdd} {tper/2} 5n 5n {tper/2-10n} {tper})
Rclk clks clk 10k
* the clock period, read back by the analysis below
Vperiod period 0 {tper}
.nodeset v(xip.phi1)={vdd} v(xip.phi1e)={vdd} v(xip.phi2)=0
* 1 TOhm from every node to ground (at most 1.3 pA a node): without it ngspice found no power-down
* operating point at ss ('timestep too small' at the reference's node).
.option rshunt=1e12

* CELL
.include spice/abbisa.spice
Xip vdd 0 inp inn outp outn clk iref modep pdp abbisa
Iinp 0 sp 0
Iinn 0 sn 0

.save v(vdd) v(clk) v(inp) v(inn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.gp) v(xip.gn) v(period) v.xref.vpin#branch
+ vdd#branch v(xip.xcore.hp) v(xip.xcore.hn)
* Step capped at 200 ns, as in the power bench.
.tran 20n {6*tper} 0 200n
.control
set num_threads=1
run
.include benches/guard.inc
.include benches/iref_pin.inc

let s_tper = v(period)[0]
let s_t1 = 2*s_tper
let s_t2 = 6*s_tper
meas tran s_idd avg vdd#branch from=$&s_t1 to=$&s_t2
meas tran s_vdd avg v(vdd) from=$&s_t1 to=$&s_t2
let idd_na = -s_idd*1e9
let power_nw = s_vdd*idd_na
echo "idd_na = $&idd_na"
echo "power_nw = $&power_nw"

* guarded nodes at rest, for the power-down figure
set wr_singlescale
set wr_vecnames
wrdata supply_nodes.dat v(vdd) v(xip.gp) v(xip.gn) v(xip.xcore.xp) v(xip.xcore.xn) v(xip.xcore.hp) v(xip.xcore.hn) v(inp) v(inn)
.endc
.end
