Abbisa CMFB_X block bench: change of vbx over one 25 us hold after the loop has set it
* The loop is closed on a copy of Gm2's CM pair with its fixed unit sinks, whose drains are X; vbp,
* vbias and vref_x come from the cell's own abbisa_bias, so the loop holds X at the cell's vref_x.
* The operating point is the settled sampling state (phi2 low); phi2 rises at tstart and stays
* high for one hold of thold. vbx_droop_mv includes the switch's charge step at the edge.
.param tstart=1u thold=25u
.csparam tstart={tstart}
.csparam thold={thold}

* supply of the block and of its load
Vdd vdd 0 {vdd}

* bias from the cell's own abbisa_bias on its own supply (iref 5.0 nA into the pin): vbp, vbias, vref_x
Vdb vdb 0 {vdd}
.include benches/iref.inc
Xref vdb iref iref_source
Xbias vdb 0 iref 0 0 vbp vbias vbr vref_g vref_x pdi abbisa_bias

* phi2: 0-vdd, 5 ns edges, through 10 kOhm
Vphi phis 0 pulse(0 {vdd} {tstart} 5n 5n {thold} {4*thold})
Rphi phis phi2 10k

Xdut vdd 0 xp xn vref_x vbp vbx phi2 abbisa_cmfb_x

* load: Gm2's CM pair on vbx and its fixed unit sinks; X carries the input source's 20 fF
XLp xp vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1
XLn xn vbx vdd vdd sg13_lv_pmos w=0.65u l=4u ng=1
XSp xp vbias 0 0 sg13_lv_nmos w=1u l=4u ng=1
XSn xn vbias 0 0 sg13_lv_nmos w=1u l=4u ng=1
Cxp xp 0 20f
Cxn xn 0 20f

.control
set num_threads=1
save v(vbx) v(xp) v(xn) v(vref_x) v(phi2) v.xref.vpin#branch
let tend = tstart + thold + 1u
tran 1n $&tend 0 20n
.include benches/iref_pin.inc

* vbx at the end of sampling and of the hold
let tend_hold = tstart + thold
meas tran vbx_sample find v(vbx) at=$&tstart
meas tran vbx_held find v(vbx) at=$&tend_hold
meas tran xp_sample find v(xp) at=$&tstart
meas tran xn_sample find v(xn) at=$&tstart
meas tran vref_sample find v(vref_x) at=$&tstart
let vbx_droop_mv = (vbx_held - vbx_sample)*1e3
let xcm_err_mv = ((xp_sample + xn_sample)/2 - vref_sample)*1e3
echo "vbx_droop_mv = $&vbx_droop_mv"
echo "xcm_err_mv = $&xcm_err_mv"
.endc
.end
