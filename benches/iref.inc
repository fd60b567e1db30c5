* Reference current into the pin: 5.0 nA at every corner (parameter i), from a source with the output
* impedance of a cascoded mirror, 1 TOhm || 50 fF, so the pin's level (0.1-0.4 V) moves it by under
* 1 pA. A 1 GOhm hung from the supply gave the pin 5.7-6.2 nA, and hung to vss 4-8 % less.
* Vpin reads the pin's current; every bench that feeds a reference prints it as iref_pin_na.
* With ramp = 1 the source rises with its supply over the first 10 us.
.subckt iref_source sup pin i=5n ramp=0
Isrc sup src PWL(0 {i*(1-ramp)} 10u {i})
Rout sup src 1T
Cout sup src 50f
Vpin src pin 0
.ends
