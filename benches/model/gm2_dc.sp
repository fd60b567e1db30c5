Abbisa model: DC transfer of the Gm2 sinh core, X held at vref_x
* G common mode from the cell's own abbisa_bias (vref_g); X+ and X- held at vref_x; CM pair off.
* Record gm2_dc.dat: vgd = Vgp - Vgn, ixp and ixn the currents the cell delivers into X+ and X-;
* gm2_cm.dat the same with G's common mode 5 mV above vref_g.

* supplies: Vdd feeds the block only
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdb vdb 0 {vdd}

* bias
.include benches/iref.inc
Xref vdb iref iref_source
Xbias vdb 0 iref 0 0 vbp vbias vbr vref_g vref_x pdi abbisa_bias

* G: vref_g + vgcm +- vgd/2
Vgdm gdm 0 0
Vgcm gcm 0 0
Egp gp 0 vol='v(vref_g) + v(gcm) + v(gdm)/2'
Egn gn 0 vol='v(vref_g) + v(gcm) - v(gdm)/2'

* X held at vref_x
Exp xp 0 vref_x 0 1
Exn xn 0 vref_x 0 1

* CM pair off
Vbx vbx 0 {vdd}

Xdut vdd vss gp gn xp xn vbx vbias 0 abbisa_gm2

.control
set num_threads=1
dc Vgdm -0.4 0.4 2m
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let vgd = v(gdm)
let ixp = i(Exp)
let ixn = i(Exn)
set wr_singlescale
set wr_vecnames
wrdata gm2_dc.dat vgd ixp ixn
* the same with G's common mode 5 mV higher
alter Vgcm dc=5m
dc Vgdm -0.4 0.4 2m
let vgd = v(gdm)
let ixp = i(Exp)
let ixn = i(Exn)
wrdata gm2_cm.dat vgd ixp ixn
.endc
.end
