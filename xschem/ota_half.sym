v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 0 {}
L 4 -60 80 60 0 {}
L 4 -60 -80 -60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -82.5 -62.5 -77.5 -57.5 {name=senp dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=senn dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcm dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=pbias dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=nbias dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=z dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 60 -60 60 {}
L 4 -80 0 -60 0 {}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} -50 -100 0 0 0.2 0.2 {}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inn} -55 35 0 0 0.15 0.15 {}
T {outp} 30 -30 0 0 0.15 0.15 {}
T {outn} 30 10 0 0 0.15 0.15 {}
