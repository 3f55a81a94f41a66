* ota_lone.sp  Drawn OTA alone: Gm against code, large-signal ratio and DC gain
*
* The figures and their names are those of ota.sp, but the bias comes from the
* bench, so that every cell simulated has a layout. A current of Iu (24 + code),
* with Iu = 10 uA / 26, drives copies of the bias DAC's output diodes, which
* is the current that the DAC sets at that code. The OTA runs with both halves
* on (full at vdd). The extraction leaves the n-well out, so each input's well
* diode carries the pair wells of two halves, twice the area and perimeter of
* one drawn pair well.

.include spice/ota.spice

* ------------------------------------------------------------------------------
* Bias at a held code
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vcm vcm 0 1.2
inbias vdd nbias dc 8.837u

* nbias diodes, and the copy that feeds the pbias diodes
xnbias0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xnbias1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xnbias2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xnbias3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xpcopy0 pbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xpcopy1 pbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xpcopy2 pbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xpcopy3 pbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* pbias diodes
xpbias0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xpbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xpbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xpbias3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* OTA with its outputs held at vcm
* ------------------------------------------------------------------------------
vsigp sigp 0 dc 1.2 ac 0.5
vsign sign 0 dc 1.2 ac -0.5
rsigp sigp inp 1k
rsign sign inn 1k
dwp 0 inp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwn 0 inn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
xdut inp inn outp outn outp outn vcm pbias nbias vdd vdd 0 ota
voutp outp 0 dc 1.2 ac 0
voutn outn 0 dc 1.2 ac 0

.control
option noinit
let unit_current = 10e-6 / 26
let gm = vector(64)
let code = 0

* Gm at every code
while code < 64
  let bias_current = unit_current * (24 + code)
  alter inbias dc = $&bias_current
  ac lin 1 1k 1k
  let g = real(i(voutp) - i(voutn)) / 2
  let const.gm[code] = g
  setplot const
  let code = code + 1
end
let steps = (gm[1,63] - gm[0,62]) / gm[0,62]
let step_min_pct = 100 * vecmin(steps)
let gm0_us = 1e6 * gm[0]
let gm20_us = 1e6 * gm[20]
let gm40_us = 1e6 * gm[40]
let gm63_us = 1e6 * gm[63]
echo "gm_code0_us = $&gm0_us"
echo "gm_code20_us = $&gm20_us"
echo "gm_code40_us = $&gm40_us"
echo "gm_code63_us = $&gm63_us"
echo "gm_step_min_pct = $&step_min_pct"

* Phase of Gm at 1 MHz and DC gain, code 20
let bias_current = unit_current * (24 + 20)
alter inbias dc = $&bias_current
ac lin 1 1meg 1meg
let g1m = (i(voutp) - i(voutn)) / 2
let phase_deg = 180 / pi * cph(g1m)
echo "gm_phase_1mhz_deg = $&phase_deg"
setplot const
alter vsigp acmag = 0
alter vsign acmag = 0
alter voutp acmag = 0.5
alter voutn acmag = 0.5
alter voutn acphase = 180
ac lin 1 1k 1k
let gout = real(i(voutp) - i(voutn)) / 2
let gain = gm[20] / abs(gout)
let gain_db = db(gain)
echo "dc_gain_db = $&gain_db"
setplot const

* Large-signal Gm at 250 mV, code 20
alter vsigp dc = 1.325
alter vsign dc = 1.075
op
let large = (i(voutp) - i(voutn)) / 2 / 0.25
let ratio = large / gm[20]
echo "gm_large_ratio = $&ratio"
.endc
.end
