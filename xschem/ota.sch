v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Gate-and-bulk-driven PMOS OTA with triode CMFB} 0 -460 0 0 0.4 0.4 {}
T {Sizes are for 16.9 uA a side at code 20. Bias units: pfet_01v8 W=8 L=1 and nfet_01v8 W=2 L=2 at 4.2 uA.} 0 -420 0 0 0.25 0.25 {}
T {Each pair device has its own n-well, tied to the opposite input (bulks crossed).} 0 -395 0 0 0.25 0.25 {}
T {The CM loop: triode detector, error node z, sinks on the outputs, Miller capacitors from the outputs to z.} 0 -370 0 0 0.25 0.25 {}

T {level-shift followers} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MF1 W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=g1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide, so Vgs tracks the pair Vsg and the pole sits high} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MF2 W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=g2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {matches MF1} 140 40 0 0 0.2 0.2 {}

T {follower sinks} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 lab=g1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {three bias units, 12.7 uA: more Vgs lowers the pair's sources and their junctions} -60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS2 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 220 170 0 1 {name=l14 lab=g2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=vss}
T {matches MS1} 140 240 0 0 0.2 0.2 {}

T {tail} 400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MT W=104 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=30.16 as=30.16 pd=208.58 ps=208.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 lab=vdd}
T {6.5 bias units, 27.5 uA; Vdsat fits 0.32 V at slow-cold; 208 um2 for Gm match} 440 -260 0 0 0.2 0.2 {}

T {input pair, bulks crossed} 400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP1 W=28 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=g1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=d1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=inn}
T {56 um2 for replica offset; wider than the tail needs, so the tail and the junctions sit lower} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2 W=28 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=g2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=d2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=inp}
T {matches MP1} 640 60 0 0 0.2 0.2 {}

T {mirror inputs} 400 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MD1 W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l30 lab=d1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=r1}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {lvt and wide: low diode drop keeps the pair saturated at fs, 85 C} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MD2 W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l33 lab=d2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l34 lab=d2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 lab=r2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
T {matches MD1} 640 260 0 0 0.2 0.2 {}

T {CMFB reference triodes} 400 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MR1A W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l37 lab=vcm}
C {devices/lab_pin.sym} 420 370 0 1 {name=l38 lab=r1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
T {W/L 2.4 a device at the area of 3/2.5: half the drop, which leaves the pair 50 mV in saturation to code 63 at fs, 85 C; degenerates the lvt mirror} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MR1B W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 520 0 0 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 420 490 0 1 {name=l42 lab=r1}
C {devices/lab_pin.sym} 420 550 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 520 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR2A W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 400 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 620 370 0 1 {name=l46 lab=r2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MR2B W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 620 490 0 1 {name=l50 lab=r2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 520 0 1 {name=l52 lab=vss}

T {output mirrors} 800 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MO1 W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l54 lab=outp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l55 lab=s1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l56 lab=vss}
T {1:1 with MD1} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MO2 W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l57 lab=d2}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l59 lab=s2}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l60 lab=vss}
T {1:1 with MD2} 1040 240 0 0 0.2 0.2 {}

T {CMFB sense triodes} 800 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MC1A W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l61 lab=senp}
C {devices/lab_pin.sym} 820 370 0 1 {name=l62 lab=s1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l64 lab=vss}
T {match MR1A and MR1B} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MC1B W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 520 0 0 {name=l65 lab=senn}
C {devices/lab_pin.sym} 820 490 0 1 {name=l66 lab=s1}
C {devices/lab_pin.sym} 820 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MC2A W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l69 lab=senp}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l70 lab=s2}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MC2B W=4.2 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 520 0 0 {name=l73 lab=senn}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l74 lab=s2}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l76 lab=vss}

T {output loads} 800 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=ML1 W=65 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=18.85 as=18.85 pd=130.58 ps=130.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l77 lab=pbias}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l80 lab=vdd}
T {4.06 bias units, 25% over the mirror: the CM sink always has current to take} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=ML2 W=65 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=18.85 as=18.85 pd=130.58 ps=130.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l81 lab=pbias}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l84 lab=vdd}

T {CM detector current, from vcm} 1300 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MQ W=0.6 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l101 lab=vcm}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l102 lab=pq}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l104 lab=vss}
T {gate at vcm as TB1, TB2 and 0.3 of their W/L: 0.16 Vov across them at every corner} 1340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MPQ W=12 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l105 lab=pq}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l107 lab=pq}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l108 lab=vdd}
T {lvt: headroom for MQ at ss, -40 C, 1.62 V} 1540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -200 0 0 {name=MPA W=12 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l109 lab=pq}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l111 lab=na}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l112 lab=vdd}
T {240 um2 a device: branch match sets most of the CM offset} 1740 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=MPZ W=12 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l113 lab=pq}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l115 lab=z}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l116 lab=vdd}
T {matches MPA} 1940 -160 0 0 0.2 0.2 {}
T {CM detector: triodes on the outputs against triodes on vcm} 1300 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MA W=12 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l117 lab=na}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l118 lab=na}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l119 lab=ta}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l120 lab=vss}
T {diode; 36 um2 keeps the na pole 5x above the loop's unity gain} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MB W=12 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l121 lab=na}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l122 lab=z}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l123 lab=tb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l124 lab=vss}
T {matches MA; drives z} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=TA1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l125 lab=senp}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l126 lab=ta}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l128 lab=vss}
T {triode, as TB1} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=TA2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l129 lab=senn}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l130 lab=ta}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l132 lab=vss}
T {triode, as TB1} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=TB1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l134 lab=tb}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l136 lab=vss}
T {16 um2 for matching; Vds near 0.16 Vov} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=TB2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l138 lab=tb}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l140 lab=vss}
T {matches TB1} 1940 240 0 0 0.2 0.2 {}
T {CM sinks and Miller capacitors} 1300 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MK1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l141 lab=z}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l142 lab=outp}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l144 lab=vss}
T {3 uA at code 20, above 100 uA with z high: pulls a node off the rail} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MK2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l145 lab=z}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l146 lab=outn}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l148 lab=vss}
T {matches MK1} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=CC1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l149 lab=outp}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l150 lab=z}
T {0.2 pF a side: splits the z and output poles} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=CC2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l151 lab=outn}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l152 lab=z}
T {matches CC1} 1940 440 0 0 0.2 0.2 {}

C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -120 -300 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -120 -270 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=senp}
C {devices/ipin.sym} -200 -210 0 0 {name=p6 lab=senn}
C {devices/ipin.sym} -200 -180 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -200 -150 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} -200 -120 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -120 -240 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -120 -210 0 0 {name=p11 lab=vss}
