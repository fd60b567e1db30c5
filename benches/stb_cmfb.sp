Abbisa stb_cmfb: common-mode loop gains by Tian's method, loops broken at vbn/vbn2 and vbx/vbx2
* Hand-written bench. abbisa_core brings each CMFB output out twice (vbn: CMFB_G's output, vbn2: Gm1's
* loads; vbx: CMFB_X's output and hold capacitor, vbx2: Gm2's CM pair). One loop is broken at a time,
* the other stays joined; the sampling loop (gp/gp2, gn/gn2) stays closed. CMFB_G is run in the
* sampling state (clk high) and in the hold state (clk low: H floats, S3 joins X to the load) and
* the worse margin is printed (F4). All runs use 1 TOhm node shunts (see below). CMFB_X acts only while sampling, so it is run there.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(receiver), Ti = i(driver side)/i(receiver side).
* Then the CM errors of G and X in the sampling state, at zero and at +-full-scale DC input.
.param fs=20e3
.param clkv=1
* full scale per side: 40 nA in mode 0, 100 nA in mode 1 (mode comes from the row's 'at'); the DC
* input of the CM error points is idc_fs times full scale
.param ifs={40n + 60n*mode}
.param idc_fs=0
* Hold: H floats on CH and vbx on CMFB_X's hold capacitor, and their DC levels come from leakage,
* which the operating point cannot resolve. A 100 GOhm shunt on every node gives H one (at most
* 13 pA, under 1e-2 of the smallest bias current; at the loops' crossovers, above 50 kHz, its
* admittance is under 1e-2 of a 10 fF node's). With 1 TOhm, ff mode 1 found no hold-state point.
* The shunts stay for all three runs.
.option rshunt=1e11
* vbx in hold: held at its sampling-state level through 1 GOhm (Vvbxh is set from the sampling
* run). 1 nS is under 1e-2 of the hold capacitor's admittance at CMFB_G's crossover. Open otherwise.
Vvbxh vbxh 0 0
Rvbxh vbx vbxh 1e15
* H in hold: the same for each side's H at its sampling-state level, which is the charge it holds.
* Without it the hold-state point rests on the shunts alone and was lost at ss mode 0 and tt mode 1.
Vhph hph 0 0
Rhph xcore.hp hph 1e15
Vhnh hnh 0 0
Rhnh xcore.hn hnh 1e15
.include benches/fixture.inc
* The IP's supply feeds the IP and iref only; mode and pd on sources of their own.
Vdd vdd 0 {vdd}
Vmode modep 0 {mode*vdd}
Vpd pdp 0 0
* Clock held at a DC level (clkv = 1 sampling, 0 hold) on its own source, through 10 kOhm
Vclks clks 0 {clkv*vdd}
Rclk clks clk 10k
* The bias block's pdi is 0 in the steady state these loop gains are taken at: the clock generator and
* the S4 twin take it from the pd source, so the operating point does not hang on the timer's nA node.
Xbias vdd 0 iref modep pdp vbp vbias vbr vref_g vref_x pdib abbisa_bias
Cpdib pdib 0 5f
Xclk vdd 0 clk pdp phi1 phi1e phi2 abbisa_clkgen
.nodeset v(phi1)={clkv*vdd} v(phi1e)={clkv*vdd} v(phi2)={(1-clkv)*vdd}
Xcore vdd 0 inp inn outp outn phi1 phi1e phi2 vbp vbias vbr vref_g vref_x
+ gp gn gp2 gn2 vbn vbn2 vbx vbx2 pdp pdp abbisa_core
Vjp gp2 gp 0
Vjn gn2 gn 0
* Tian probes on both CM loops (zero when not used)
Vig vbn2 vbn DC 0 AC 0
Iig 0 vbn DC 0 AC 0
Vix vbx2 vbx DC 0 AC 0
Iix 0 vbx DC 0 AC 0
Iinp 0 sp {idc_fs*ifs}
Iinn 0 sn {-idc_fs*ifs}
.control
set num_threads=1
let pm_g = vector(2)
let k = 0
let cm_g = vector(3)
let cm_x = vector(3)
let j = 0
* CMFB_G, sampling then hold
foreach st 1 0
  alterparam clkv = $st
  reset
  if $st = 1
    op
    let vbx_samp = v(vbx)
    set vbx_samp = "$&vbx_samp"
    let hp_samp = v(xcore.hp)
    set hp_samp = "$&hp_samp"
    let hn_samp = v(xcore.hn)
    set hn_samp = "$&hn_samp"
  else
    alter Vvbxh dc = $vbx_samp
    alter Rvbxh resistance = 1e9
    alter Vhph dc = $hp_samp
    alter Rhph resistance = 1e9
    alter Vhnh dc = $hn_samp
    alter Rhnh resistance = 1e9
  end
  alter Vig acmag=1
  alter Iig acmag=0
  ac dec 20 10 1g
  let tv = -v(vbn)/v(vbn2)
  set p_v = $curplot
  alter Vig acmag=0
  alter Iig acmag=1
  ac dec 20 10 1g
  let ib = -i(Vig)
  let ti = (1 - ib)/ib
  let tv = {$p_v}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let g_peak = vecmax(tdb)
  if g_peak < 0
    echo "error: CMFB_G loop gain never reaches 1 (clkv=$st, peak $&g_peak dB): no crossover, no margin"
  end
  meas ac g_ugf when tdb=0 fall=1
  meas ac g_ph find tph at=g_ugf
  let pm_k = 180 + g_ph
* cph unwraps from DC: bring the margin into -180..180
  if pm_k > 180
    let pm_k = pm_k - 360
  end
  if pm_k < -180
    let pm_k = pm_k + 360
  end
  let pm_g[k] = pm_k
  echo "CMFB_G clkv=$st: crossover $&g_ugf Hz"
  let k = k + 1
  alter Iig acmag=0
  alter Rvbxh resistance = 1e15
  alter Rhph resistance = 1e15
  alter Rhnh resistance = 1e15
end
let pm_g_deg = min(pm_g[0], pm_g[1])
let pm_g_samp = pm_g[0]
let pm_g_hold = pm_g[1]
echo "CMFB_G margin sampling $&pm_g_samp deg, hold $&pm_g_hold deg"
echo "pm_g_deg = $&pm_g_deg"
* CMFB_X, sampling
alterparam clkv = 1
reset
alter Vix acmag=1
alter Iix acmag=0
ac dec 20 10 1g
let tv = -v(vbx)/v(vbx2)
set p_v = $curplot
alter Vix acmag=0
alter Iix acmag=1
ac dec 20 10 1g
let ib = -i(Vix)
let ti = (1 - ib)/ib
let tv = {$p_v}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let x_peak = vecmax(tdb)
if x_peak < 0
  echo "error: CMFB_X loop gain never reaches 1 (peak $&x_peak dB): no crossover, no margin"
end
meas ac x_ugf when tdb=0 fall=1
meas ac x_ph find tph at=x_ugf
let pm_x_deg = 180 + x_ph
if pm_x_deg > 180
  let pm_x_deg = pm_x_deg - 360
end
if pm_x_deg < -180
  let pm_x_deg = pm_x_deg + 360
end
echo "CMFB_X crossover $&x_ugf Hz"
echo "pm_x_deg = $&pm_x_deg"
* CM errors of G and X against vref_g and vref_x at the sampling-state operating point: zero input,
* then +full scale and -full scale DC input per side (the sign with the larger magnitude is printed)
foreach sgn 0 1 -1
  alterparam clkv = 1
  alterparam idc_fs = $sgn
  reset
  op
  if $sgn = 0
    let iref_pin_na = 1e9*v.xref.vpin#branch
    echo "iref_pin_na = $&iref_pin_na"
  end
  let cm_g[j] = 1000*((v(gp) + v(gn))/2 - v(vref_g))
  let cm_x[j] = 1000*((v(xcore.xp) + v(xcore.xn))/2 - v(vref_x))
  let j = j + 1
end
let gcm_err0_mv = cm_g[0]
let xcm_err0_mv = cm_x[0]
let gcm_errfs_mv = cm_g[1]
if abs(cm_g[2]) > abs(cm_g[1])
  let gcm_errfs_mv = cm_g[2]
end
let xcm_errfs_mv = cm_x[1]
if abs(cm_x[2]) > abs(cm_x[1])
  let xcm_errfs_mv = cm_x[2]
end
let g_pos = cm_g[1]
let g_neg = cm_g[2]
let x_pos = cm_x[1]
let x_neg = cm_x[2]
echo "operating point, sampling, +full scale: G CM less vref_g $&g_pos mV, X CM less vref_x $&x_pos mV"
echo "operating point, sampling, -full scale: G CM less vref_g $&g_neg mV, X CM less vref_x $&x_neg mV"
echo "gcm_err0_mv = $&gcm_err0_mv"
echo "xcm_err0_mv = $&xcm_err0_mv"
echo "gcm_errfs_mv = $&gcm_errfs_mv"
echo "xcm_errfs_mv = $&xcm_errfs_mv"
.endc
.end
