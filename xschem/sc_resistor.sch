v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_resistor  Two switched MIM halves of opposite orientation} -400 -560 0 0 0.5 0.5 {}
T {Half A: top plate to ap in phi1, to bn in phi2} -40 -420 0 0 0.3 0.3 {}
T {Half B: top plate to an in q1, to bp in q2; q1, q2 are phi1, phi2 in the 1 MHz mode and held low in the 500 kHz mode} 660 -420 0 0 0.3 0.3 {}
T {Parasitic estimates} -40 300 0 0 0.3 0.3 {}
T {lvt gates: PMOS 10/0.35 gives about 0.8 kohm at 1.2 V slow-cold, so each 4.9 pF half
has a time constant near 10 ns. NMOS 4/0.15 as in the chopper} -40 -500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=phi1}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=phi1b}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=phi2}
C {devices/ipin.sym} -200 -20 0 0 {name=p8 lab=phi2b}
C {devices/ipin.sym} -200 20 0 0 {name=p13 lab=q1}
C {devices/ipin.sym} -200 60 0 0 {name=p14 lab=q1b}
C {devices/ipin.sym} -200 100 0 0 {name=p15 lab=q2}
C {devices/ipin.sym} -200 140 0 0 {name=p16 lab=q2b}
C {devices/iopin.sym} -300 20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=Ma_top_phi1_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=phi1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=ap}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=topa}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=Ma_top_phi1_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=phi1b}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l6 lab=ap}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=topa}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=Ma_bottom_phi1_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l9 lab=phi1}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l10 lab=an}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 lab=bota}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=Ma_bottom_phi1_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l13 lab=phi1b}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l14 lab=an}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l15 lab=bota}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Ma_top_phi2_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 lab=phi2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l18 lab=bn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=topa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Ma_top_phi2_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 lab=phi2b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l22 lab=bn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l23 lab=topa}
C {devices/lab_pin.sym} 220 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=Ma_bottom_phi2_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l25 lab=phi2}
C {devices/lab_pin.sym} 20 120 0 1 {name=l26 lab=bp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l27 lab=bota}
C {devices/lab_pin.sym} 20 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=Ma_bottom_phi2_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 150 0 0 {name=l29 lab=phi2b}
C {devices/lab_pin.sym} 220 120 0 1 {name=l30 lab=bp}
C {devices/lab_pin.sym} 220 180 0 1 {name=l31 lab=bota}
C {devices/lab_pin.sym} 220 150 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -100 0 0 {name=Ca[3:0] model=cap_mim_m3_1 W=24.66 L=24.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l33 lab=topa}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l34 lab=bota}
T {four 1.23 pF squares, (24.66 + 0.15) um squared at 2 fF/um2;
c0 is the top plate, c1 the met3 bottom plate} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=Mb_top_phi1_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l35 lab=q1}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l36 lab=an}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l37 lab=topb}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=Mb_top_phi1_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l39 lab=q1b}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l40 lab=an}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l41 lab=topb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -150 0 0 {name=Mb_bottom_phi1_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l43 lab=q1}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l44 lab=ap}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l45 lab=botb}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=Mb_bottom_phi1_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l47 lab=q1b}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l48 lab=ap}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l49 lab=botb}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=Mb_top_phi2_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l51 lab=q2}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l52 lab=bp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l53 lab=topb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mb_top_phi2_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l55 lab=q2b}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l56 lab=bp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l57 lab=topb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=Mb_bottom_phi2_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 150 0 0 {name=l59 lab=q2}
C {devices/lab_pin.sym} 720 120 0 1 {name=l60 lab=bn}
C {devices/lab_pin.sym} 720 180 0 1 {name=l61 lab=botb}
C {devices/lab_pin.sym} 720 150 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=Mb_bottom_phi2_p W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 150 0 0 {name=l63 lab=q2b}
C {devices/lab_pin.sym} 920 120 0 1 {name=l64 lab=bn}
C {devices/lab_pin.sym} 920 180 0 1 {name=l65 lab=botb}
C {devices/lab_pin.sym} 920 150 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -100 0 0 {name=Cb[3:0] model=cap_mim_m3_1 W=24.66 L=24.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -130 0 1 {name=l67 lab=topb}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l68 lab=botb}
T {same four squares as half A} 1100 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 380 0 0 {name=Cbottom_a value=50f m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l69 lab=bota}
C {devices/lab_pin.sym} 0 410 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 200 380 0 0 {name=Cbottom_b value=50f m=1}
C {devices/lab_pin.sym} 200 350 0 0 {name=l71 lab=botb}
C {devices/lab_pin.sym} 200 410 0 0 {name=l72 lab=vss}
T {bottom plate to substrate estimate: 2500 um2 of met3 at 12.4 aF/um2 plus 400 um of edge at 41 aF/um} -40 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 380 0 0 {name=Cwire_topa value=5f m=1}
C {devices/lab_pin.sym} 400 350 0 0 {name=l73 lab=topa}
C {devices/lab_pin.sym} 400 410 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 600 380 0 0 {name=Cwire_topb value=5f m=1}
C {devices/lab_pin.sym} 600 350 0 0 {name=l75 lab=topb}
C {devices/lab_pin.sym} 600 410 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 800 380 0 0 {name=Cwire_ap value=5f m=1}
C {devices/lab_pin.sym} 800 350 0 0 {name=l77 lab=ap}
C {devices/lab_pin.sym} 800 410 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1000 380 0 0 {name=Cwire_an value=5f m=1}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l79 lab=an}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1200 380 0 0 {name=Cwire_bp value=5f m=1}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l81 lab=bp}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1400 380 0 0 {name=Cwire_bn value=5f m=1}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l83 lab=bn}
C {devices/lab_pin.sym} 1400 410 0 0 {name=l84 lab=vss}
T {wire estimates, 5 fF: top-plate straps and the four signal nets} 360 470 0 0 0.2 0.2 {}
