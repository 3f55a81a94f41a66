* ==============================================================================
* calibrator.spice  Replica OTA against a switched-capacitor resistor
* ==============================================================================
* The replica reads the reference at refp, refn, which carry no current, and the
* switched capacitors charge from frefp, frefn. The replica's output current
* and the switched capacitors meet on the hold capacitor (hp, hn), which the
* comparator reads at the end of phi2. cmp is high when the replica's Gm is
* above f C_sc with chop low.

.subckt calibrator refp refn frefp frefn clk chop strobe_en cmp vcm pbias nbias
+ vdd vss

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
xrepa rp vcm hp hn hp hn vcm pbias nbias vdd vss ota
xrepb vcm rn hp hn hp hn vcm pbias nbias vdd vss ota
dwrap vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dwran vss rp sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dwrbp vss rn sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dwrbn vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5

* ------------------------------------------------------------------------------
* Switched-capacitor resistor and hold capacitor
* ------------------------------------------------------------------------------
xsc fp fn hp hn phi1 phi1b phi2 phi2b vdd vss sc_resistor

* C_h, 20 pF in two halves with opposite bottom plates
xcha hp hn sky130_fd_pr__cap_mim_m3_1 w=70.36 l=70.36 m=1
xchb hn hp sky130_fd_pr__cap_mim_m3_1 w=70.36 l=70.36 m=1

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
