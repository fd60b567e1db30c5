v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* abbisa is defined in spice/abbisa.spice, which the deck includes with the cells below it"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inn dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=outp dir=out}
B 5 137.5 7.5 142.5 12.5 {name=outn dir=out}
B 5 -142.5 -2.5 -137.5 2.5 {name=clk dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=iref dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=mode dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=pd dir=in}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {inp} -115 -67 0 0 0.2 0.2 {}
T {inn} -115 -47 0 0 0.2 0.2 {}
T {outp} 115 -17 0 1 0.2 0.2 {}
T {outn} 115 3 0 1 0.2 0.2 {}
T {clk} -115 -7 0 0 0.2 0.2 {}
T {iref} -115 13 0 0 0.2 0.2 {}
T {mode} -115 33 0 0 0.2 0.2 {}
T {pd} -115 53 0 0 0.2 0.2 {}
