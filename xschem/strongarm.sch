v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm  NMOS StrongARM latch with NAND SR latch} -400 -420 0 0 0.5 0.5 {}
T {StrongARM, evaluates while clk is high} -240 -300 0 0 0.3 0.3 {}
T {SR latch, holds while clk is low} 860 -300 0 0 0.3 0.3 {}
T {Output buffers} 860 290 0 0 0.3 0.3 {}
T {Wire estimates} -240 460 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -250 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -210 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -170 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -330 -250 0 0 {name=p4 lab=q}
C {devices/opin.sym} -330 -210 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -430 -120 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -430 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mtail W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 300 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 220 270 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 lab=vss}
T {tail 1/0.5, weak so the pair integrates before the latch fires} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Minp W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=dp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=Minn W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 150 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 420 120 0 1 {name=l10 lab=dn}
C {devices/lab_pin.sym} 420 180 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 150 0 1 {name=l12 lab=vss}
T {input pair 8/0.5: 4 um2 gives about 2.5 mV rms offset} -60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mlatch_np W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=xn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=xp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=dp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mlatch_nn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=xp}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 lab=xn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mlatch_pp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l23 lab=xp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=Mlatch_pn W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l27 lab=xn}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l28 lab=vdd}
T {cross pairs 2/0.15, minimum length for fast regeneration} 100 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=Mreset_xp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l31 lab=xp}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=Mreset_dp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 0 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -180 30 0 1 {name=l35 lab=dp}
C {devices/lab_pin.sym} -180 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=Mreset_xn W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l39 lab=xn}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mreset_dn W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l43 lab=dn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l44 lab=vdd}
T {precharge 1/0.15: resets all four nodes well within the low half of clk} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=Mq_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l45 lab=zp}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l47 lab=q}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=Mq_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l49 lab=qb}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l51 lab=q}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mq_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l53 lab=zp}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l54 lab=q}
C {devices/lab_pin.sym} 920 30 0 1 {name=l55 lab=nq}
C {devices/lab_pin.sym} 920 0 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=Mq_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 150 0 0 {name=l57 lab=qb}
C {devices/lab_pin.sym} 920 120 0 1 {name=l58 lab=nq}
C {devices/lab_pin.sym} 920 180 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=Mqb_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l61 lab=zn}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l63 lab=qb}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=Mqb_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l67 lab=qb}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mqb_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l69 lab=zn}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l70 lab=qb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l71 lab=nqb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=Mqb_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l74 lab=nqb}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l76 lab=vss}
T {NAND gates 1/0.15: light, equal loads on xp and xn} 860 240 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 540 0 0 {name=Cwire_xp value=15f m=1}
C {devices/lab_pin.sym} -200 510 0 0 {name=l77 lab=xp}
C {devices/lab_pin.sym} -200 570 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 0 540 0 0 {name=Cwire_xn value=15f m=1}
C {devices/lab_pin.sym} 0 510 0 0 {name=l79 lab=xn}
C {devices/lab_pin.sym} 0 570 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 200 540 0 0 {name=Cwire_q value=5f m=1}
C {devices/lab_pin.sym} 200 510 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 200 570 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 400 540 0 0 {name=Cwire_qb value=5f m=1}
C {devices/lab_pin.sym} 400 510 0 0 {name=l83 lab=qb}
C {devices/lab_pin.sym} 400 570 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 600 540 0 0 {name=Cwire_clk value=5f m=1}
C {devices/lab_pin.sym} 600 510 0 0 {name=l85 lab=clk}
C {devices/lab_pin.sym} 600 570 0 0 {name=l86 lab=vss}
T {estimated loads: 15 fF on each latch node (junctions, buffer gates and wire), 5 fF on the clock and the outputs to the logic.
With 2 fF the latch regenerated faster than the chip transient resolves, and the simulated decision went wrong} -240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=Mbuffer_xp1_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 350 0 0 {name=l87 lab=xp}
C {devices/lab_pin.sym} 920 320 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 920 380 0 1 {name=l89 lab=yp}
C {devices/lab_pin.sym} 920 350 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 470 0 0 {name=Mbuffer_xp1_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 470 0 0 {name=l91 lab=xp}
C {devices/lab_pin.sym} 920 440 0 1 {name=l92 lab=yp}
C {devices/lab_pin.sym} 920 500 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 920 470 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 350 0 0 {name=Mbuffer_xp2_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l95 lab=yp}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l97 lab=zp}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 470 0 0 {name=Mbuffer_xp2_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l99 lab=yp}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l100 lab=zp}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=Mbuffer_xn1_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l103 lab=xn}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l105 lab=yn}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 470 0 0 {name=Mbuffer_xn1_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 470 0 0 {name=l107 lab=xn}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l108 lab=yn}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 350 0 0 {name=Mbuffer_xn2_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l111 lab=yn}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l113 lab=zn}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 470 0 0 {name=Mbuffer_xn2_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l115 lab=yn}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l116 lab=zn}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l118 lab=vss}
T {Buffer both latch nodes: the NAND inputs load them by an amount that depends on the
held state, which showed as a memory offset above 1 mV. Minimum first stage, both start low} 860 540 0 0 0.2 0.2 {}
