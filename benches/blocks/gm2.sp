Abbisa Gm2 block bench: phase margin of the vs follower loop, mode 0
* The loop (shunt gate y -> vs -> follower -> y) lies wholly inside the cell, and y is also the
* shunt's gate, so no probe can be put in series there on the extracted netlist. The loop gain is
* taken instead from the admittance that an AC source sees at y, driven through 1 F so that the
* operating point stays the cell's own: with the loop closed (Y1) and with vs held at AC ground
* through 1 F (Y0, which opens the loop and keeps every load on y). 1 + T = Y1/Y0 holds exactly at
* the loop's natural frequencies, as Tian's T does.
* iq_na is the core's quiescent current of one side (2 I0): half the change of the cell's vss
* current when the G common-mode diode is turned off, less the diode's own current.
.param ig=9.5n

* supply of the block, and of the bias on its own
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdb vdb 0 {vdd}

* vref_x: PMOS diode to vss at 2.5 nA, bulk at its source, as in abbisa_bias
Irx vdb vref_x 2.5n
XRx 0 0 vref_x vref_x sg13_lv_pmos w=0.5u l=40u ng=1

* X held at vref_x
Exp xp 0 vref_x 0 1
Exn xn 0 vref_x 0 1

* vbp, vbias and vbx from unit diodes
Ibp vbp 0 5n
XBp vbp vbp vdb vdb sg13_lv_pmos w=1u l=4u ng=1
Ibn vdb vbias 5n
XBn vbias vbias 0 0 sg13_lv_nmos w=1u l=4u ng=1
Ibx vbx 0 3.3n
XBx vbx vbx vdb vdb sg13_lv_pmos w=1u l=4u ng=1

* G common mode: one core device as a diode onto vs, so the core sits at its Iq wherever vs is
Ig vdb gcm {ig}
XG gcm gcm vs 0 sg13_lv_nmos w=0.15u l=8u ng=1

* mode 0, pd 0
Vmode mode 0 0
Vpd pd 0 0

Xdut vdd vss gcm gcm xp xn vbx vbias vs vbp vref_x mode pd abbisa_gm2

* AC drive of y and AC ground of vs, both through 1 F (open at DC)
Vfy fy 0 DC 0 AC 0
Cfy fy xdut.y 1
Cvs vs 0 1e-30

.control
set num_threads=1

* operating point
op
let vs_mv = v(vs)*1e3
let iss_on = i(Vss)
set iss_on = "$&iss_on"
echo "vs_mv = $&vs_mv"

* loop closed, then vs at AC ground
alter Vfy acmag=1
ac dec 20 0.1 1g
let y1 = i(Vfy)
set p_closed = $curplot
alter Cvs capacitance=1
ac dec 20 0.1 1g
let t = {$p_closed}.y1/i(Vfy) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac vs_ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=vs_ugf_hz
let vs_pm_deg = 180 + ph_ugf
* cph unwraps from the sweep's start: bring the margin into -180..180
if vs_pm_deg > 180
  let vs_pm_deg = vs_pm_deg - 360
end
if vs_pm_deg < -180
  let vs_pm_deg = vs_pm_deg + 360
end
echo "vs_pm_deg = $&vs_pm_deg"
echo "vs_ugf_hz = $&vs_ugf_hz"

* core current: G common-mode diode off
alterparam ig=0
reset
op
let iq_na = ((i(Vss) - ($iss_on))*(-1) - 9.5e-9)/2*1e9
echo "iq_na = $&iq_na"
.endc
.end
