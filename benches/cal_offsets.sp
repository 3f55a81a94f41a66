cal_offsets: input-referred offsets of the calibration's comparator and replica
* ==============================================================================
* cal_offsets.sp  Offsets of the calibration's comparator and replica
* ==============================================================================

.include spice/calibrator.spice
.include spice/ota.spice

* ------------------------------------------------------------------------------
* Bias from the DAC at code 20
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
ibias  vdd    ibias  10u
vcm    vcm    0  1.2
xdac   ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd 0 bias_dac
vcode1 code1  0  0
vcode2 code2  0  {vdd}
vcode3 code3  0  0
vcode4 code4  0  {vdd}
vcode5 code5  0  0

* Code 20 and 21, chop low and high, 24 clock cycles each in the transient
vcode0 code0  0  dc 0 pwl(0 0 6.005u 0 6.006u {vdd} 12.005u {vdd} 12.006u 0
+                       18.005u 0 18.006u {vdd})
vchop  chop   0  dc 0 pwl(0 0 12.005u 0 12.006u {vdd})

* ------------------------------------------------------------------------------
* Calibrator
* ------------------------------------------------------------------------------
vrefp  refsp  0  1.2
vrefn  refsn  0  1.2
rsensp refsp  refp   1k
rsensn refsn  refn   1k
rforcp refsp  frefp  100
rforcn refsn  frefn  100
vstren strobe_en 0 0
vfull  full   0  {vdd}
xcal   refp refn frefp frefn clk chop strobe_en cmp vcm pbias nbias full vdd 0 calibrator

* The clock runs only while calon is high, so that the comparator's
* transients stay short.
vclk   clkraw 0  pulse(0 1 0 1n 1n 124n 250n)
vcalon calon  0  0
bclk   clk    0  v = {vdd} * v(clkraw) * v(calon)

