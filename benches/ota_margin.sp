* ota_margin.sp  Saturation margin and bulk forward bias of the OTA's pair
*
* Vsd - Vdsat of both pair devices at every code, with the inputs at vcm and
* with 125 mV of differential input in either sign, as each replica OTA sees it.
* Beside it, the largest forward bias of a pair device's source (the tail) over
* its bulk (the crossed input, its own n-well) at the same points.
* The device probes need the schematic's device names, so this deck runs
* outside sign-off (make margin). The halves are alike, so the first stands for both.

.include spice/ota.spice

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
vinp inp 0 1.2
vinn inn 0 1.2
vfull full 0 {vdd}
xdut inp inn outp outn outp outn vcm pbias nbias full vdd 0 ota
voutp outp 0 1.2
voutn outn 0 1.2

.csparam vsupply = {vdd}

.control
option noinit
let margin = vector(64)
let forward = vector(64)
let code = 0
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
  let worst = 10
  let fwd = -10
  foreach vid 0 0.125 -0.125
    let vp = 1.2 + $vid / 2
    let vn = 1.2 - $vid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    op
    let m1 = abs(@m.xdut.xh1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let m2 = abs(@m.xdut.xh1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let const.worst = min(const.worst, min(m1, m2))
    let const.fwd = max(const.fwd, v(xdut.xh1.tail) - min(v(inp), v(inn)))
    setplot const
  end
  let margin[code] = worst
  let forward[code] = fwd
  let code = code + 1
end
let margin_min_mv = 1e3 * vecmin(margin)
let margin20_mv = 1e3 * margin[20]
let margin63_mv = 1e3 * margin[63]
echo "margin_code20_mv = $&margin20_mv"
echo "margin_code63_mv = $&margin63_mv"
echo "margin_min_mv = $&margin_min_mv"
let margin45_mv = 1e3 * margin[45]
echo "margin_code45_mv = $&margin45_mv"

* forward source-to-bulk bias at the codes the search and the corners visit
let fwd18_mv = 1e3 * forward[18]
let fwd32_mv = 1e3 * forward[32]
let fwd_max_mv = 1e3 * vecmax(forward)
echo "forward_code18_mv = $&fwd18_mv"
echo "forward_code32_mv = $&fwd32_mv"
echo "forward_max_mv = $&fwd_max_mv"

* highest code below which every code keeps 50 mV
let top = -1
let code = 0
while code < 64
  if margin[code] < 0.05
    break
  end
  let top = code
  let code = code + 1
end
echo "margin_50mv_top_code = $&top"
.endc
.end
