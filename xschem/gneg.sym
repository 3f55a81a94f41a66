v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=p dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=n dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=nbias dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
T {p} -95 -47 0 0 0.2 0.2 {}
T {n} -95 -27 0 0 0.2 0.2 {}
T {nbias} -95 13 0 0 0.2 0.2 {}
T {vss} -95 33 0 0 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