* The switch shorts the hold nodes at the operating point and opens 1 ns into
* the transient. Closed, vhold carries the replica's differential current.
vhold  xcal.hp hshort 0
shold  hshort xcal.hn short 0 swhold
vshort short  0  pwl(0 1 1n 1 2n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1m roff=1t

* ------------------------------------------------------------------------------
* Comparator on a model of the hold capacitor
* ------------------------------------------------------------------------------
* A second instance of the calibrator's comparator, with its own draw. Strobes
* at 20 ns and 140 ns, and only the second is judged. The preset is applied
* for the first strobe alone, so that the judged decision follows a known
* previous one.
vclkc  clkcraw 0 pulse(0 1 20n 1n 1n 19n 120n)
vcmpon cmpon  0  1
bclkc  clkc   0  v = {vdd} * v(clkcraw) * v(cmpon)
vcmh   cmh    0  1.2
vtrial trial  0  0
vpre   preset 0  0.05
vshape shape  0  pwl(0 1 55n 1 56n 0)
bsp    sp     0  v = v(cmh) + (v(trial) + v(preset) * v(shape)) / 2
bsn    sn     0  v = v(cmh) - (v(trial) + v(preset) * v(shape)) / 2
rsp    sp     inp  100
rsn    sn     inn  100
ch     inp    inn  20p
xcmp   inp inn clkc q qb vdd 0 strongarm
cq     q      0  5f
cqb    qb     0  5f

.csparam vsupply = {vdd}

.control
option noinit
set noaskquit
let vref = 0.25
let half = vsupply / 2
let high_ref = 1.2 + vref / 2
let low_ref = 1.2 - vref / 2

* ------------------------------------------------------------------------------
* Replica at DC, codes 20 and 21, reference straight and swapped
* ------------------------------------------------------------------------------
* Each result is copied from its analysis's plot into const, because a let into
* const made from another plot is silently lost. The offset is taken at the
* full reference, as the passes use the replica.
op
let result = (v(xcal.hp) + v(xcal.hn)) / 2
set analysis = $curplot
setplot const
let hold_cm = {$analysis}.result
destroy all

let straight = vector(2)
let swapped = vector(2)
let index = 0
while index < 2
  let bit0 = vsupply * index
  alter vcode0 dc = $&bit0
  alter vrefp dc = $&high_ref
  alter vrefn dc = $&low_ref
  op
  let result = i(vhold)
  set analysis = $curplot
  setplot const
  let straight[index] = {$analysis}.result
  destroy all
  alter vrefp dc = $&low_ref
  alter vrefn dc = $&high_ref
  op
  let result = i(vhold)
  set analysis = $curplot
  setplot const
  let swapped[index] = {$analysis}.result
  destroy all
  let index = index + 1
end
alter vcode0 dc = 0

let gm_large = (straight - swapped) / (2 * vref)
let replica_offset = vref * (straight[0] + swapped[0]) / (straight[0] - swapped[0])
let step = gm_large[1] / gm_large[0] - 1

* ------------------------------------------------------------------------------
* Comparator threshold after a high and after a low decision
* ------------------------------------------------------------------------------
alter vrefp dc = 1.2
alter vrefn dc = 1.2
alter vcmh dc = $&hold_cm
save q
let threshold = vector(2)
let side = 0
while side < 2
  let preset = 0.05 * (1 - 2 * side)
  alter vpre dc = $&preset
  let low = -0.1
  let high = 0.1
  let trials = 0
  while trials < 16
    let middle = (low + high) / 2
    alter vtrial dc = $&middle
    tran 0.1n 160n
    let result = v(q)[length(v(q)) - 1] gt const.half
    set analysis = $curplot
    setplot const
    let upper = {$analysis}.result
    destroy all
    if upper
      let high = middle
    else
      let low = middle
    end
    let trials = trials + 1
  end
  if (high gt 0.0999) or (low lt -0.0999)
    echo "error: comparator threshold outside +-100 mV"
    quit 1
  end
  let threshold[side] = (low + high) / 2
  let side = side + 1
end
let comparator_offset = mean(threshold)

* ------------------------------------------------------------------------------
* Hold voltage at the end of phi2 in both chopper states
* ------------------------------------------------------------------------------
* The reference is straight and the chopper swaps it. Each value is the mean
* over the last 4 of the 24 cycles at a code and chopper state, taken 2 ns
* before the clock falls and phi2 ends.
alter vcmpon dc = 0
alter vcalon dc = 1
alter vrefp dc = $&high_ref
alter vrefn dc = $&low_ref
save xcal.hp xcal.hn
tran 5n 24u 0 20n
let vo = v(xcal.hp) - v(xcal.hn)
let held = vector(4) * 0
let index = 0
while index < 16
  let segment = floor(index / 4)
  let when = 6e-6 * (segment + 1) - 250e-9 * (index - 4 * segment) - 127e-9
  let before = time lt when
  let sample = floor(mean(before) * length(time) + 0.5) - 1
  let fraction = (when - time[sample]) / (time[sample + 1] - time[sample])
  let held[segment] = held[segment] + (vo[sample] + fraction * (vo[sample + 1] - vo[sample])) / 4
  let index = index + 1
end
set analysis = $curplot
setplot const
let hold = {$analysis}.held
destroy all

* Offsets add to the hold voltage in both states and the balance changes sign
let hold_offset = (hold[0] + hold[2]) / 2
let hold_lsb = (hold[1] - hold[0] + hold[2] - hold[3]) / 2

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Pass A ends where the hold voltage reaches the comparator's threshold, so its
* code moves by the threshold less the hold offset over the LSB of the hold
* voltage. Pass B sees both with the opposite sign, so the passes differ by
* twice that.
let hold_cm_mv = 1e3 * (hold_cm - 1.2)
let replica_gm_us = 1e6 * gm_large[0]
let dac_step_pct = 100 * step
let replica_offset_mv = 1e3 * replica_offset
let replica_offset_codes = replica_offset / (vref * step)
let hold_lsb_mv = 1e3 * hold_lsb
let hold_offset_mv = 1e3 * hold_offset
let hold_offset_codes = hold_offset / hold_lsb
let comparator_offset_mv = 1e3 * comparator_offset
let comparator_memory_mv = 1e3 * (threshold[0] - threshold[1])
let comparator_offset_codes = comparator_offset / hold_lsb
let pass_spread_codes = 2 * (comparator_offset_codes - hold_offset_codes)
echo "hold_cm_mv = $&hold_cm_mv"
echo "replica_gm_us = $&replica_gm_us"
echo "dac_step_pct = $&dac_step_pct"
echo "replica_offset_mv = $&replica_offset_mv"
echo "replica_offset_codes = $&replica_offset_codes"
echo "hold_lsb_mv = $&hold_lsb_mv"
echo "hold_offset_mv = $&hold_offset_mv"
echo "hold_offset_codes = $&hold_offset_codes"
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "comparator_memory_mv = $&comparator_memory_mv"
echo "comparator_offset_codes = $&comparator_offset_codes"
echo "pass_spread_codes = $&pass_spread_codes"
.endc
.end
