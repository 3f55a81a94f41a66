v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 -120 160 120 160 {}
L 4 -120 -160 -120 160 {}
L 4 120 -160 120 160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 120 -140 140 -140 {}
L 4 120 -100 140 -100 {}
L 4 -140 100 -120 100 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=ibias dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=code0 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=code1 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=code2 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=code3 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code4 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=code5 dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=pbias dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=nbias dir=out}
B 5 -142.5 97.5 -137.5 102.5 {name=vdd dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=vss dir=inout}
T {ibias} -115 -147 0 0 0.2 0.2 {}
T {code0} -115 -107 0 0 0.2 0.2 {}
T {code1} -115 -87 0 0 0.2 0.2 {}
T {code2} -115 -67 0 0 0.2 0.2 {}
T {code3} -115 -47 0 0 0.2 0.2 {}
T {code4} -115 -27 0 0 0.2 0.2 {}
T {code5} -115 -7 0 0 0.2 0.2 {}
T {pbias} 115 -147 0 1 0.2 0.2 {}
T {nbias} 115 -107 0 1 0.2 0.2 {}
T {vdd} -115 93 0 0 0.2 0.2 {}
T {vss} -115 133 0 0 0.2 0.2 {}
T {@symname} -50 -5 0 0 0.3 0.3 {}
T {@name} -50 165 0 0 0.2 0.2 {}
