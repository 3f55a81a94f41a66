# OTA layout

## 1. Design

The OTA is built from two identical halves, and only the half (ota_half) is
drawn. The level above, spice/ota.spice, places two instances and ties the
first half's enable on. The half is drawn in Magic on the sky130A kit by one
script, layout/ota_half.tcl, as a flat cell of 44.50 um by 154.66 um
(6882.4 um2). It holds every device of the schematic at half the width of the
whole OTA, drawn with the whole OTA's finger widths and half its fingers: the gate-and-bulk-driven stage with its triode CMFB, the
common-mode loop with its two Miller capacitors in MIM, and the half's switch
of ten small devices. `make layout` runs the script and writes
build/layout/ota_half.mag and ota_half.gds. `make pex` extracts the cell with
capacitance only into build/pex/ota_half.spice, the netlist that sign-off
simulates, as described in Sec. 6.

The device sizes sit in one table at the top of the script, one line a device,
with the number of fingers. A device is drawn as groups of two fingers that
share their middle contact, and neighbouring groups whose outer contacts carry
the same net share diffusion. Where the nets or the finger widths differ, a new
diffusion island starts 0.4 um away. The long devices of the loop (L = 16 um
to 20 um) and the switch devices are drawn as one finger, whose outer terminal
faces the nearer end of the row, so that two of them fit side by side.
Diffusion, poly, contacts and metal are painted directly by the script.

Each source or drain contact is strapped on m1, and the strap runs straight to
an m2 track of its net above or below the row. In the two switch rows, whose
shortest gates (L = 0.15 um) put contacts 0.44 um apart, the straps are
0.23 um wide with a 0.32 um pad under each via1. Each gate ends in a poly
contact stacked up to its own m2 track, with a poly pad around the contact for
gates shorter than it. Vertical m3 columns join the tracks of the same net in
different rows. The two capacitors have their bottom plates on m3 and their top
plates on m4. Local interconnect is used only inside contacts and to tie dummy
gates, m4 carries only the top plates and their straps, and m5 is free.

![OTA half layout](ota_layout.png)

The picture was made by `make doc/ota_layout.png` from build/layout/ota_half.gds,
on commit ca95be7.

## 2. Floorplan

A first drawing kept the whole OTA's finger counts at half the finger width.
Its narrower fingers moved the static common mode at cold_high (vcm 1.25 V,
code 0) to 20.8 mV from vcm, against 4.6 mV on the schematic, mostly through
the loads, the tail, the mirrors and the CMFB triodes
(doc/notes/half_finger_width.md). The half now keeps the whole OTA's finger
widths with half as many fingers, which gives 5.7 mV there.

The rows are listed below from the top of the cell down. Devices are named from
left to right. Each name stands for one group of two fingers, or for one finger
where the finger size is marked as such, and "dummy" for one dummy finger.

| Row | Order | Finger W x L (um) | Tracks above | Tracks below |
|---|---|---|---|---|
| Loads and tail, vdd n-well | dummy ML1 MT MT ML2 dummy | ML 16.25 x 2, MT 13 x 2 | tail outn outp, vdd tap | pb, vdd tap |
| Input pair, left n-well | dummy MP1 dummy | 7 x 2 | tail | d1 g1 inn |
| Input pair, right n-well | dummy MP2 dummy | 7 x 2 | tail | d2 g2 inp |
| Level-shift followers | dummy MF1 MF2 dummy | 5 x 2 | inp inn | vdd g1 g2, vss tap |
| Follower sinks | dummy MS1 MS2 dummy | 1.5 x 2 | nb | g1 g2, vss tap |
| Switch, pMOS, vdd n-well | MXIP MXPU MXP MXNP | 1 x 0.15 (MXIP), 1 x 0.5, one finger | pb pbias nbias nb, vdd tap | enb en |
| Switch, nMOS | MXIN MXND MXN MXPN MXQ MXK | 1 x 0.15 (MXIN), 2 x 0.15 (MXK), 1 x 0.5, one finger | nbias nb pbias pb sq sk, vss tap | enb en |
| Mirrors | dummy MO1 MD1 MD2 MO2 dummy | 12 x 1 | d1 d2 outp outn, vss tap | r1 r2 s1 s2, vss tap |
| CMFB references | dummy MR1A MR2B MR2A MR1B dummy | 2.1 x 1.75 one finger | vcm | r1 r2, vss tap |
| CMFB sense | dummy MC1A MC2B MC2A MC1B dummy | 2.1 x 1.75 one finger | senp senn | s1 s2, vss tap |
| CM sinks and detector source | dummy MK1 MQA MQB MK2 dummy | MK 1 x 1, MQA and MQB 0.6 x 16, one finger each | z vcm | mq outp outn pq sq sk, vss tap |
| Detector triodes, first row | dummy TA1 TB1 dummy | 0.5 x 16 one finger | senp vcm | ta tb, vss tap |
| Detector triodes, second row | dummy TB2 TA2 dummy | 0.5 x 16 one finger | vcm senn | ta tb, vss tap |
| Detector diode and mirror | dummy MA MB dummy | 3 x 3 | ta tb | na z, vss tap |
| pq mirror outputs, vdd n-well | dummy MPA MPZ dummy | 6 x 20 one finger | na z | pq, vdd tap |
| pq mirror input, vdd n-well | dummy MPQ dummy | 6 x 20 one finger | pq | vdd tap |

