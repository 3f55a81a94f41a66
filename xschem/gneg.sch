v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gneg  Negative conductance for a termination node} -400 -420 0 0 0.5 0.5 {}
T {One cell for each OTA output on V1 and V3. It cancels about half that output's
conductance, which restores the pass-band gain. VL keeps its loss, which offsets the OTAs' excess phase.} -400 -370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}

T {cross-coupled pair} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MX1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=n}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=p}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {weak inversion at 70 nA: gm near 2 uS tracks the code current} -60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MX2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 lab=n}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=vss}
T {matches MX1} 160 -140 0 0 0.2 0.2 {}

T {tail from nbias} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MT W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 20 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 20 50 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l12 lab=vss}
T {1/32 of a 4.5 uA bias unit in W/L: about 0.14 uA} -60 80 0 0 0.2 0.2 {}

T {wire estimate} 400 -60 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 20 0 0 {name=Cwire_tail value=2f m=1}
C {devices/lab_pin.sym} 400 -10 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 400 50 0 1 {name=l14 lab=vss}
