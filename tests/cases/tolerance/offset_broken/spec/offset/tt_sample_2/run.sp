* run at tt, 1.2 V, 27 C
.lib /pdk/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.option seed=2 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
