Abbisa CMFB_G block bench: change of the vbn stack current under the G swing
* gp and gn stand at the G common mode plus and minus vd/2. The stack's bottom is inside the
* cell, so its current is read in a replica stack whose top is held at vbn: the cell's devices
* (wstack, lstack and the count of four as in the cell), at the same voltages.
* dm_reject_pct is the current at vd = +-150 mV less that at vd = 0, in % of the latter (the sign
* with the larger magnitude); tail_na is the cell's supply current at vd = 0.
.param vref=0.3 vcm=0.3 vd=0
.param wstack=1u lstack=4u

* supply of the block
Vdd vdd 0 {vdd}

* bias: vbp from a 5 nA unit PMOS diode on its own supply, source 1 GOhm || 50 fF
Vbs vbs 0 {vdd}
Ibp vbp 0 5n
Rbp vbp vbs 1G
Cbp vbp 0 50f
XBp vbp vbp vbs vbs sg13_lv_pmos w=1u l=4u ng=1

* reference and G from ideal sources
Vref vref_g 0 {vref}
Vgp gp 0 {vcm+vd/2}
Vgn gn 0 {vcm-vd/2}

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

* zero DM, then +150 mV and -150 mV; reset drops the vectors of the run before, so each
* result is carried over as a string
op
let istack0 = i(Vstack)
let tail = -i(Vdd)
set istack0 = "$&istack0"
set tail = "$&tail"
alterparam vd=0.15
reset
op
let istack_pos = i(Vstack)
set istack_pos = "$&istack_pos"
alterparam vd=-0.15
reset
op
let istack_neg = i(Vstack)
let istack0 = $istack0
let istack_pos = $istack_pos

* figures
let tail_na = $tail*1e9
let reject_pos = (istack_pos - istack0)/istack0*100
let reject_neg = (istack_neg - istack0)/istack0*100
let dm_reject_pct = reject_pos
if abs(reject_neg) > abs(reject_pos)
  let dm_reject_pct = reject_neg
end
let istack_na = istack0*1e9
echo "istack_na = $&istack_na"
echo "tail_na = $&tail_na"
echo "dm_reject_pct = $&dm_reject_pct"
.endc
.end
