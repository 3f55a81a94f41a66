v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_half.sch  Half of the gate-and-bulk-driven PMOS OTA, with its switch} 0 -460 0 0 0.4 0.4 {}
T {spice/ota.spice places two; en low turns this half off (tail, loads, followers, mirrors, CM loop): Gm halves at the same current density.} 0 -440 0 0 0.25 0.25 {}
T {Every device is half its width in the whole OTA of two halves: 8.45 uA a side at code 20. Bias units: pfet_01v8 W=8 L=1 and nfet_01v8 W=2 L=2 at 4.2 uA.} 0 -420 0 0 0.25 0.25 {}
T {Each pair device has its own n-well, tied to the opposite input (bulks crossed).} 0 -395 0 0 0.25 0.25 {}
T {The CM loop: triode detector, error node z, sinks on the outputs, Miller capacitors from the outputs to z.} 0 -370 0 0 0.25 0.25 {}

T {level-shift followers} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MF1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=g1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide, so Vgs tracks the pair Vsg and the pole sits high} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MF2 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=g2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {matches MF1} 140 40 0 0 0.2 0.2 {}

T {follower sinks} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1 W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 lab=g1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {1.5 bias units, 6.35 uA: more Vgs lowers the pair's sources and their junctions} -60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS2 W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 220 170 0 1 {name=l14 lab=g2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=vss}
T {matches MS1} 140 240 0 0 0.2 0.2 {}

T {tail} 400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MT W=52 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=15.08 as=15.08 pd=104.58 ps=104.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 lab=vdd}
T {3.25 bias units, 13.8 uA; Vdsat fits 0.32 V at slow-cold; 104 um2, twice that in the OTA, for Gm match} 440 -260 0 0 0.2 0.2 {}

T {input pair, bulks crossed} 400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP1 W=14 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=g1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=d1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=inn}
T {28 um2, 56 um2 in the OTA, for replica offset; wider than the tail needs, so the tail and the junctions sit lower} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2 W=14 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=g2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=d2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=inp}
T {matches MP1} 640 60 0 0 0.2 0.2 {}

T {mirror inputs} 400 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MD1 W=24 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l30 lab=d1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=r1}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {lvt and wide: low diode drop keeps the pair saturated at fs, 85 C} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MD2 W=24 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l33 lab=d2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l34 lab=d2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 lab=r2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
T {matches MD1} 640 260 0 0 0.2 0.2 {}

T {CMFB reference triodes} 400 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MR1A W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l37 lab=vcm}
C {devices/lab_pin.sym} 420 370 0 1 {name=l38 lab=r1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
T {W/L 2.4 a device at the area of 3/2.5: half the drop, which leaves the pair 50 mV in saturation to code 63 at fs, 85 C; degenerates the lvt mirror} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MR1B W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 520 0 0 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 420 490 0 1 {name=l42 lab=r1}
C {devices/lab_pin.sym} 420 550 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 520 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR2A W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 400 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 620 370 0 1 {name=l46 lab=r2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MR2B W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 620 490 0 1 {name=l50 lab=r2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 520 0 1 {name=l52 lab=vss}

T {output mirrors} 800 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MO1 W=24 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l54 lab=outp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l55 lab=s1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l56 lab=vss}
T {1:1 with MD1} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MO2 W=24 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l57 lab=d2}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l59 lab=s2}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l60 lab=vss}
T {1:1 with MD2} 1040 240 0 0 0.2 0.2 {}

T {CMFB sense triodes} 800 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MC1A W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l61 lab=senp}
C {devices/lab_pin.sym} 820 370 0 1 {name=l62 lab=s1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l64 lab=vss}
T {match MR1A and MR1B} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MC1B W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 520 0 0 {name=l65 lab=senn}
C {devices/lab_pin.sym} 820 490 0 1 {name=l66 lab=s1}
C {devices/lab_pin.sym} 820 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MC2A W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l69 lab=senp}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l70 lab=s2}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MC2B W=2.1 L=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 520 0 0 {name=l73 lab=senn}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l74 lab=s2}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l76 lab=vss}

T {output loads} 800 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=ML1 W=32.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=9.425 as=9.425 pd=65.58 ps=65.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l80 lab=vdd}
T {2.03 bias units, 25% over the mirror: the CM sink always has current to take} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=ML2 W=32.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=9.425 as=9.425 pd=65.58 ps=65.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l84 lab=vdd}