The dummies take their neighbour's finger size, except in the three rows of
L = 16 um and L = 20 um, where they are 1 um long. A full-length pair of dummies
would add 32 um to 40 um to those rows, and a dummy there only has to give the
end gate a poly neighbour. The switch rows have no dummies.

The m3 columns that join the rows are given in the next table. The nets of each
differential pair sit at mirrored positions, and the single nets of the stage
and the loop have a column on each side. The loop's columns start below the
CMFB sense row and reuse the x of columns that end above it. The switch's nets
have one column each, at an x that no other column takes over its length.

| Net | x (um) | Width (um) | Rows joined |
|---|---|---|---|
| inn, inp | -1.5, 1.5 | 0.4 | input pair to followers |
| g1, g2 | -2.5, 2.5 | 0.4 | input pair to follower sinks |
| d1, d2 | -3.5, 3.5 | 0.4 | input pair to mirrors |
| tail | -4.5, 4.5 | 0.4 | loads to input pair |
| outp, outn | -5.5, 5.5 | 0.4 | loads to CM sinks |
| r1, r2 | -6.5, 6.5 | 0.4 | mirrors to CMFB references |
| s1, s2 | -7.5, 7.5 | 0.4 | mirrors to CMFB sense |
| vdd | -9.0, 9.0 | 0.8 | loads to pq mirror input |
| vss | -10.5, 10.5 | 0.8 | followers to detector diode |
| pb | 12.5 | 0.4 | loads to nMOS switch |
| nb | -12.5 | 0.4 | follower sinks to nMOS switch |
| pbias, nbias | -11.5, 11.5 | 0.4 | pMOS switch to nMOS switch |
| en, enb | -6.5, 6.5 | 0.4 | pMOS switch to nMOS switch |
| sq | 0 | 0.4 | nMOS switch to CM sinks |
| sk | -4.5 | 0.4 | nMOS switch to CM sinks |
| vcm | -1.5, 1.5 | 0.4 | CMFB references to second triode row |
| senp, senn | -2.5, 2.5 | 0.4 | CMFB sense to first (senp) or second (senn) triode row |
| ta | -3.5, 3.5 | 0.4 | first triode row to detector diode |
| tb | -4.5, 4.5 | 0.4 | first triode row to detector diode |
| na | -6.5, 6.5 | 0.4 | detector diode to pq mirror outputs |
| pq | -7.5, 7.5 | 0.4 | CM sinks to pq mirror input |
| z | -11.5, 11.5 | 0.4 | CM sinks to pq mirror outputs |

The two Miller capacitors are placed outside the columns, one on each side, as
listed below. Each is centred on the z track of the CM sink row (y = -82.87 um,
with the origin on the axis 0.18 um below the top edge), where its output
column ends and the z column starts. The m3 bottom plate runs into the z column, and an m4 strap joins
the top plate to the output column through a via3.

| Capacitor | Top plate (m4) | Bottom plate (m3) | capm (um) | x of capm (um) |
|---|---|---|---|---|
| CC1 | outp | z | 6.92 x 6.92 | -19.17 to -12.25 |
| CC2 | outn | z | 6.92 x 6.92 | 12.25 to 19.17 |

The capm edge nearer the axis is 1.35 um from the vss column, because Magic's
rules ask 1.34 um between capm and any m3 other than its own plate (capm.11).

## 3. Ports

Every port is labelled on metal in the top cell, in the order of the schematic,
as listed below.

