* chopper testbench
* ==============================================================================
* chopper.sp  On-resistance and swap settling of the chopper
* ==============================================================================
.include ../../build/xschem/chopper.spice

* ------------------------------------------------------------------------------
* Supply and chop drive
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vss    vss  0  0
vchop  chopsrc  0  dc 0 pwl(0 0 100n 0 101n {vdd})
vchopb chopbsrc 0  dc 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rchop  chopsrc  chop  100
rchopb chopbsrc chopb 100

* ------------------------------------------------------------------------------
* On-resistance, both inputs at va and outputs 1 mV above
* ------------------------------------------------------------------------------
va     a  0  1.2
ea     x  0  a 0 1
vop    op x  1m
von    on x  1m
xron   a a op on chop chopb vdd vss chopper

* ------------------------------------------------------------------------------
* Swap into 5 pF loads from a 100 ohm reference
* ------------------------------------------------------------------------------
vrefp  refp 0 1.325
vrefn  refn 0 1.075
rrefp  refp inp 100
rrefn  refn inn 100
xswap  inp inn outp outn chop chopb vdd vss chopper
cloadp outp 0 5p
cloadn outn 0 5p

.control
set noaskquit
op
let supply = v(vdd)
set supply = "$&supply"

* chop low, then high
alter vchop  dc = 0
alter vchopb dc = $supply
dc va 1.075 1.325 0.025
let ron_p = 1m / (-i(vop))
let ron_n = 1m / (-i(von))
let worst_p = vecmax(ron_p)
let worst_n = vecmax(ron_n)
let ron_straight_max_ohm = (worst_p + worst_n + abs(worst_p - worst_n)) / 2
let ron_straight_1v2_ohm = ron_p[5]
print ron_straight_1v2_ohm ron_straight_max_ohm
alter vchop  dc = $supply
alter vchopb dc = 0
dc va 1.075 1.325 0.025
let ron_p = 1m / (-i(vop))
let ron_n = 1m / (-i(von))
let worst_p = vecmax(ron_p)
let worst_n = vecmax(ron_n)
let ron_cross_max_ohm = (worst_p + worst_n + abs(worst_p - worst_n)) / 2
let ron_cross_1v2_ohm = ron_p[5]
print ron_cross_1v2_ohm ron_cross_max_ohm

* swap at 100 ns
alter vchop  dc = 0
alter vchopb dc = $supply
tran 0.1n 300n
let vdiff = v(outp) - v(outn)
meas tran vdiff_straight avg vdiff from=80n to=100n
meas tran vdiff_cross avg vdiff from=280n to=300n
let band = abs(vdiff / vdiff_cross - 1) - 0.5m
meas tran t_settle when band=0 cross=last
let vdiff_straight_mv = 1e3 * vdiff_straight
let vdiff_cross_mv = 1e3 * vdiff_cross
let settle_ns = 1e9 * (t_settle - 100n)
print vdiff_straight_mv vdiff_cross_mv settle_ns
.endc
.end
