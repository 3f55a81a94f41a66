* ==============================================================================
* filter_core.spice  Third-order elliptic OTA-C ladder
* ==============================================================================
* Integrating nodes V1 (v1p, v1n), VL (vlp, vln) and V3 (outp, outn). The sense
* nets of each node's OTAs are ports so that the cmfb bench can break the loops.
* Capacitors are trimmed so that the replica balances the switched capacitors
* at typical near code 21, where the chip bench puts the calibrated cut-off at
* +0.13% (Recorded runs, Sec. 22, extracted OTA).

.subckt filter_core inp inn outp outn v1p v1n vlp vln s1p s1n slp sln s3p s3n
+ vcm pbias nbias vdd vss

* ------------------------------------------------------------------------------
* OTAs
* ------------------------------------------------------------------------------
* The input drives two OTAs, each taking one side of it against vcm. Each then
* sees half the input's swing, as the inner OTAs do, and the input stage's
* third harmonic falls by 12 dB (Recorded runs, Sec. 17).
xa1a inp vcm v1p v1n s1p s1n vcm pbias nbias vdd vss ota
xa1b vcm inn v1p v1n s1p s1n vcm pbias nbias vdd vss ota

* V1 termination
xa2 v1n v1p v1p v1n s1p s1n vcm pbias nbias vdd vss ota

* gyrator for L2
xa3 vln vlp v1p v1n s1p s1n vcm pbias nbias vdd vss ota
xa4 v1p v1n vlp vln slp sln vcm pbias nbias vdd vss ota
xa5 outn outp vlp vln slp sln vcm pbias nbias vdd vss ota

* V3 and its termination
xa6 vlp vln outp outn s3p s3n vcm pbias nbias vdd vss ota
xa7 outn outp outp outn s3p s3n vcm pbias nbias vdd vss ota

* ------------------------------------------------------------------------------
* Negative conductance
* ------------------------------------------------------------------------------
* One cell for each OTA output on the terminated nodes. VL has none, because
* its loss offsets the OTAs' excess phase.
xg1 v1p v1n nbias vss gneg
xg1b v1p v1n nbias vss gneg
xg2 v1p v1n nbias vss gneg
xg3 v1p v1n nbias vss gneg
xg6 outp outn nbias vss gneg
xg7 outp outn nbias vss gneg

* ------------------------------------------------------------------------------
* Capacitors, cap_mim_m3_1, 2 fF/um2 on (w + 0.15)(l + 0.15)
* ------------------------------------------------------------------------------
* Floating capacitors are two halves with opposite bottom plates.
* C1, 8.50 pF. Each OTA output adds 0.33 pF a side of Miller capacitor and CM
* detector gate, which the sizes allow for. V1 carries four OTA outputs and
* V3 two.
xc1a v1p v1n sky130_fd_pr__cap_mim_m3_1 w=45.96 l=45.96 m=1
xc1b v1n v1p sky130_fd_pr__cap_mim_m3_1 w=45.96 l=45.96 m=1

* C_L, 5.34 pF floating plus 0.82 pF a side to ground for the CM loop of VL
xcla vlp vln sky130_fd_pr__cap_mim_m3_1 w=36.38 l=36.38 m=1
xclb vln vlp sky130_fd_pr__cap_mim_m3_1 w=36.38 l=36.38 m=1
xclgp vlp vss sky130_fd_pr__cap_mim_m3_1 w=20.15 l=20.15 m=1
xclgn vln vss sky130_fd_pr__cap_mim_m3_1 w=20.15 l=20.15 m=1

* C3, 8.67 pF
xc3a outp outn sky130_fd_pr__cap_mim_m3_1 w=46.41 l=46.41 m=1
xc3b outn outp sky130_fd_pr__cap_mim_m3_1 w=46.41 l=46.41 m=1

* bridge C2, 2 x 0.62 pF a side
xcbp v1p outp sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68 m=1
xcbn outn v1n sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68 m=1

* ------------------------------------------------------------------------------
* Well diodes
* ------------------------------------------------------------------------------
* One per driven pair well, sized from the drawn well (area 127.99 um2,
* perimeter 49.50 um). Each OTA's wells sit on its two inputs.
dw1p vss inp sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw1n vss inn sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw1cp vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw1cn vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw2p vss v1n sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw2n vss v1p sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw3p vss vln sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw3n vss vlp sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw4p vss v1p sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw4n vss v1n sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw5p vss outn sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw5n vss outp sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw6p vss vlp sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw6n vss vln sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw7p vss outn sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5
dw7n vss outp sky130_fd_pr__model__parasitic__diode_ps2nw area=127.99 pj=49.5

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
