v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_phases  Non-overlapping phases and gated strobe} -500 -860 0 0 0.5 0.5 {}
T {Clock buffer and cross-coupled NOR pair} -40 -740 0 0 0.3 0.3 {}
T {Phase drivers} -40 -240 0 0 0.3 0.3 {}
T {Non-overlap delays} -40 160 0 0 0.3 0.3 {}
T {Strobe enable latch and strobe gate} -40 560 0 0 0.3 0.3 {}
T {Wire estimates} -40 1260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=strobe_en}
C {devices/opin.sym} -330 -600 0 0 {name=p3 lab=phi1}
C {devices/opin.sym} -330 -560 0 0 {name=p4 lab=phi1b}
C {devices/opin.sym} -330 -520 0 0 {name=p5 lab=phi2}
C {devices/opin.sym} -330 -480 0 0 {name=p6 lab=phi2b}
C {devices/opin.sym} -330 -440 0 0 {name=p7 lab=strobe}
C {devices/iopin.sym} -430 -380 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -430 -340 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mclock_b_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=Mclock_b_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Mclock_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l11 lab=ck}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=Mclock_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 220 -510 0 1 {name=l14 lab=ck}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l16 lab=vss}
T {minimum inverters, light loads} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Mnor1_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l17 lab=ck}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l19 lab=m1}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=Mnor1_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l21 lab=fb2}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l22 lab=m1}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l23 lab=a1}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=Mnor1_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l25 lab=ck}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l26 lab=a1}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -360 0 0 {name=Mnor1_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l29 lab=fb2}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l30 lab=a1}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l32 lab=vss}
T {NOR, PMOS 1.0 in series against NMOS 0.42} 360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=Mnor2_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l35 lab=m2}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=Mnor2_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l37 lab=fb1}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l38 lab=m2}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l39 lab=a2}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -360 0 0 {name=Mnor2_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l42 lab=a2}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=Mnor2_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l45 lab=fb1}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l46 lab=a2}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l48 lab=vss}
T {same NOR for phi2} 760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mphi1_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l49 lab=a1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l51 lab=a1n}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=Mphi1_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 20 0 0 {name=l53 lab=a1}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l54 lab=a1n}
C {devices/lab_pin.sym} 20 50 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Mphi1_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l57 lab=a1n}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l59 lab=phi1}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=Mphi1_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 20 0 0 {name=l61 lab=a1n}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l62 lab=phi1}
C {devices/lab_pin.sym} 220 50 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 20 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Mphi1_match_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l66 lab=a1}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l67 lab=a1t}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 20 0 0 {name=Mphi1_match_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 20 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l70 lab=a1}
C {devices/lab_pin.sym} 420 50 0 1 {name=l71 lab=a1t}
C {devices/lab_pin.sym} 420 20 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mphi1b_p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l73 lab=a1t}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l75 lab=phi1b}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=Mphi1b_n W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 20 0 0 {name=l77 lab=a1t}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l78 lab=phi1b}
C {devices/lab_pin.sym} 620 50 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 20 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mphi2_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l81 lab=a2}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l83 lab=a2n}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=Mphi2_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 20 0 0 {name=l85 lab=a2}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l86 lab=a2n}
C {devices/lab_pin.sym} 820 50 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 20 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=Mphi2_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l89 lab=a2n}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l91 lab=phi2}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 20 0 0 {name=Mphi2_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 20 0 0 {name=l93 lab=a2n}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l94 lab=phi2}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=Mphi2_match_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l98 lab=a2}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l99 lab=a2t}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=Mphi2_match_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l102 lab=a2}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l103 lab=a2t}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=Mphi2b_p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l105 lab=a2t}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l107 lab=phi2b}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 20 0 0 {name=Mphi2b_n W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l109 lab=a2t}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l110 lab=phi2b}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l112 lab=vss}
T {phi drivers 0.5/1.0 into the NMOS switch gates, phib drivers 1.5/3.0 into the wider PMOS
gates, edges under 0.6 ns at slow-cold. The always-on transmission gate stands in
for the pre-inverter, so phib switches with phi} -40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mdelay1_1_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l113 lab=phi1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l115 lab=d11}
C {devices/lab_pin.sym} 20 300 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=Mdelay1_1_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 420 0 0 {name=l117 lab=phi1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l118 lab=d11}
C {devices/lab_pin.sym} 20 450 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Mdelay1_2_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 300 0 0 {name=l121 lab=d11}
C {devices/lab_pin.sym} 220 270 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 1 {name=l123 lab=d12}
C {devices/lab_pin.sym} 220 300 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Mdelay1_2_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 420 0 0 {name=l125 lab=d11}
C {devices/lab_pin.sym} 220 390 0 1 {name=l126 lab=d12}
C {devices/lab_pin.sym} 220 450 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mdelay1_3_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l129 lab=d12}
C {devices/lab_pin.sym} 420 270 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l131 lab=d13}
C {devices/lab_pin.sym} 420 300 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=Mdelay1_3_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 420 0 0 {name=l133 lab=d12}
C {devices/lab_pin.sym} 420 390 0 1 {name=l134 lab=d13}
C {devices/lab_pin.sym} 420 450 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 420 420 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mdelay1_4_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l137 lab=d13}
C {devices/lab_pin.sym} 620 270 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 1 {name=l139 lab=fb1}
C {devices/lab_pin.sym} 620 300 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=Mdelay1_4_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 420 0 0 {name=l141 lab=d13}
C {devices/lab_pin.sym} 620 390 0 1 {name=l142 lab=fb1}
C {devices/lab_pin.sym} 620 450 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 620 420 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Mdelay2_1_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 300 0 0 {name=l145 lab=phi2}
C {devices/lab_pin.sym} 820 270 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l147 lab=d21}
C {devices/lab_pin.sym} 820 300 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=Mdelay2_1_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 420 0 0 {name=l149 lab=phi2}
C {devices/lab_pin.sym} 820 390 0 1 {name=l150 lab=d21}
C {devices/lab_pin.sym} 820 450 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 820 420 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=Mdelay2_2_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 300 0 0 {name=l153 lab=d21}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l155 lab=d22}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=Mdelay2_2_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 420 0 0 {name=l157 lab=d21}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l158 lab=d22}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mdelay2_3_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l161 lab=d22}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l163 lab=d23}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=Mdelay2_3_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l165 lab=d22}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l166 lab=d23}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=Mdelay2_4_p W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l169 lab=d23}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l171 lab=fb2}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=Mdelay2_4_n W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l173 lab=d23}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l174 lab=fb2}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l176 lab=vss}
T {0.42/1.5 inverters, four per chain: the delay grows as L squared, about 0.8 ns a stage at
the fast-hot corner, so the gap stays above 2 ns there. Taken from the driven phase outputs, so the
gap also covers the drivers} -40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mlatch_in_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l177 lab=phi2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l178 lab=strobe_en}
C {devices/lab_pin.sym} 20 730 0 1 {name=l179 lab=lat}
C {devices/lab_pin.sym} 20 700 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=Mlatch_in_p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 820 0 0 {name=l181 lab=phi2b}
C {devices/lab_pin.sym} 20 790 0 1 {name=l182 lab=strobe_en}
C {devices/lab_pin.sym} 20 850 0 1 {name=l183 lab=lat}
C {devices/lab_pin.sym} 20 820 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=Mlatch_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 700 0 0 {name=l185 lab=lat}
C {devices/lab_pin.sym} 220 670 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 220 730 0 1 {name=l187 lab=latb}
C {devices/lab_pin.sym} 220 700 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=Mlatch_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 820 0 0 {name=l189 lab=lat}
C {devices/lab_pin.sym} 220 790 0 1 {name=l190 lab=latb}
C {devices/lab_pin.sym} 220 850 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 220 820 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=Mlatch_keep_p W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l193 lab=latb}
C {devices/lab_pin.sym} 420 670 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 420 730 0 1 {name=l195 lab=latf}
C {devices/lab_pin.sym} 420 700 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=Mlatch_keep_n W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 820 0 0 {name=l197 lab=latb}
C {devices/lab_pin.sym} 420 790 0 1 {name=l198 lab=latf}
C {devices/lab_pin.sym} 420 850 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 420 820 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=Mlatch_fb_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 700 0 0 {name=l201 lab=phi2b}
C {devices/lab_pin.sym} 620 670 0 1 {name=l202 lab=latf}
C {devices/lab_pin.sym} 620 730 0 1 {name=l203 lab=lat}
C {devices/lab_pin.sym} 620 700 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 820 0 0 {name=Mlatch_fb_p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 820 0 0 {name=l205 lab=phi2}
C {devices/lab_pin.sym} 620 790 0 1 {name=l206 lab=latf}
C {devices/lab_pin.sym} 620 850 0 1 {name=l207 lab=lat}
C {devices/lab_pin.sym} 620 820 0 1 {name=l208 lab=vdd}
T {strobe_en is taken only while phi2 is high, several ns after the edge where the logic
changes it, and held from the end of phi2. Minimum gates, weak L=1 keeper} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=Mstrobe_nor_pa W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 700 0 0 {name=l209 lab=ck}
C {devices/lab_pin.sym} 820 670 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 820 730 0 1 {name=l211 lab=m3}
C {devices/lab_pin.sym} 820 700 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 820 0 0 {name=Mstrobe_nor_pb W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 820 0 0 {name=l213 lab=latb}
C {devices/lab_pin.sym} 820 790 0 1 {name=l214 lab=m3}
C {devices/lab_pin.sym} 820 850 0 1 {name=l215 lab=m4}
C {devices/lab_pin.sym} 820 820 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 940 0 0 {name=Mstrobe_nor_pc W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 940 0 0 {name=l217 lab=phi2}
C {devices/lab_pin.sym} 820 910 0 1 {name=l218 lab=m4}
C {devices/lab_pin.sym} 820 970 0 1 {name=l219 lab=s0}
C {devices/lab_pin.sym} 820 940 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1060 0 0 {name=Mstrobe_nor_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1060 0 0 {name=l221 lab=ck}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l222 lab=s0}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 820 1060 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1060 0 0 {name=Mstrobe_nor_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1060 0 0 {name=l225 lab=latb}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l226 lab=s0}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1020 1060 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1060 0 0 {name=Mstrobe_nor_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 1060 0 0 {name=l229 lab=phi2}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l230 lab=s0}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1220 1060 0 1 {name=l232 lab=vss}
T {NOR3 of ck, phi2 and the held enable: PMOS 1.5 in a stack of three. phi2 sits next to
the output because its fall starts the strobe} 760 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=Mstrobe_pre_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l233 lab=s0}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l235 lab=s1}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 820 0 0 {name=Mstrobe_pre_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l237 lab=s0}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l238 lab=s1}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1420 820 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=Mstrobe_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l241 lab=s1}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l243 lab=strobe}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=Mstrobe_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 820 0 0 {name=l245 lab=s1}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l246 lab=strobe}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l248 lab=vss}
T {strobe driver 0.5/1.0 into one StrongARM clock, about 20 fF} 1360 880 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1340 0 0 {name=Cwire_phi1 value=10f m=1}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l249 lab=phi1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 200 1340 0 0 {name=Cwire_phi1b value=10f m=1}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l251 lab=phi1b}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 400 1340 0 0 {name=Cwire_phi2 value=10f m=1}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l253 lab=phi2}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 600 1340 0 0 {name=Cwire_phi2b value=10f m=1}
C {devices/lab_pin.sym} 600 1310 0 0 {name=l255 lab=phi2b}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 800 1340 0 0 {name=Cwire_strobe value=5f m=1}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l257 lab=strobe}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 1000 1340 0 0 {name=Cwire_ck value=3f m=1}
C {devices/lab_pin.sym} 1000 1310 0 0 {name=l259 lab=ck}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l260 lab=vss}
T {wire estimates: 10 fF on each phase, which crosses the switch array, 5 fF on strobe,
3 fF on the buffered clock} -40 1400 0 0 0.2 0.2 {}
