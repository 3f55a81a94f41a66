v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac  6-bit current-steered PMOS bias DAC} -400 -520 0 0 0.5 0.5 {}
T {Input mirror} -40 -380 0 0 0.3 0.3 {}
T {Unit sources, I_u = two half units; each array is one instance of mult = N} 380 -380 0 0 0.3 0.3 {}
T {Steering switches} 380 -90 0 0 0.3 0.3 {}
T {Code inverters} 380 270 0 0 0.3 0.3 {}
T {Dump and output diodes} 1780 -380 0 0 0.3 0.3 {}
T {Wire estimates} -40 560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=code0}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=code1}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=code4}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=code5}
C {devices/opin.sym} -200 -300 0 0 {name=p8 lab=pbias}
C {devices/opin.sym} -200 -260 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -200 -180 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibias diode, 2 x 5 uA, wide and long for low Vdsat} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mcopy W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=pref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {1:1 copy, 10 uA into the reference} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mref W=1 L=4 nf=1 mult=52 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=pref}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 lab=pref}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 lab=vdd}
T {52 half units, so I_u = 10 uA / 26: code 20 gives 16.9 uA a side at typical, and code 63 leaves 10% of Gm over the need at fs, 85 C} 120 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mfixed W=1 L=4 nf=1 mult=48 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l13 lab=pref}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 lab=ufixed}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 lab=vdd}
T {24 units always on: the step stays within 1.5% at each corner's code} 360 -140 0 0 0.2 0.2 {}
T {half unit 1/4 at 0.23 uA: 4 um2 for matching, saturated above 0.3 V} 380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Mbit0 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=pref}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=u0}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {1 unit} 580 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Mbit1 W=1 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 lab=pref}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l23 lab=u1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l24 lab=vdd}
T {2 units} 780 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=Mbit2 W=1 L=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l25 lab=pref}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l27 lab=u2}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l28 lab=vdd}
T {4 units} 980 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mbit3 W=1 L=4 nf=1 mult=16 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l29 lab=pref}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l31 lab=u3}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l32 lab=vdd}
T {8 units} 1180 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=Mbit4 W=1 L=4 nf=1 mult=32 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l33 lab=pref}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l35 lab=u4}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l36 lab=vdd}
T {16 units} 1380 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=Mbit5 W=1 L=4 nf=1 mult=64 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l37 lab=pref}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l39 lab=u5}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l40 lab=vdd}
T {32 units} 1580 -140 0 0 0.2 0.2 {}
T {lvt switches 2/0.35: full drive at a 1 V source, about 0.13 V drop at 16 uA} 380 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mon_fixed W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l42 lab=ufixed}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=nbias}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=vdd}
T {always on, matches the bit drop} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mon0 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l45 lab=codeb0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l46 lab=u0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 620 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=Mdump0 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 150 0 0 {name=l49 lab=code0}
C {devices/lab_pin.sym} 620 120 0 1 {name=l50 lab=u0}
C {devices/lab_pin.sym} 620 180 0 1 {name=l51 lab=dump}
C {devices/lab_pin.sym} 620 150 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mon1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=codeb1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l54 lab=u1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l55 lab=nbias}
C {devices/lab_pin.sym} 820 0 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=Mdump1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 150 0 0 {name=l57 lab=code1}
C {devices/lab_pin.sym} 820 120 0 1 {name=l58 lab=u1}
C {devices/lab_pin.sym} 820 180 0 1 {name=l59 lab=dump}
C {devices/lab_pin.sym} 820 150 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=Mon2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l61 lab=codeb2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l62 lab=u2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l63 lab=nbias}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 150 0 0 {name=Mdump2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 150 0 0 {name=l65 lab=code2}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l66 lab=u2}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l67 lab=dump}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mon3 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l69 lab=codeb3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l70 lab=u3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l71 lab=nbias}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=Mdump3 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l73 lab=code3}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l74 lab=u3}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l75 lab=dump}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mon4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l77 lab=codeb4}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l78 lab=u4}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l79 lab=nbias}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 150 0 0 {name=Mdump4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l81 lab=code4}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l82 lab=u4}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l83 lab=dump}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mon5 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l85 lab=codeb5}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l86 lab=u5}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l87 lab=nbias}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 150 0 0 {name=Mdump5 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l89 lab=code5}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l90 lab=u5}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l91 lab=dump}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l92 lab=vdd}
T {Minimum inverters, one per bit} 380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=Minvp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 360 0 0 {name=l93 lab=code0}
C {devices/lab_pin.sym} 620 330 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 620 390 0 1 {name=l95 lab=codeb0}
C {devices/lab_pin.sym} 620 360 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=Minvn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 480 0 0 {name=l97 lab=code0}
C {devices/lab_pin.sym} 620 450 0 1 {name=l98 lab=codeb0}
C {devices/lab_pin.sym} 620 510 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 620 480 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=Minvp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 360 0 0 {name=l101 lab=code1}
C {devices/lab_pin.sym} 820 330 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 820 390 0 1 {name=l103 lab=codeb1}
C {devices/lab_pin.sym} 820 360 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=Minvn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 480 0 0 {name=l105 lab=code1}
C {devices/lab_pin.sym} 820 450 0 1 {name=l106 lab=codeb1}
C {devices/lab_pin.sym} 820 510 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 480 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 360 0 0 {name=Minvp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 360 0 0 {name=l109 lab=code2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l111 lab=codeb2}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=Minvn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 480 0 0 {name=l113 lab=code2}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l114 lab=codeb2}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=Minvp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l117 lab=code3}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l119 lab=codeb3}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Minvn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l121 lab=code3}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l122 lab=codeb3}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=Minvp4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l125 lab=code4}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l127 lab=codeb4}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=Minvn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l129 lab=code4}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l130 lab=codeb4}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=Minvp5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l133 lab=code5}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l135 lab=codeb5}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=Minvn5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l137 lab=code5}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l138 lab=codeb5}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=Mdump W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l141 lab=dump}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l142 lab=dump}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l144 lab=vss}
T {dump diode, same area as the nbias diode, holds steered drains near nbias} 1940 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mnbias W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l145 lab=nbias}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l146 lab=nbias}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l148 lab=vss}
T {four OTA mirror units, 4.2 uA each at code 20} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mpcopy W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l149 lab=nbias}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l150 lab=pbias}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l152 lab=vss}
T {1:1 copy of I_out for pbias} 1960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=Mpbias W=16 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l153 lab=pbias}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l155 lab=pbias}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l156 lab=vdd}
T {four OTA source units, 4.2 uA each at code 20, L=2 as the tail and loads} 1940 -320 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 640 0 0 {name=Cwire_pref value=20f m=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l157 lab=pref}
C {devices/lab_pin.sym} 0 670 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 200 640 0 0 {name=Cwire_nbias value=10f m=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l159 lab=nbias}
C {devices/lab_pin.sym} 200 670 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 400 640 0 0 {name=Cwire_pbias value=10f m=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l161 lab=pbias}
C {devices/lab_pin.sym} 400 670 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 600 640 0 0 {name=Cwire_dump value=5f m=1}
C {devices/lab_pin.sym} 600 610 0 0 {name=l163 lab=dump}
C {devices/lab_pin.sym} 600 670 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 800 640 0 0 {name=Cwire_ibias value=5f m=1}
C {devices/lab_pin.sym} 800 610 0 0 {name=l165 lab=ibias}
C {devices/lab_pin.sym} 800 670 0 0 {name=l166 lab=vss}
T {wire estimates: reference gate line across 203 PMOS gates 20 fF, bias outputs 10 fF, others 5 fF} -40 700 0 0 0.2 0.2 {}
