* abbisa_bias block bench: output levels, unit currents, Rz, supply current; then the same in pd = 1
* The corner header supplies the models, .temp, .param vdd and the cell abbisa_bias.
* iref: 5.0 nA into the pin from the block's own vdd source (benches/iref.inc).
* Each output is loaded by what it drives: a unit PMOS source on vbp (drain at vdd/2); a unit
* NMOS sink on vbias and a Gm2 core device (w=0.15u l=8u, as in abbisa_gm2) on vref_g, both with
* the drain at the X level (vref_x), where Gm2 uses them; two Rz devices (w=2u l=4u, bulk vss)
* on vbr with their ends at vref_x, one measured by a +-5 mV DC test; ~10 fF of gates on vref_x.
* gm1_us and rz_gm1 come from a copy of Gm1's input pair (inputs at vref_x, tail of 12 units on
* vbp), so that Rz is judged against the 1/gm1 it must track (target Rz*gm1 ~ 1.5).
* Loads have their own supply: Vdd feeds only the block and iref, so ibias_na = vdd current
* less iref. The pd = 1 run prints the same nodes with the prefix pd_.
.param mode=0
.param pdon=0

* supply of the block and of iref
Vdd vdd 0 {vdd}
.include benches/iref.inc
Xref vdd iref iref_source
* logic pins from their own sources, 10 kOhm
Vmode modes 0 {mode*vdd}
Rmode modes mode 10k
Vpd pds 0 {pdon*vdd}
Rpd pds pd 10k

Xdut vdd 0 iref mode pd vbp vbias vbr vref_g vref_x pdi abbisa_bias
Cpdi pdi 0 5f

* loads, on their own supply
Vld vld 0 {vdd}
* unit PMOS source (Gm1 tail unit, CMFB tails): drain at vdd/2 through an ammeter
XLp dp vbp vld vld sg13_lv_pmos w=1u l=4u ng=1
Vip dp 0 {vdd/2}
* unit NMOS sink (Gm2's fixed sinks): drain at the X level, vref_x
XLn dn vbias 0 0 sg13_lv_nmos w=1u l=4u ng=1
En en 0 vref_x 0 1
Vin en dn 0
* Gm2 core device at vref_g, drain at the X level (vref_x)
XLg dg vref_g 0 0 sg13_lv_nmos w=0.15u l=8u ng=1
Eg eg 0 vref_x 0 1
Vig eg dg 0
Cg vref_g 0 10f
* Rz: both ends at vref_x +- 5 mV; the second Rz is the other side's gate load
Ea ra 0 vol='v(vref_x)+5m'
Eb rb 0 vol='v(vref_x)-5m'
Via ra ra1 0
XLr ra1 vbr rb 0 sg13_lv_nmos w=2u l=4u ng=1
Ec rc 0 vref_x 0 1
XLr2 rc vbr rc 0 sg13_lv_nmos w=2u l=4u ng=1
* gates on vref_x (Gm1 inputs at H, CMFB_X reference)
Cx vref_x 0 10f
* gm1 for Rz*gm1: a copy of Gm1's input pair (w=3u l=2u, bulk at source) on a 12-unit tail
* from vbp, inputs at vref_x -+ 1 mV, drains to vss through ammeters: gm1 = (I1 - I2)/2 mV
XLt tl vbp vld vld sg13_lv_pmos w=12u l=4u ng=2
Eq1 q1 0 vol='v(vref_x)-1m'
Eq2 q2 0 vol='v(vref_x)+1m'
XLq1 dq1 q1 tl tl sg13_lv_pmos w=3u l=2u ng=1
XLq2 dq2 q2 tl tl sg13_lv_pmos w=3u l=2u ng=1
Viq1 dq1 0 0
Viq2 dq2 0 0

.control
set num_threads=1
op
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let vbp_v = v(vbp)
let vbias_v = v(vbias)
let vref_g_v = v(vref_g)
let vref_x_v = v(vref_x)
let vbr_v = v(vbr)
let iu_p_na = i(Vip)*1e9
let iu_n_na = i(Vin)*1e9
let iq_core_na = i(Vig)*1e9
let rz_mohm = 10e-3/i(Via)/1e6
let ibias_na = -i(Vdd)*1e9 - 1e9*v.xref.vpin#branch
let gm1_us = (i(Viq1)-i(Viq2))/2e-3*1e6
let rz_gm1 = rz_mohm*gm1_us
echo "vbp_v = $&vbp_v"
echo "vbias_v = $&vbias_v"
echo "vref_g_v = $&vref_g_v"
echo "vref_x_v = $&vref_x_v"
echo "vbr_v = $&vbr_v"
echo "iu_p_na = $&iu_p_na"
echo "iu_n_na = $&iu_n_na"
echo "iq_core_na = $&iq_core_na"
echo "rz_mohm = $&rz_mohm"
echo "ibias_na = $&ibias_na"
echo "gm1_us = $&gm1_us"
echo "rz_gm1 = $&rz_gm1"
let pdi_v = v(pdi)
echo "pdi_v = $&pdi_v"
alterparam pdon=1
reset
op
let pd_vbp_v = v(vbp)
let pd_vbias_v = v(vbias)
let pd_vref_g_v = v(vref_g)
let pd_vref_x_v = v(vref_x)
let pd_vbr_v = v(vbr)
let pd_iu_p_na = i(Vip)*1e9
let pd_iu_n_na = i(Vin)*1e9
let pd_iq_core_na = i(Vig)*1e9
let pd_ibias_na = -i(Vdd)*1e9 - 1e9*v.xref.vpin#branch
echo "pd_vbp_v = $&pd_vbp_v"
echo "pd_vbias_v = $&pd_vbias_v"
echo "pd_vref_g_v = $&pd_vref_g_v"
echo "pd_vref_x_v = $&pd_vref_x_v"
echo "pd_vbr_v = $&pd_vbr_v"
echo "pd_iu_p_na = $&pd_iu_p_na"
echo "pd_iu_n_na = $&pd_iu_n_na"
echo "pd_iq_core_na = $&pd_iq_core_na"
echo "pd_ibias_na = $&pd_ibias_na"
let pd_pdi_v = v(pdi)
echo "pd_pdi_v = $&pd_pdi_v"
.endc
.end
