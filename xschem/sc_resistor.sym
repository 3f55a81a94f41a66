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
L 4 -100 200 100 200 {}
L 4 -100 -120 -100 200 {}
L 4 100 -120 100 200 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 -120 140 -100 140 {}
L 4 -120 160 -100 160 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ap dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=an dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=bp dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=bn dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=phi1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=phi1b dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=phi2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=phi2b dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=q1 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=q1b dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=q2 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=q2b dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=vdd dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=vss dir=inout}
T {ap} -95 -87 0 0 0.2 0.2 {}
T {an} -95 -47 0 0 0.2 0.2 {}
T {bp} 95 -87 0 1 0.2 0.2 {}
T {bn} 95 -47 0 1 0.2 0.2 {}
T {phi1} -95 -7 0 0 0.2 0.2 {}
T {phi1b} -95 13 0 0 0.2 0.2 {}
T {phi2} -95 33 0 0 0.2 0.2 {}
T {phi2b} -95 53 0 0 0.2 0.2 {}
T {vdd} -95 73 0 0 0.2 0.2 {}
T {vss} -95 93 0 0 0.2 0.2 {}
T {q1} -95 113 0 0 0.2 0.2 {}
T {q1b} -95 133 0 0 0.2 0.2 {}
T {q2} -95 153 0 0 0.2 0.2 {}
T {q2b} -95 173 0 0 0.2 0.2 {}
T {@symname} -50 -110 0 0 0.3 0.3 {}
T {@name} -50 205 0 0 0.2 0.2 {}
