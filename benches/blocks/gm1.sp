* abbisa_gm1 block bench: transconductance of one side into a held G, and the tail current
* The corner header supplies the models, .temp, .param vdd and the cell abbisa_gm1.
* hp and hn sit at the X level (0.37 V) +- dm; gp and gn are held at the G level (0.3 V) by
* sources fed through 0 V ammeters, so the loads carry a fixed current and only the pair moves
* the currents. gm_us is the change of the current out of gp per volt of change at hp, with hn
* moving the other way (the half-circuit's gm), from dm = +1 mV to dm = -1 mV.
* Bias from the cell's own abbisa_bias (iref 5.0 nA into the pin, benches/iref.inc); vbn from CMFB_G's diode stack (four 1u/4u NMOS in series) at 2.5 nA; pd at 0
* through 10 kOhm. The bias has its own supply: Vdd feeds only Gm1, so tail_na is the vdd current.
.param xlev=0.37
.param glev=0.3
.param dm=0

* supply of the block
Vdd vdd 0 {vdd}

* inputs at the X level
Vhp hp 0 {xlev+dm}
Vhn hn 0 {xlev-dm}

* outputs held at the G level through ammeters
Vgp gps 0 {glev}
Vigp gp gps 0
Vgn gns 0 {glev}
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
Ivbn vdb vbn 2.5n
Vpd pds 0 0
Rpd pds pd 10k

Xdut vdd 0 hp hn gp gn vbp vbias vbn pd abbisa_gm1

.control
set num_threads=1
op
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let tail_na = -i(Vdd)*1e9
echo "tail_na = $&tail_na"
alterparam dm=1m
reset
op
let igp_pos = i(Vigp)
set igp_pos = $&igp_pos
alterparam dm=-1m
reset
op
let gm_us = (i(Vigp) - ($igp_pos))/2e-3*1e6
echo "gm_us = $&gm_us"
.endc
.end
