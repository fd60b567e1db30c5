* abbisa_gm1 block bench: transconductance of one side into a held G, at the cell's own levels
* The corner header supplies the models, .temp, .param vdd and the cell abbisa_gm1.
* hp and hn sit at the bias block's vref_x (the X level) +- dm; gp and gn are held through 0 V ammeters,
* first at the bias block's vref_g, then 45 mV below it (G's low side at full scale), so the loads
* carry a fixed current and only the pair moves the currents. The transconductance of each level is
* the change of the current out of gp per volt of change at hp, with hn moving the other way (the
* half-circuit's gm), from dm = +1 mV to dm = -1 mV; gm_us is the lower of the two. gout_ns and
* gout_low_ns are gp's own output conductance (pair and loads) at each level, by a +-1 mV step of gp.
* Bias from the cell's own abbisa_bias (iref 5.0 nA into the pin, benches/iref.inc). vbn comes from
* CMFB_G's diode stack (four 1u/4u NMOS in series) fed by one copy of CMFB_G's tail (1u/8u on vbp): with
* G's common mode at vref_g each of CMFB_G's two pairs gives half its tail to the stack, so the stack
* carries one tail's current, as in the cell (an ideal 2.5 nA sat 3-8 % below the cmfb_g bench's stack
* current over corners). pd at 0 through 10 kOhm. The bias has its own supply: Vdd feeds only Gm1,
* so tail_na is the vdd current.

* supply of the block
Vdd vdd 0 {vdd}

* inputs at vref_x +- dm
Vdm dm 0 0
Ehp hp 0 vol='v(vref_x) + v(dm)'
Ehn hn 0 vol='v(vref_x) - v(dm)'

* outputs held at vref_g + gshift (+ gstep on gp) through ammeters
Vgshift gshift 0 0
Vgstep gstep 0 0
Egp gps 0 vol='v(vref_g) + v(gshift) + v(gstep)'
Vigp gp gps 0
Egn gns 0 vol='v(vref_g) + v(gshift)'
Vign gn gns 0

* bias, on its own supply
Vdb vdb 0 {vdd}
.include benches/iref.inc
Xref vdb iref iref_source
Xbias vdb 0 iref 0 0 vbp vbias vbr vref_g vref_x pdi abbisa_bias
XS1 vbn vbn s1 0 sg13_lv_nmos w=1u l=4u ng=1
XS2 s1 vbn s2 0 sg13_lv_nmos w=1u l=4u ng=1
XS3 s2 vbn s3 0 sg13_lv_nmos w=1u l=4u ng=1
XS4 s3 vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1
XT vbnf vbp vdb vdb sg13_lv_pmos w=1u l=8u ng=1
Vstack vbnf vbn 0
Vpd pds 0 0
Rpd pds pd 10k

Xdut vdd 0 hp hn gp gn vbp vbias vbn pd abbisa_gm1

.control
set num_threads=1
* results of the loop below, made before the first analysis so that every plot sees them
let gm = vector(2)
let gout = vector(2)
let k = 0
op
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let tail_na = -i(Vdd)*1e9
echo "tail_na = $&tail_na"
let vref_g_mv = 1000*v(vref_g)
let vref_x_mv = 1000*v(vref_x)
let vbn_na = 1e9*i(Vstack)
echo "levels: vref_g $&vref_g_mv mV, vref_x $&vref_x_mv mV, vbn stack $&vbn_na nA"

* gm and G's output conductance at vref_g, then 45 mV below
foreach shift 0 -45m
  alter Vgshift dc = $shift
  alter Vgstep dc = 0
  alter Vdm dc = 1m
  op
  let i_pos = i(Vigp)
  set i_pos = "$&i_pos"
  alter Vdm dc = -1m
  op
  let gm[k] = (i(Vigp) - $i_pos)/2e-3*1e6
  alter Vdm dc = 0
  alter Vgstep dc = 1m
  op
  let i_pos = i(Vigp)
  set i_pos = "$&i_pos"
  alter Vgstep dc = -1m
  op
  let gout[k] = (i(Vigp) - $i_pos)/2e-3*1e9
  let k = k + 1
end
let gm_ref_us = gm[0]
let gm_low_us = gm[1]
let gout_ns = gout[0]
let gout_low_ns = gout[1]
let gm_us = min(gm_ref_us, gm_low_us)
echo "gm_ref_us = $&gm_ref_us"
echo "gm_low_us = $&gm_low_us"
echo "gout_ns = $&gout_ns"
echo "gout_low_ns = $&gout_low_ns"
echo "gm_us = $&gm_us"
.endc
.end
