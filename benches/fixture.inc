* Abbisa bench fixture (hand-written; included by every bench): sources with their real impedances
* and the load, a second abbisa_core held in its sampling state with its own bias and supply.
* Needs .param vdd (from the corner), mode and fs. The deck adds its clock source (own source,
* 5 ns edges, through 10 kOhm into node clk), the IP's supply Vdd (feeding only the IP and iref,
* F9), the mode and pd sources (nodes modep, pdp), the cell under test between vdd, clk, iref, modep, pdp, inp, inn, outp, outn; the two ideal input
* sources (Iinp from 0 into node sp, Iinn from 0 into node sn, in+ = -in-), and the analysis.
.include spice/abbisa_core.spice
.param tper={1/fs}
* iref: 5.0 nA into the pin from the IP's vdd (iref_pin); with supply_ramp = 1 it rises with the
* supply, as a reference powered from the same rail would
.include benches/iref.inc
.param supply_ramp=0 iref_pin=5n
Xref vdd iref iref_source i={iref_pin} ramp={supply_ramp}
* Inputs: the ideal sources' own impedance 1 GOhm || 20 fF, a 0 V ammeter on each
Rsp sp 0 1G
Csp sp 0 20f
Rsn sn 0 1G
Csn sn 0 20f
Vinp sp inp 0
Vinn sn inn 0
* 0 V ammeters between the outputs and the load
Vamp outp lp 0
Vamn outn ln 0
* Load: a second abbisa_core held in its sampling state, with its own bias and supply
* supply_ramp = 1 (startup) ramps the load's supply and reference with the IP's, as on one chip
VddL vddl 0 PWL(0 {vdd*(1-supply_ramp)} 10u {vdd})
XrefL vddl irefl iref_source i={iref_pin} ramp={supply_ramp}
XbiasL vddl 0 irefl modep 0 vbpl vbiasl vbrl vrefgl vrefxl pdil abbisa_bias
XL vddl 0 lp ln lp ln vddl vddl 0 vbpl vbiasl vbrl vrefgl vrefxl
+ gpl gnl gpl gnl vbnl vbnl vbxl vbxl 0 0 abbisa_core
