* Abbisa: fully differential class-AB switched-current sample-and-hold (the IP). Hand-written.
* clk high = sampling; iref 5 nA from the application; mode 1 = x10 currents (200 kS/s); pd 1 = off.
.subckt abbisa vdd vss inp inn outp outn clk iref mode pd
Xbias vdd vss iref mode pd vbp vbias vbr vref_g vref_x pdi abbisa_bias
Xclk vdd vss clk pdi phi1 phi1e phi2 abbisa_clkgen
Xcore vdd vss inp inn outp outn phi1 phi1e phi2 vbp vbias vbr vref_g vref_x
+ gp gn gp gn vbn vbn vbx vbx pd pdi abbisa_core
.ends
