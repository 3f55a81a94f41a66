v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=clk dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=strobe_en dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=phi1 dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=phi1b dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=phi2 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=phi2b dir=out}
B 5 117.5 37.5 122.5 42.5 {name=strobe dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=vdd dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=vss dir=inout}
T {clk} -95 -87 0 0 0.2 0.2 {}
T {strobe_en} -95 -47 0 0 0.2 0.2 {}
T {phi1} 95 -87 0 1 0.2 0.2 {}
T {phi1b} 95 -67 0 1 0.2 0.2 {}
T {phi2} 95 -27 0 1 0.2 0.2 {}
T {phi2b} 95 -7 0 1 0.2 0.2 {}
T {strobe} 95 33 0 1 0.2 0.2 {}
T {vdd} -95 53 0 0 0.2 0.2 {}
T {vss} -95 93 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
