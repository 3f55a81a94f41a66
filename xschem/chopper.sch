v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper  Reference pair swap} -400 -420 0 0 0.5 0.5 {}
T {Straight, on while chop is low} -40 -300 0 0 0.3 0.3 {}
T {Crossed, on while chop is high} 560 -300 0 0 0.3 0.3 {}
T {Wire estimates} -40 340 0 0 0.3 0.3 {}
T {lvt pairs: near 1.2 V at 1.62 V only lvt devices turn on. PMOS 20/0.35 carries the
on-resistance (about 360 ohm at 1.2 V, slow-cold), NMOS 4/0.15 helps near the low rail} -40 -370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=chop}
C {devices/ipin.sym} -200 -60 0 0 {name=p6 lab=chopb}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=Mstraight_np W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=chopb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=Mstraight_pp W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 lab=chop}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mstraight_nn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=chopb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=inn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Mstraight_pn W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=chop}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l14 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=Mcross_np W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=chop}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l18 lab=inp}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=outn}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=Mcross_pp W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 lab=chopb}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l22 lab=inp}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Mcross_nn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=chop}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l26 lab=inn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mcross_pn W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=chopb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l30 lab=inn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=vdd}
C {devices/capa.sym} 0 420 0 0 {name=Cwire_inp value=5f m=1}
C {devices/lab_pin.sym} 0 390 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 0 450 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 200 420 0 0 {name=Cwire_inn value=5f m=1}
C {devices/lab_pin.sym} 200 390 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 200 450 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 400 420 0 0 {name=Cwire_outp value=5f m=1}
C {devices/lab_pin.sym} 400 390 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 400 450 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 600 420 0 0 {name=Cwire_outn value=5f m=1}
C {devices/lab_pin.sym} 600 390 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 600 450 0 0 {name=l40 lab=vss}
T {wire estimates, 5 fF: each signal net crosses both pairs of gates} -40 480 0 0 0.2 0.2 {}
