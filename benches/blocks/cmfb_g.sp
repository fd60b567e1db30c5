Abbisa CMFB_G block bench: common-mode sensitivity of the vbn stack current under the G swing
* Bias from the cell's own abbisa_bias (iref 5.0 nA into the pin, benches/iref.inc): vbp and vref_g.
* gp and gn stand at vref_g + cm +- dm, with dm = 0 and +-90 mV a side. The stack's bottom is inside
* the cell, so its current is read in a replica stack whose top is held at vbn: the cell's devices
* (wstack, lstack and the count of four as in the cell), at the same voltages.
* The CM sensitivity at each dm is the change of the stack current per volt of cm, from cm = +2 mV to
* cm = -2 mV. sens_change_pct is its change at dm = +-90 mV from its value at dm = 0, in % of the
* latter (the sign with the larger magnitude). The stack current itself at dm = +-90 mV (the sum of
* both pairs) is printed as a plain line; tail_na is the cell's supply current at dm = 0.
.param wstack=1u lstack=4u

* supplies: Vdd feeds the block only
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}

* bias
.include benches/iref.inc
Xref vdb iref iref_source
Xbias vdb 0 iref 0 0 vbp vbias vbr vref_g vref_x pdi abbisa_bias

* G: vref_g + cm +- dm
Vcm cm 0 0
Vdm dm 0 0
Egp gp 0 vol='v(vref_g) + v(cm) + v(dm)'
Egn gn 0 vol='v(vref_g) + v(cm) - v(dm)'

Xdut vdd 0 gp gn vref_g vbp vbn abbisa_cmfb_g

* replica of the vbn diode stack, read at its bottom
Etop rtop 0 vbn 0 1
XR1 rtop vbn r1 0 sg13_lv_nmos w={wstack} l={lstack} ng=1
XR2 r1 vbn r2 0 sg13_lv_nmos w={wstack} l={lstack} ng=1
XR3 r2 vbn r3 0 sg13_lv_nmos w={wstack} l={lstack} ng=1
XR4 r3 vbn rb 0 sg13_lv_nmos w={wstack} l={lstack} ng=1
Vstack rb 0 0

* load: Gm1's moved loads, a stack of two on each G
XL1 gp vbn m1 0 sg13_lv_nmos w=2u l=4u ng=2
XL2 m1 vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2
XL3 gn vbn m2 0 sg13_lv_nmos w=2u l=4u ng=2
XL4 m2 vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2

.control
set num_threads=1

* results of the loop below, made before the first analysis so that every plot sees them
let sens = vector(3)
let istack = vector(3)
let k = 0

op
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let tail_na = -i(Vdd)*1e9
echo "tail_na = $&tail_na"
let vref_g_mv = 1000*v(vref_g)
echo "level: vref_g $&vref_g_mv mV"

* stack current at cm = 0 and its slope from cm = +2 mV to -2 mV, at dm = 0, +90 mV, -90 mV
foreach d 0 90m -90m
  alter Vdm dc = $d
  alter Vcm dc = 0
  op
  let istack[k] = i(Vstack)
  alter Vcm dc = 2m
  op
  let i_pos = i(Vstack)
  set i_pos = "$&i_pos"
  alter Vcm dc = -2m
  op
  let sens[k] = ($i_pos - i(Vstack))/4e-3
  let k = k + 1
end

* figures
let sens_ns = sens[0]*1e9
let sens_pos_ns = sens[1]*1e9
let sens_neg_ns = sens[2]*1e9
echo "cm sensitivity of the stack current: $&sens_ns nS at dm 0, $&sens_pos_ns nS at +90 mV, $&sens_neg_ns nS at -90 mV a side"
let change_pos = (sens[1] - sens[0])/sens[0]*100
let change_neg = (sens[2] - sens[0])/sens[0]*100
let sens_change_pct = change_pos
if abs(change_neg) > abs(change_pos)
  let sens_change_pct = change_neg
end
echo "sens_ns = $&sens_ns"
echo "sens_change_pct = $&sens_change_pct"
let istack_na = istack[0]*1e9
let sum_pos = (istack[1] - istack[0])/istack[0]*100
let sum_neg = (istack[2] - istack[0])/istack[0]*100
echo "istack_na = $&istack_na"
echo "stack current at +90 mV and -90 mV dm a side: $&sum_pos % and $&sum_neg % of its value at dm 0"
.endc
.end
