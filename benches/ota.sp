* ota.sp  Lone OTA: Gm against code, large-signal ratio and DC gain
*
* The outputs are held at vcm, so the figures are short-circuit currents. Gm is
* the current into outp per volt of differential input, (i_p - i_n) / (2 v_id).
* The inputs come through 1 kohm a side with the well diodes of the driving
* node, as in the ladder. The figures are for the 1 MHz mode, with both halves
* on, except the Gm ratios of the 500 kHz mode, which turns one half off.

.include spice/ota.spice

* ------------------------------------------------------------------------------
* Bias from the DAC at a held code
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcm vcm 0 1.2
xdac ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd 0 bias_dac
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

* ------------------------------------------------------------------------------
* OTA with its outputs held at vcm
* ------------------------------------------------------------------------------
vsigp sigp 0 dc 1.2 ac 0.5
vsign sign 0 dc 1.2 ac -0.5
rsigp sigp inp 1k
rsign sign inn 1k
dwp 0 inp sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
dwn 0 inn sky130_fd_pr__model__parasitic__diode_ps2nw area=188.56 pj=80.68
vfull full 0 {vdd}
xdut inp inn outp outn outp outn vcm pbias nbias full vdd 0 ota
voutp outp 0 dc 1.2 ac 0
voutn outn 0 dc 1.2 ac 0

* ------------------------------------------------------------------------------
* Ladder capacitor, for the mismatch spread of make yield
* ------------------------------------------------------------------------------
xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w=46.41 l=46.41 m=1
vcap cap 0 dc 1.2 ac 0

.csparam vsupply = {vdd}

.control
option noinit
let gm = vector(64)
let code = 0

* Gm at every code
while code < 64
  let b0 = vsupply * (code - 2 * floor(code / 2))
  let b1 = vsupply * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vsupply * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vsupply * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = vsupply * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = vsupply * floor(code / 32)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter vcode4 dc = $&b4
  alter vcode5 dc = $&b5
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
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = $&vsupply
alter vcode3 dc = 0
alter vcode4 dc = $&vsupply
alter vcode5 dc = 0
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

* Input offset and the capacitor, code 20
op
let offset_mv = -1e3 * (i(voutp) - i(voutn)) / 2 / gm[20]
echo "offset_mv = $&offset_mv"
alter vsigp acmag = 0
alter vsign acmag = 0
alter voutp acmag = 0
alter voutn acmag = 0
alter vcap acmag = 1
ac lin 1 1meg 1meg
let cap_c1_pf = -1e12 * imag(i(vcap)) / (2 * pi * 1e6)
echo "cap_c1_pf = $&cap_c1_pf"
setplot const

* Large-signal Gm at 250 mV, code 20
alter vsigp dc = 1.325
alter vsign dc = 1.075
op
let large = (i(voutp) - i(voutn)) / 2 / 0.25
let ratio = large / gm[20]
echo "gm_large_ratio = $&ratio"
setplot const

* Gm in the 500 kHz mode against the 1 MHz mode, codes 0, 20 and 63
alter vsigp dc = 1.2
alter vsign dc = 1.2
alter vsigp acmag = 0.5
alter vsign acmag = 0.5
alter vsign acphase = 180
alter vcap acmag = 0
alter vfull dc = 0
foreach code 0 20 63
  let c = $code
  let b0 = vsupply * (c - 2 * floor(c / 2))
  let b1 = vsupply * (floor(c / 2) - 2 * floor(c / 4))
  let b2 = vsupply * (floor(c / 4) - 2 * floor(c / 8))
  let b3 = vsupply * (floor(c / 8) - 2 * floor(c / 16))
  let b4 = vsupply * (floor(c / 16) - 2 * floor(c / 32))
  let b5 = vsupply * floor(c / 32)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter vcode4 dc = $&b4
  alter vcode5 dc = $&b5
  ac lin 1 1k 1k
  let g = real(i(voutp) - i(voutn)) / 2
  let ratio_bw = g / const.gm[c]
  echo "gm_ratio_code$code = $&ratio_bw"
  setplot const
end
.endc
.end
