Abbisa model: hold capacitance CH of each side, from H to G through Rz, switches off
* Every switch is off (phi1, phi1e, phi2 and pd at 0). H is driven by an AC source at vref_x, G is held
* at vref_g through 0 V ammeters, vbr comes from the cell's own abbisa_bias. At 1 kHz Rz is negligible
* against CH, so the current into each G is j*w*CH times the H voltage.

* bias
Vdd vdd 0 {vdd}
.include benches/iref.inc
Xref vdd iref iref_source
Xbias vdd 0 iref 0 0 vbp vbias vbr vref_g vref_x pdi abbisa_bias

* clocks off, through 10 kOhm
Vck ck 0 0
Rphi1 ck phi1 10k
Rphi1e ck phi1e 10k
Rphi2 ck phi2 10k
Rpd ck pd 10k

* X, the input and the output at vref_x
Exp xp 0 vref_x 0 1
Exn xn 0 vref_x 0 1
Einp inp 0 vref_x 0 1
Einn inn 0 vref_x 0 1
Eoutp outp 0 vref_x 0 1
Eoutn outn 0 vref_x 0 1

* H driven, G held
Ehdc hdc 0 vref_x 0 1
Vhp hp hdc DC 0 AC 1
Vhn hn hdc DC 0 AC 1
Egs gs 0 vref_g 0 1
Vigp gp gs 0
Vign gn gs 0

Xdut 0 inp inn xp xn hp hn gp gn outp outn phi1 phi1e phi2 vbr pd abbisa_swcap

.control
set num_threads=1
ac lin 1 1k 1k
let iref_pin_na = 1e9*mean(v.xref.vpin#branch)
echo "iref_pin_na = $&iref_pin_na"
let ch_p_ff = imag(i(Vigp))/(2*pi*1k)*1e15
let ch_n_ff = imag(i(Vign))/(2*pi*1k)*1e15
let vbr_v = real(v(vbr))
echo "ch_p_ff = $&ch_p_ff"
echo "ch_n_ff = $&ch_n_ff"
echo "vbr_v = $&vbr_v"
.endc
.end
