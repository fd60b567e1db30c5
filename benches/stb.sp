Abbisa stb: differential sampling-loop gain by Tian's method, loop broken at Gm1-out/Gm2-in
* Hand-written bench. Sampling state: clk held high through 10 kOhm, so the clock generator keeps
* phi1 and phi1e on. DC input idc_fs * full scale per side (in+ = -in-). The loop is broken on the real
* netlist between gp/gp2 and gn/gn2 (abbisa_core brings both out); DM injection, +1 on one side and
* -1 on the other, excites the half circuit alone. Run 1 injects voltage, run 2 current.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(receiver), Ti = i(driver side)/i(receiver side).
* Prints pm_deg, ugf_hz, gm_db at idc = 0 (the locked row) and pm_fs_deg, the worse of +-full
* scale (40 nA in mode 0, 100 nA in mode 1; the project's stretch row pm_loop_fs, F3).
.param fs=20e3
* full scale per side: 40 nA in mode 0, 100 nA in mode 1 (mode comes from the row's 'at');
* the DC input is idc_fs times full scale
.param ifs={40n + 60n*mode}
.param idc_fs=0
* 1 TOhm from every node to ground (at most 1.3 pA, under 1e-3 of the smallest bias current): at
* ss mode 1, +full scale, gmin and source stepping found no operating point without it; the
* margin at zero input moved by 0.01 deg with it (stb, scratch).
.option rshunt=1e12
.include benches/fixture.inc
* The IP's supply feeds the IP and iref only; mode and pd on sources of their own.
Vdd vdd 0 {vdd}
Vmode modep 0 {mode*vdd}
Vpd pdp 0 0
* Clock held high (sampling state) on its own source, through 10 kOhm
Vclks clks 0 {vdd}
Rclk clks clk 10k
* The bias block's pdi is 0 in the steady state these loop gains are taken at: the clock generator and
* the S4 twin take it from the pd source, so the operating point does not hang on the timer's nA node.
Xbias vdd 0 iref modep pdp vbp vbias vbr vref_g vref_x pdib abbisa_bias
Cpdib pdib 0 5f
Xclk vdd 0 clk pdp phi1 phi1e phi2 abbisa_clkgen
.nodeset v(phi1)={vdd} v(phi1e)={vdd} v(phi2)=0
* Both ready timers start near vdd, where they rest: from 0 the solver had to flip the bias blocks'
* ready logic, and at fs (1.2 V, 27 C) mode 0 it found no operating point.
.nodeset v(xbias.tm)={vdd} v(xbiasl.tm)={vdd}
Xcore vdd 0 inp inn outp outn phi1 phi1e phi2 vbp vbias vbr vref_g vref_x
+ gp gn gp2 gn2 vbn vbn2 vbx vbx2 pdp pdp abbisa_core
* the CM loops stay closed here
Vjn vbn vbn2 0
Vjx vbx vbx2 0
* Tian probes: voltage in series (receiver minus driver), current into the driver node
Vip gp2 gp DC 0 AC 0
Vin gn2 gn DC 0 AC 0
Iip 0 gp DC 0 AC 0
Iin 0 gn DC 0 AC 0
Iinp 0 sp {idc_fs*ifs}
Iinn 0 sn {-idc_fs*ifs}
.control
set num_threads=1
let pm_list = vector(3)
let ugf_list = vector(3)
let gm_zero = vector(2)
let k = 0
foreach sgn 0 1 -1
  alterparam idc_fs = $sgn
  reset
  alter Vip acmag=1
  alter Vin acmag=1
  alter @vin[acphase]=180
  alter Iip acmag=0
  alter Iin acmag=0
  ac dec 20 10 1g
  let va = (v(gp) - v(gn))/2
  let vb = (v(gp2) - v(gn2))/2
  let tv = -va/vb
  set p_v = $curplot
  alter Vip acmag=0
  alter Vin acmag=0
  alter Iip acmag=1
  alter Iin acmag=1
  alter @iin[acphase]=180
  ac dec 20 10 1g
  let ib = -(i(Vip) - i(Vin))/2
  let ti = (1 - ib)/ib
  let tv = {$p_v}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
* cph unwraps from DC, where the full-scale loops can start a turn away: refer the phase to its DC turn
  let tph = tph - 360*floor((tph[0] + 180)/360)
  meas ac s_ugf when tdb=0 fall=1
  meas ac s_ph find tph at=s_ugf
* gain margin at zero input only: at full scale the phase first rises by about a half turn near
* 20 kHz (stb at tt), so in this frame it need not fall through -180 above the crossover
  if $sgn = 0
    meas ac s_f180 when tph=-180 fall=1
    meas ac s_gm find tdb at=s_f180
    let gm_zero[0] = -s_gm
  end
  let pm_k = 180 + s_ph
* and the margin into -180..180 in any case
  if pm_k > 180
    let pm_k = pm_k - 360
  end
  if pm_k < -180
    let pm_k = pm_k + 360
  end
  let pm_list[k] = pm_k
  let ugf_list[k] = s_ugf
  let k = k + 1
end
let pm_deg = pm_list[0]
let ugf_hz = ugf_list[0]
let pm_fs_deg = min(pm_list[1], pm_list[2])
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
let gm_db = gm_zero[0]
echo "gm_db = $&gm_db"
echo "pm_fs_deg = $&pm_fs_deg"
let pm_pos = pm_list[1]
let pm_neg = pm_list[2]
echo "margins at +full scale $&pm_pos deg, at -full scale $&pm_neg deg"
* reference pin's current at zero input
alterparam idc_fs = 0
reset
op
let iref_pin_na = 1e9*v.xref.vpin#branch
echo "iref_pin_na = $&iref_pin_na"
.endc
.end