T {CM detector current, from vcm} 1300 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MQA W=0.6 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l101 lab=vcm}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l102 lab=pq}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l103 lab=mq}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MQB W=0.6 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l153 lab=vcm}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l154 lab=mq}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l155 lab=sq}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l156 lab=vss}
T {gate at vcm as TB1, TB2 and 0.3 of their W/L; two in series, each as the whole OTA's one, since the kit bins L to 20: 0.16 Vov across them at every corner} 1340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MPQ W=6 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l105 lab=pq}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l107 lab=pq}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l108 lab=vdd}
T {lvt: headroom for MQ at ss, -40 C, 1.62 V} 1540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -200 0 0 {name=MPA W=6 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l109 lab=pq}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l111 lab=na}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l112 lab=vdd}
T {120 um2 a device, two in the OTA: branch match sets most of the CM offset} 1740 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=MPZ W=6 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l113 lab=pq}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l115 lab=z}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l116 lab=vdd}
T {matches MPA} 1940 -160 0 0 0.2 0.2 {}
T {CM detector: triodes on the outputs against triodes on vcm} 1300 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MA W=6 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l117 lab=na}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l118 lab=na}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l119 lab=ta}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l120 lab=vss}
T {diode; 18 um2 a half keeps the na pole 5x above the loop's unity gain} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MB W=6 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l121 lab=na}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l122 lab=z}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l123 lab=tb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l124 lab=vss}
T {matches MA; drives z} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=TA1 W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l125 lab=senp}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l126 lab=ta}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l128 lab=vss}
T {triode, as TB1} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=TA2 W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l129 lab=senn}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l130 lab=ta}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l132 lab=vss}
T {triode, as TB1} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=TB1 W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l134 lab=tb}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l136 lab=vss}
T {8 um2 a half for matching; Vds near 0.16 Vov} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=TB2 W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l138 lab=tb}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l140 lab=vss}
T {matches TB1} 1940 240 0 0 0.2 0.2 {}
T {CM sinks and Miller capacitors} 1300 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MK1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l141 lab=z}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l142 lab=outp}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l143 lab=sk}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l144 lab=vss}
T {1.5 uA at code 20, above 50 uA with z high: pulls a node off the rail} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MK2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l145 lab=z}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l146 lab=outn}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l147 lab=sk}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l148 lab=vss}
T {matches MK1} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=CC1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l149 lab=outp}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l150 lab=z}
T {0.1 pF a side, 0.2 pF in the OTA: splits the z and output poles} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=CC2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l151 lab=outn}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l152 lab=z}
T {matches CC1} 1940 440 0 0 0.2 0.2 {}

T {half switch: local bias gates, CM-loop current and error node} 0 640 0 0 0.3 0.3 {}
T {pb and nb carry no DC current; every switched net is a common-mode net, so the switches' noise does not reach the difference} 0 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MXP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 760 0 0 {name=l201 lab=enb}
C {devices/lab_pin.sym} 20 730 0 1 {name=l202 lab=pbias}
C {devices/lab_pin.sym} 20 790 0 1 {name=l203 lab=pb}
C {devices/lab_pin.sym} 20 760 0 1 {name=l204 lab=vdd}
T {passes pbias to tail and loads; L 0.5 keeps the off leakage into pbias low at 85 C} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=MXPU W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 760 0 0 {name=l205 lab=en}
C {devices/lab_pin.sym} 220 730 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 220 790 0 1 {name=l207 lab=pb}
C {devices/lab_pin.sym} 220 760 0 1 {name=l208 lab=vdd}
T {off: pb to vdd, tail and loads off} 140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MXN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 760 0 0 {name=l209 lab=en}
C {devices/lab_pin.sym} 420 730 0 1 {name=l210 lab=nbias}
C {devices/lab_pin.sym} 420 790 0 1 {name=l211 lab=nb}
C {devices/lab_pin.sym} 420 760 0 1 {name=l212 lab=vss}
T {passes nbias to the follower sinks} 340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MXND W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 760 0 0 {name=l213 lab=enb}
C {devices/lab_pin.sym} 620 730 0 1 {name=l214 lab=nb}
C {devices/lab_pin.sym} 620 790 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 620 760 0 1 {name=l216 lab=vss}
T {off: nb to vss, followers off} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MXPN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 980 0 0 {name=l233 lab=en}
C {devices/lab_pin.sym} 20 950 0 1 {name=l234 lab=pbias}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l235 lab=pb}
C {devices/lab_pin.sym} 20 980 0 1 {name=l236 lab=vss}
T {with MXP a transmission gate: at code 63 pbias sits 0.6 V above ground, where the PMOS alone let the pull-up's leakage lift pb by 40 mV} -60 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 980 0 0 {name=MXNP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 980 0 0 {name=l237 lab=enb}
C {devices/lab_pin.sym} 420 950 0 1 {name=l238 lab=nb}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l239 lab=nbias}
C {devices/lab_pin.sym} 420 980 0 1 {name=l240 lab=vdd}
T {with MXN a transmission gate, for nbias near 0.9 V at 1.62 V and -40 C} 340 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=MXQ W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 760 0 0 {name=l217 lab=en}
C {devices/lab_pin.sym} 820 730 0 1 {name=l218 lab=sq}
C {devices/lab_pin.sym} 820 790 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 820 760 0 1 {name=l220 lab=vss}
T {in MQ's source: a few mV under its 1 uA; off, the CM loop's mirrors carry nothing} 740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=MXK W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 760 0 0 {name=l221 lab=en}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l222 lab=sk}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l224 lab=vss}
T {CM sinks' sources: off, the sinks take nothing from the shared outputs; 15 mV at 50 uA} 940 870 0 0 0.2 0.2 {}
T {z is a port: the two halves share it, so the off half's Miller capacitors stay on the loop and its phase margin holds in the 500 kHz mode} 940 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 760 0 0 {name=MXIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l225 lab=en}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l227 lab=enb}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=MXIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l229 lab=en}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l230 lab=enb}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l232 lab=vss}
T {inverter: enb for the switches, so that one pin turns the half off; a static net, any size} 1140 830 0 0 0.2 0.2 {}
T {The mirrors MD, MO need no switch: with the tail off their diodes carry only leakage.} 0 1080 0 0 0.2 0.2 {}

C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -120 -300 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -120 -270 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=senp}
C {devices/ipin.sym} -200 -210 0 0 {name=p6 lab=senn}
C {devices/ipin.sym} -200 -180 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -200 -150 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} -200 -120 0 0 {name=p9 lab=nbias}
C {devices/ipin.sym} -200 -90 0 0 {name=p12 lab=en}
C {devices/iopin.sym} -120 -180 0 0 {name=p13 lab=z}
C {devices/iopin.sym} -120 -240 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -120 -210 0 0 {name=p11 lab=vss}
