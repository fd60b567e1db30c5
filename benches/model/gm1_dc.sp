Abbisa model: Gm1 offset and transconductance, H at vref_x, G held at vref_g
* Bias from the cell's own abbisa_bias; vbn from CMFB_G's diode stack (four 1u/4u NMOS) at 2.5 nA,
* as in the gm1 block bench. Record gm1_dc.dat: vhd = Vhp - Vhn, igp and ign the currents into
* the sources that hold G; the offset is the vhd at which they are equal.

* supply of the block
Vdd vdd 0 {vdd}

* bias, on its own supply
Vdb vdb 0 {vdd}
.include benches/iref.inc
Xref vdb iref iref_source
Xbias vdb 0 iref 0 0 vbp vbias vbr vref_g vref_x pdi abbisa_bias
XS1 vbn vbn s1 0 sg13_lv_nmos w=1u l=4u ng=1
XS2 s1 vbn s2 0 sg13_lv_nmos w=1u l=4u ng=1
XS3 s2 vbn s3 0 sg13_lv_nmos w=1u l=4u ng=1
XS4 s3 vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Ivbn vdb vbn 2.5n
Vpd pds 0 0
Rpd pds pd 10k

* H at vref_x +- vhd/2
Vhdm hdm 0 0
Ehp hp 0 vol='v(vref_x) + v(hdm)/2'
Ehn hn 0 vol='v(vref_x) - v(hdm)/2'

* G held at vref_g through ammeters
Egp gps 0 vref_g 0 1
Vigp gp gps 0
Egn gns 0 vref_g 0 1
Vign gn gns 0

Xdut vdd 0 hp hn gp gn vbp vbias vbn pd abbisa_gm1

.control
set num_threads=1
dc Vhdm -5m 5m 0.1m
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let vhd = v(hdm)
let igp = i(Vigp)
let ign = i(Vign)
set wr_singlescale
set wr_vecnames
wrdata gm1_dc.dat vhd igp ign
.endc
.end
