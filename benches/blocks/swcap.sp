* abbisa_swcap block bench: charge left at H when S2 opens, differential (V_E) and common mode
* The corner header supplies the models, .temp, .param vdd and the cell abbisa_swcap.
* h_dm_uv is the change of v(hp) - v(hn) from just before phi1e falls to 2 us into hold, when
* the charge has spread over CH through Rz at every corner; h_cm_mv is the same for the mean.
.options method=gear reltol=1e-4
.param vx=0.37
.param vg=0.3
.param vbr_level=0.535
* clock edges, and the gaps between the 50% points of successive edges
.param tedge=5n
.param early=2n
.param nov=5n
.param tfall=200n
.param tsettle=2u
.csparam tfall={tfall}
.csparam thold={tfall + early + nov + tedge + tsettle}

* supply: feeds only the Gm1 copy on H
Vdd vdd 0 {vdd}

* clocks: sampling state until tfall, then phi1e, phi1 and phi2 in the clock generator's order
Vphi1e phi1es 0 pwl(0 {vdd} {tfall} {vdd} {tfall+tedge} 0)
Rphi1e phi1es phi1e 10k
Vphi1 phi1s 0 pwl(0 {vdd} {tfall+early} {vdd} {tfall+early+tedge} 0)
Rphi1 phi1s phi1 10k
Vphi2 phi2s 0 pwl(0 0 {tfall+early+nov} 0 {tfall+early+nov+tedge} {vdd})
Rphi2 phi2s phi2 10k
Vpd pds 0 0
Rpd pds pd 10k

* bias and the held X and G levels; vbr 0.535 V gives Rz 0.84 MOhm at tt
Vbr vbr 0 {vbr_level}
Vxp xp 0 {vx}
Vxn xn 0 {vx}
Vgp gp 0 {vg}
Vgn gn 0 {vg}

* input source: 1 GOhm || 20 fF per side from the X level
Vin vin 0 {vx}
Rinp vin inp 1G
Cinp inp 0 20f
Rinn vin inn 1G
Cinn inn 0 20f

* load: the next stage's X level
Vout vout 0 {vx}
Voutp vout outp 0
Voutn vout outn 0

Xdut 0 inp inn xp xn hp hn gp gn outp outn phi1 phi1e phi2 vbr pd abbisa_swcap

* H load: a copy of Gm1's input pair, drains at G, on a 75 nA tail
Itail vdd tail 75n
XLp gp hp tail tail sg13_lv_pmos w=3u l=2u ng=1
XLn gn hn tail tail sg13_lv_pmos w=3u l=2u ng=1

.control
set num_threads=1
* V_E is a few uV on 0.37 V: the default vntol (1 uV) and reltol would be the noise floor
option reltol=1e-6 vntol=1e-10 abstol=1e-15
let tmax = 0.1n
let tstop = thold + 10n
tran 10p $&tstop 0 $&tmax
let tb = tfall - 1n
* the difference is measured as one voltage: a measure keeps about 7 digits, which on each
* side's 0.37 V alone would leave only 0.1 uV of resolution
let hdm = v(hp) - v(hn)
meas tran dm0 find hdm at=$&tb
meas tran dm1 find hdm at=$&thold
meas tran hp0 find v(hp) at=$&tb
meas tran hn0 find v(hn) at=$&tb
meas tran hp1 find v(hp) at=$&thold
meas tran hn1 find v(hn) at=$&thold
let h_dm_uv = (dm1 - dm0)*1e6
let h_cm_mv = ((hp1 + hn1) - (hp0 + hn0))/2*1e3
echo "h_dm_uv = $&h_dm_uv"
echo "h_cm_mv = $&h_cm_mv"
.endc
.end
