Abbisa Gm2 block bench: quiescent current and full-scale drive of the sinh core, mode 0
* G common mode from the cell's own abbisa_bias (vref_g, iref 5.0 nA into the pin, benches/iref.inc), X held at
* vref_x, vbias from the same bias. iq_na = 2*I0, with I0 the current of one core device at zero
* G DM: with the CM pair off (vbx at vdd) the cell's vdd current is the four mirror devices', 4*I0.
* fs_gdm_mv is the G DM (Vgp - Vgn) at which X+ takes +40 nA, full scale, and g_low_mv the lower
* G there, which must stay above the level where Gm1's NMOS loads leave saturation.

* supplies: Vdd feeds the block only
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdb vdb 0 {vdd}

* bias
.include benches/iref.inc
Xref vdb iref iref_source
Xbias vdb 0 iref 0 0 vbp vbias vbr vref_g vref_x pdi abbisa_bias

* G: vref_g +- gdm/2
Vgdm gdm 0 0
Egp gp 0 vol='v(vref_g) + v(gdm)/2'
Egn gn 0 vol='v(vref_g) - v(gdm)/2'

* X held at vref_x
Exp xp 0 vref_x 0 1
Exn xn 0 vref_x 0 1

* CM pair off
Vbx vbx 0 {vdd}

Xdut vdd vss gp gn xp xn vbx vbias 0 abbisa_gm2

.control
set num_threads=1
op
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let iq_na = -i(Vdd)/2*1e9
echo "iq_na = $&iq_na"

* full scale: the current into X+ from the cell, less its value at zero G DM
let ix0 = i(Exp)
set ix0 = "$&ix0"
dc Vgdm 0 0.4 1m
let ixp = abs(i(Exp) - $ix0)
meas dc fs_gdm when ixp=40e-9 rise=1
let fs_gdm_mv = fs_gdm*1e3
echo "fs_gdm_mv = $&fs_gdm_mv"
meas dc vg_at_fs find v(vref_g) at=fs_gdm
let g_low_mv = (vg_at_fs - fs_gdm/2)*1e3
echo "g_low_mv = $&g_low_mv"
.endc
.end