| Port | Layer | Place |
|---|---|---|
| inp | m3 | top of its column, x = 1.5 um |
| inn | m3 | top of its column, x = -1.5 um |
| outp | m3 | top of its column, x = -5.5 um |
| outn | m3 | top of its column, x = 5.5 um |
| senp | m3 | top of its column, x = -2.5 um |
| senn | m3 | top of its column, x = 2.5 um |
| vcm | m3 | top of its column, x = 1.5 um |
| pbias | m3 | top of its column, x = -11.5 um |
| nbias | m3 | top of its column, x = 11.5 um |
| en | m3 | top of its column, x = -6.5 um |
| z | m3 | top of its column, x = 11.5 um |
| vdd | m3 | top of its column, x = 9.0 um |
| vss | m3 | top of its column, x = 10.5 um |

The inner nets tail, g1, g2, d1, d2, r1, r2, s1, s2, pq, na, ta, tb, pb, nb,
enb, sq and sk are labelled at the top of their m3 columns as well, without being
ports. The extracted netlist then carries the schematic's names, so a bench can
probe a node such as tail or pq on the layout as on the schematic. The node mq
between MQA and MQB has no column and no label.

## 4. Matching

The rows and columns of the stage and the loop are drawn symmetric about the
cell's vertical axis at x = 0. The two switch rows are not, because they carry
only the bias and enable nets and match nothing. The two pair devices sit in
two identical n-wells that are mirror images about that axis, each with an
n-tap column at both ends strapped to its bulk net (inn for MP1, inp for MP2).
The loads, followers, sinks and mirrors are one group of two fingers a device,
mirrored about the axis, and the two CMFB rows are common-centroid net by net
(r1, r2, s1 and s2).

The common-mode loop is matched as follows.

| Devices | Arrangement |
|---|---|
| MPA, MPZ | one finger each, mirrored about the axis, with the drains (na, z) towards it on islands of their own |
| MPQ | one finger of 6 um on the axis |
| MA, MB | two fingers each, MA left and MB right, mirrored |
| TA1, TA2, TB1, TB2 | crossed over two rows (TA1 and TB2 left, TB1 and TA2 right), so both pairs share the centroid on the axis between the rows |
| MK1, MK2 | mirrored, MK1 on the outp side (left), each with sk on its outer contacts |
| MQA, MQB | one finger each, mirrored about the axis between MK1 and MK2, sharing mq on the axis (pq left, sq right) |
| CC1, CC2 | mirrored, CC1 on the outp side (left) |

MA and MB are mirrored but not interleaved, so a gradient across the cell
appears between them as offset, where TA and TB cancel it.

Every row of the stage and the loop has a dummy finger at each end, with all
four terminals on the row's bulk net, so LVS drops it as shorted. Magic gives a
device whose source and drain are one node the whole node's diffusion area in
the netlist. A dummy that shared the pair's tail contact would carry the whole
tail diffusion as a junction to one input well, so the pair's dummies are drawn
on diffusion of their own and tied to their well. The dummies of the followers,
of the CM sink row and of the detector diode row sit next to signal contacts,
and are drawn apart on vss for the same reason.

The substrate is tapped by a p-tap rail under every NMOS row (above it in the
nMOS switch row), and each vdd n-well by an n-tap rail on one or both sides of
its row, which keeps every diffusion within the kit's 15 um of a tap. The
pMOS switch row's n-well is widened to cover its rail, which reaches out to the
vdd columns.

## 5. Verification

The results below are from `signoff run signoff/ota.toml --only drawn` and
`signoff run signoff/ota.toml --only spec,faults,lock,goals,rebuilt`
(signoff 1.6c), which together hold every check of the configuration, on the
working tree on top of 28c0244, with the extraction of `make pex` and the
schematic netlist of `make netlist`. Magic's own DRC in the script reported 0
errors.

| Check | Result |
|---|---|
| drc | pass, no violation in the kit's KLayout deck or Magic's full rules |
| lvs | pass, 46 devices and 13 ports match, in the schematic's port order |
| pex | pass, 468.6 fF of wiring capacitance in the project's extraction |
| spec, gm_monotonic | pass at all five corners |
| faults, well_tap_via | caught by lvs (each pair well left on a net of its own) |

The project's extraction holds 54 instances after the merge of parallel fingers:
52 transistor instances from 132 fingers, dummies included, and the two MIM
capacitors.

