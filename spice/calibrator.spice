* ==============================================================================
* calibrator.spice  Replica OTA against a switched-capacitor resistor
* ==============================================================================
* The replica reads the reference at refp, refn, which carry no current, and the
* switched capacitors charge from frefp, frefn. The replica's output current
* and the switched capacitors meet on the hold capacitor (hp, hn), which the
* comparator reads at the end of phi2. cmp is high when the replica's Gm is
* above f C_sc with chop low. With full low (500 kHz mode) the replica runs on
* one half of each OTA, C_sc on its half A and C_h on half its capacitance, so
* the balance falls to half the Gm and the hold node settles as at 1 MHz.

.subckt calibrator refp refn frefp frefn clk chop strobe_en cmp vcm pbias nbias
+ full vdd vss

* ------------------------------------------------------------------------------
* Reference choppers
* ------------------------------------------------------------------------------
xinvchop chop vss vss vdd vdd chopb sky130_fd_sc_hd__inv_2
xchsense refp refn rp rn chop chopb vdd vss chopper
xchforce frefp frefn fp fn chop chopb vdd vss chopper

* ------------------------------------------------------------------------------
* Replica and its wells
* ------------------------------------------------------------------------------
* Two OTAs each take half the reference against vcm, so each sees 125 mV and
* the large-signal term of the balance falls to a quarter of one OTA at 250 mV.
xrepa rp vcm hp hn hp hn vcm pbias nbias full vdd vss ota
xrepb vcm rn hp hn hp hn vcm pbias nbias full vdd vss ota
dwrap vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwran vss rp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwrbp vss rn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwrbn vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68

* ------------------------------------------------------------------------------
* Switched-capacitor resistor and hold capacitor
* ------------------------------------------------------------------------------
xsc fp fn hp hn phi1 phi1b phi2 phi2b q1 q1b q2 q2b vdd vss sc_resistor

* Half B's phases, held off in the 500 kHz mode. Both halves of C_sc charge in
* phi1 and dump in phi2, so half A alone gives exactly half the conductance.
xnq1 phi1 full vss vss vdd vdd q1b sky130_fd_sc_hd__nand2_2
xiq1 q1b vss vss vdd vdd q1 sky130_fd_sc_hd__inv_2
xnq2 phi2 full vss vss vdd vdd q2b sky130_fd_sc_hd__nand2_2
xiq2 q2b vss vss vdd vdd q2 sky130_fd_sc_hd__inv_2

* C_h, 20 pF as four 5 pF quarters, pairs with opposite bottom plates. The
* second pair hangs on switches that open in the 500 kHz mode, so C_h halves
* with C_sc and each dump moves the hold voltage as far as at 1 MHz.
xcha hp hn sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xchb hn hp sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xchc hp tc sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xchd hn td sky130_fd_pr__cap_mim_m3_1 w=49.71 l=49.71 m=1
xinvfull full vss vss vdd vdd fullb sky130_fd_sc_hd__inv_2

* as the switched capacitors' switches: about 0.8 kohm, 4 ns on 5 pF
xswcn tc full hn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xswcp tc fullb hn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdn td full hp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xswdp td fullb hp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Comparator and its clocks
* ------------------------------------------------------------------------------
xphases clk strobe_en phi1 phi1b phi2 phi2b strobe vdd vss clock_phases
xcomp hp hn strobe cmp cmpb vdd vss strongarm

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
cwrp rp vss 10f
cwrn rn vss 10f
cwfp fp vss 20f
cwfn fn vss 20f
cwhp hp vss 30f
cwhn hn vss 30f

.ends calibrator
