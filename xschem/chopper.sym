v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=chop dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=chopb dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vdd dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=vss dir=inout}
T {inp} -95 -67 0 0 0.2 0.2 {}
T {inn} -95 -27 0 0 0.2 0.2 {}
T {outp} 95 -67 0 1 0.2 0.2 {}
T {outn} 95 -27 0 1 0.2 0.2 {}
T {chop} -95 13 0 0 0.2 0.2 {}
T {chopb} -95 33 0 0 0.2 0.2 {}
T {vdd} -95 53 0 0 0.2 0.2 {}
T {vss} -95 73 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
