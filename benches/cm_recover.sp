* cm_recover.sp  Ladder common mode recovering from the supply rail
*
* Every integrating node starts at vdd, as after an overload or a supply dip,
* with the bias DAC at code 20. The figure is the worst common-mode error of
* V1, VL and V3 10 us later.

.include spice/filter_core.spice
.include spice/filter.spice

* ------------------------------------------------------------------------------
* Bias and sources
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcmsrc cmsrc 0 1.2
rcm cmsrc vcm 1k
xdac ibias 0 0 vdd 0 vdd 0 pbias nbias vdd 0 bias_dac
vsigp sigp 0 1.2
vsign sign 0 1.2
rsigp sigp inp 1k
rsign sign inn 1k

* ------------------------------------------------------------------------------
* Ladder and its load
* ------------------------------------------------------------------------------
xfilter inp inn outp outn vcm pbias nbias vdd 0 filter
xload outp outn loadp loadn loadp loadn vcm pbias nbias vdd 0 ota
dloadp 0 outn sky130_fd_pr__model__parasitic__diode_ps2nw area=93.21 pj=45.5
dloadn 0 outp sky130_fd_pr__model__parasitic__diode_ps2nw area=93.21 pj=45.5
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.ic v(xfilter.v1p)={vdd} v(xfilter.v1n)={vdd} v(xfilter.vlp)={vdd}
+ v(xfilter.vln)={vdd} v(outp)={vdd} v(outn)={vdd}

.control
option noinit
save v(xfilter.v1p) v(xfilter.v1n) v(xfilter.vlp) v(xfilter.vln) v(outp) v(outn)
tran 10n 10u 0 50n
let cm1 = abs((v(xfilter.v1p) + v(xfilter.v1n)) / 2 - 1.2)
let cml = abs((v(xfilter.vlp) + v(xfilter.vln)) / 2 - 1.2)
let cm3 = abs((v(outp) + v(outn)) / 2 - 1.2)
meas tran end1 find cm1 at = 10u
meas tran endl find cml at = 10u
meas tran end3 find cm3 at = 10u
let worst = end1
if endl > worst
  let worst = endl
end
if end3 > worst
  let worst = end3
end
let worst = 1e3 * worst
echo "worst_cm_mv = $&worst"
.endc
.end
