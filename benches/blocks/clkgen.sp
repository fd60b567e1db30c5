* abbisa_clkgen block bench: non-overlap, early fall of phi1e, power, power-down levels
* The corner header supplies the models, .temp, .param vdd and the cell abbisa_clkgen.
* Timing: clk rises at (k+1/4)*T and falls at (k+3/4)*T, T = 1/fclk; pd = 0 for four
* periods, then pd = 1 from 4*T + 10 ns. Edges are measured in the second period,
* power over periods 2-4; pd_nov_ns is the non-overlap as pd = 1 forces the sampling
* state out of hold; the power-down levels are read at 4.9*T with clk low (hold request).
.options method=gear reltol=1e-4
.param fclk=20e3
.param tper={1/fclk}
.csparam fclk={fclk}
.csparam vsup={vdd}

* supply: feeds only the block
Vdd vdd 0 {vdd}
* clock: 0-vdd, 50% duty at the vdd/2 points, 5 ns edges, 10 kOhm source impedance
Vclk clks 0 pulse(0 {vdd} {tper/4-2.5n} 5n 5n {tper/2-5n} {tper})
Rclk clks clk 10k
* power-down pin: static logic from its own source, 10 kOhm, 5 ns edge
Vpd pds 0 pwl(0 0 {4*tper+10n} 0 {4*tper+15n} {vdd})
Rpd pds pd 10k
* switch channels of the loads sit near the cell's X and H level
Vsw vsw 0 0.3

Xdut vdd 0 clk pd phi1 phi1e phi2 abbisa_clkgen
* starting guess for the operating point, clk low (hold): the cell holds no state, but
* Newton on the long gate chains needs it to converge without a transient start
.nodeset v(phi1)=0 v(phi1e)=0 v(phi2)={vdd}

* loads of one core. phi1: two S1 switches
XLa1 vsw phi1 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLa2 vsw phi1 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Cwa phi1 0 5f
* phi1e: two S2 switches and two CMFB_X sampling switches
XLb1 vsw phi1e vsw 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XLb2 vsw phi1e vsw 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XLb3 vsw phi1e vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLb4 vsw phi1e vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Cwb phi1e 0 5f
* phi2: S3 x2, S4, two S2 dummies, one CMFB_X hold switch
XLc1 vsw phi2 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLc2 vsw phi2 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLc3 vsw phi2 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLc4 vsw phi2 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLc5 vsw phi2 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XLc6 vsw phi2 vsw 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Cwc phi2 0 5f

.control
set num_threads=1
let tper = 1/fclk
let tstop = 5*tper
let tmax = tper/2000
tran 10p $&tstop 0 $&tmax
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
* second period: clk rises at 1.25*T, falls at 1.75*T
let tr0 = 1.2*tper
let tf0 = 1.7*tper
* each interval is one trig/targ measure (a difference of two absolute times would be
* rounded to the 7 digits that ngspice keeps of a measure)
meas tran d_nov_rise trig v(phi2) val=$&vh fall=1 td=$&tr0 targ v(phi1) val=$&vh rise=1 td=$&tr0
meas tran d_nov_fall trig v(phi1) val=$&vh fall=1 td=$&tf0 targ v(phi2) val=$&vh rise=1 td=$&tf0
meas tran d_early trig v(phi1e) val=$&vh fall=1 td=$&tf0 targ v(phi1) val=$&vh fall=1 td=$&tf0
meas tran d_late_rise trig v(phi1) val=$&vh rise=1 td=$&tr0 targ v(phi1e) val=$&vh rise=1 td=$&tr0
let nov_rise_ns = d_nov_rise*1e9
let nov_fall_ns = d_nov_fall*1e9
let early_ns = d_early*1e9
let late_rise_ns = d_late_rise*1e9
* 10-90% edges of the three phases in the second period
meas tran e1r trig v(phi1) val=$&vlo rise=1 td=$&tr0 targ v(phi1) val=$&vhi rise=1 td=$&tr0
meas tran e1f trig v(phi1) val=$&vhi fall=1 td=$&tf0 targ v(phi1) val=$&vlo fall=1 td=$&tf0
meas tran e1er trig v(phi1e) val=$&vlo rise=1 td=$&tr0 targ v(phi1e) val=$&vhi rise=1 td=$&tr0
meas tran e1ef trig v(phi1e) val=$&vhi fall=1 td=$&tf0 targ v(phi1e) val=$&vlo fall=1 td=$&tf0
meas tran e2f trig v(phi2) val=$&vhi fall=1 td=$&tr0 targ v(phi2) val=$&vlo fall=1 td=$&tr0
meas tran e2r trig v(phi2) val=$&vlo rise=1 td=$&tf0 targ v(phi2) val=$&vhi rise=1 td=$&tf0
let edge_ns = 1e9*max(max(max(e1r, e1f), max(e1er, e1ef)), max(e2f, e2r))
* power: -vdd * mean supply current over periods 2-4 (whole periods, pd = 0)
let t1 = tper
let t4 = 4*tper
meas tran isup avg i(vdd) from=$&t1 to=$&t4
let power_nw = -vsup*isup*1e9
* power-down entry at 4*T + 10 ns with clk low: phi2 falls before phi1 rises
let tpd0 = 4*tper
meas tran d_pd_nov trig v(phi2) val=$&vh fall=1 td=$&tpd0 targ v(phi1) val=$&vh rise=1 td=$&tpd0
let pd_nov_ns = d_pd_nov*1e9
* power-down: levels at 4.9*T, clk low, pd = 1
let tpd = 4.9*tper
meas tran pd_phi1_v find v(phi1) at=$&tpd
meas tran pd_phi1e_v find v(phi1e) at=$&tpd
meas tran pd_phi2_v find v(phi2) at=$&tpd
echo "nov_rise_ns = $&nov_rise_ns"
echo "nov_fall_ns = $&nov_fall_ns"
echo "early_ns = $&early_ns"
echo "late_rise_ns = $&late_rise_ns"
echo "edge_ns = $&edge_ns"
echo "power_nw = $&power_nw"
echo "pd_nov_ns = $&pd_nov_ns"
echo "pd_phi1_v = $&pd_phi1_v"
echo "pd_phi1e_v = $&pd_phi1e_v"
echo "pd_phi2_v = $&pd_phi2_v"
.endc
.end
