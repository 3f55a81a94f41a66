* ==============================================================================
* filter_core.spice  Third-order elliptic OTA-C ladder
* ==============================================================================
* Integrating nodes V1 (v1p, v1n), VL (vlp, vln) and V3 (outp, outn). The sense
* nets of each node's OTAs are ports so that the cmfb bench can break the loops.
* Capacitors are trimmed so that the replica balances the switched capacitors
* at typical near code 20 in both modes (Recorded runs, Sec. 37, extracted OTA
* halves). Every capacitor is 1.3% smaller than on the whole OTA, 3% less
* for the first drawing of the halves and 1.8% back for the second.

.subckt filter_core inp inn outp outn v1p v1n vlp vln s1p s1n slp sln s3p s3n
+ vcm pbias nbias full vdd vss

* ------------------------------------------------------------------------------
* OTAs
* ------------------------------------------------------------------------------
* The input drives two OTAs, each taking one side of it against vcm. Each then
* sees half the input's swing, as the inner OTAs do, and the input stage's
* third harmonic falls by 12 dB (Recorded runs, Sec. 17).
xa1a inp vcm v1p v1n s1p s1n vcm pbias nbias full vdd vss ota
xa1b vcm inn v1p v1n s1p s1n vcm pbias nbias full vdd vss ota

* V1 termination
xa2 v1n v1p v1p v1n s1p s1n vcm pbias nbias full vdd vss ota

* gyrator for L2
xa3 vln vlp v1p v1n s1p s1n vcm pbias nbias full vdd vss ota
xa4 v1p v1n vlp vln slp sln vcm pbias nbias full vdd vss ota
xa5 outn outp vlp vln slp sln vcm pbias nbias full vdd vss ota

* V3 and its termination
xa6 vlp vln outp outn s3p s3n vcm pbias nbias full vdd vss ota
xa7 outn outp outp outn s3p s3n vcm pbias nbias full vdd vss ota

* ------------------------------------------------------------------------------
* Negative conductance
* ------------------------------------------------------------------------------
* One cell for each OTA output on the terminated nodes. VL has none, because
* its loss offsets the OTAs' excess phase. In the 500 kHz mode every OTA's
* output conductance halves with its Gm, so half the cells go off with nbh.
xg1 v1p v1n nbias vss gneg
xg1b v1p v1n nbh vss gneg
xg2 v1p v1n nbias vss gneg
xg3 v1p v1n nbh vss gneg
xg6 outp outn nbias vss gneg
xg7 outp outn nbh vss gneg

* At 500 kHz the OTAs' excess phase is half as large against the cut-off, so
* VL is lossier than at 1 MHz. One cell on VL, on only in that mode, makes up
* for it (0.3% of cut-off and 0.03 dB of ripple between the modes at code 20).
xgl vlp vln nbw vss gneg

* switched tail bias of the mode's cells
xnbpass nbias full nbh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbdown nbh fullb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwpass nbias fullb nbw vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwdown nbw full vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xfullp fullb full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xfulln fullb full vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Capacitors, cap_mim_m3_1, 2 fF/um2 on (w + 0.15)(l + 0.15)
* ------------------------------------------------------------------------------
* Floating capacitors are two halves with opposite bottom plates.
* C1, 8.40 pF. Each OTA output adds 0.33 pF a side of Miller capacitor and CM
* detector gate, which the sizes allow for. V1 carries four OTA outputs and
* V3 two.
xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1 w=45.67 l=45.67 m=1
xc1b v1n v1p sky130_fd_pr__cap_mim_m3_1 w=45.67 l=45.67 m=1

* C_L, 5.27 pF floating plus 0.81 pF a side to ground for the CM loop of VL
xcla vlp vln sky130_fd_pr__cap_mim_m3_1 w=36.15 l=36.15 m=1
xclb vln vlp sky130_fd_pr__cap_mim_m3_1 w=36.15 l=36.15 m=1
xclgp vlp vss sky130_fd_pr__cap_mim_m3_1 w=20.02 l=20.02 m=1
xclgn vln vss sky130_fd_pr__cap_mim_m3_1 w=20.02 l=20.02 m=1

* C3, 8.56 pF
xc3a outp outn sky130_fd_pr__cap_mim_m3_1 w=46.12 l=46.12 m=1
xc3b outn outp sky130_fd_pr__cap_mim_m3_1 w=46.12 l=46.12 m=1

* bridge C2, 2 x 0.61 pF a side
xcbp v1p outp sky130_fd_pr__cap_mim_m3_1 w=24.52 l=24.52 m=1
xcbn outn v1n sky130_fd_pr__cap_mim_m3_1 w=24.52 l=24.52 m=1

* ------------------------------------------------------------------------------
* Well diodes
* ------------------------------------------------------------------------------
* One for each OTA input, standing for the two halves' pair wells on it (each
* drawn 94.28 um2 with a perimeter of 40.34 um). Each OTA's wells sit on its
* two inputs.
dw1p vss inp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw1n vss inn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw1cp vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw1cn vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw2p vss v1n sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw2n vss v1p sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw3p vss vln sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw3n vss vlp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw4p vss v1p sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw4n vss v1n sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw5p vss outn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw5n vss outp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw6p vss vlp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw6n vss vln sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw7p vss outn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dw7n vss outp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
cw1p v1p vss 20f
cw1n v1n vss 20f
cwlp vlp vss 20f
cwln vln vss 20f
cw3p outp vss 20f
cw3n outn vss 20f

.ends filter_core