The spec row holds the smallest step of Gm from one DAC code to the next at 0 %
or above. Its testbench, benches/ota_lone.sp, places the whole OTA of
spice/ota.spice (two extracted halves, both on) and biases it from a bench
current of Iu (24 + code), with Iu = 10 uA / 26, into copies of the bias DAC's
output diodes (four nfet_01v8 of W = 2 um and L = 2 um for nbias, and four such
copies mirrored into four pfet_01v8 of W = 16 um and L = 2 um for pbias). Every
cell that it simulates therefore has a layout. The same run printed the figures
below.

| Corner | gm_step_min_pct (%) | gm_code0_us (uS) | gm_code63_us (uS) | gm_phase_1mhz_deg | dc_gain_db | gm_large_ratio |
|---|---|---|---|---|---|---|
| typical (tt, 1.8 V, 27 C) | 0.665 | 27.74 | 58.87 | -1.79 | 28.92 | 0.926 |
| slow_cold (ss, 1.62 V, -40 C) | 0.650 | 32.39 | 68.00 | -1.65 | 28.41 | 0.897 |
| fast_hot (ff, 1.98 V, 85 C) | 0.646 | 25.22 | 52.85 | -1.89 | 29.06 | 0.942 |
| hot_low (fs, 1.62 V, 85 C) | 0.538 | 24.01 | 48.41 | -2.04 | 28.37 | 0.942 |
| cold_high (sf, 1.98 V, -40 C) | 0.656 | 33.43 | 69.97 | -1.53 | 28.25 | 0.899 |

The 500 kHz mode (full low) is not simulated by this row.

## 6. Pair-well capacitance

The n-well-to-substrate capacitance of each pair well is carried by the kit's
well diode (sky130_fd_pr__model__parasitic__diode_ps2nw), which is placed one
level above the OTA from the well's net (inn or inp) to vss, in the schematic
and extracted simulations alike. The extraction of `make pex` therefore leaves
that capacitance out. Magic reads a copy of the kit's technology file, made at
run time in a temporary folder, in which the n-well area capacitance to the
substrate (0.12 fF/um2, with no perimeter term) is set to zero. The diode then
counts the well once, with its bias and corner dependence. Each input of the
OTA carries one pair well of each half, so every ps2nw instance on an OTA input
must have twice the area and perimeter of the drawn well below (188.56 um2 and
80.68 um, as in benches/ota_lone.sp).

| Quantity | inn well | inp well |
|---|---|---|
| Drawn size (um) | 12.81 x 7.36 | 12.81 x 7.36 |
| Area (um2) | 94.28 | 94.28 |
| Perimeter (um) | 40.34 | 40.34 |

The comparison below and the capacitances of Sec. 7 are from the first drawing,
with the whole OTA's finger counts (commit f68cade), and were not remade for the
present one. The project's extraction was compared with Magic's extraction under the kit's
own technology file, written by `signoff extract` from a copy of the sign-off
configuration without its `extracted` key, on the same working tree. The
netlist of `make pex` lacks 8.06 fF from each of inn and inp to vss and
152.68 fF from vdd to vss. It is otherwise equal, except that the node between
MQA and MQB carries Magic's own name in place of mq. The 152.68 fF are the
four vdd wells (loads and tail, the pMOS switch, and the two rows of the pq
mirror, 1272.3 um2 in all) at 0.12 fF/um2. They are no driven bulk and lie
across the supply, so they get no diode. The project's extraction holds
468.6 fF against Magic's 637.3 fF, which is more than the half that sign-off
asks of a project extraction.

## 7. Known limits

Paired nets do not see equal wiring capacitance, because their m2 tracks are
stacked at different distances from the diffusion and their neighbours in the
common-centroid order differ. The totals below are from the extracted netlist
of the run in Sec. 5. Those of outp and outn include the capacitors' plates and
straps.

| Net pair | Total capacitance (fF) |
|---|---|
| outp, outn | 40.90, 35.57 |
| s1, s2 | 17.72, 13.97 |
| g1, g2 | 18.55, 16.66 |
| d1, d2 | 23.65, 23.82 |
| r1, r2 | 14.97, 15.00 |
| inp, inn | 13.68, 13.55 |
| senp, senn | 13.67, 18.30 |
| ta, tb | 10.12, 11.96 |

Magic also splits the diffusion area of the mirror row unevenly between s1 and
s2 in the netlist (7.57 um2 against 5.83 um2), although the drawing is
symmetric. Antenna rules are not checked by sign-off.
