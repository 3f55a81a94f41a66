* sc_resistor testbench
* ==============================================================================
* sc_resistor.sp  Charge transfer of the switched-capacitor resistor
* ==============================================================================
.include ../../build/xschem/sc_resistor.spice
.param vo = 0

* ------------------------------------------------------------------------------
* Supply and phases
* ------------------------------------------------------------------------------
* 250 ns period with 3 ns gaps between phases, 1 ns edges, 50 ohm drivers
vdd    vdd   0  {vdd}
vss    vss   0  0
vphi1  s1    0  pulse(0 {vdd} 3n 1n 1n 118n 250n)
vphi1b s1b   0  pulse({vdd} 0 3n 1n 1n 118n 250n)
vphi2  s2    0  pulse(0 {vdd} 128n 1n 1n 118n 250n)
vphi2b s2b   0  pulse({vdd} 0 128n 1n 1n 118n 250n)
rphi1  s1    phi1   50
rphi1b s1b   phi1b  50
rphi2  s2    phi2   50
rphi2b s2b   phi2b  50

* ------------------------------------------------------------------------------
* Reference through 100 ohm, output held at 1.2 V +/- vo/2
* ------------------------------------------------------------------------------
vap    refp  0  1.325
van    refn  0  1.075
rap    refp  ap 100
ran    refn  an 100
vbp    holdp 0  {1.2 + vo/2}
vbn    holdn 0  {1.2 - vo/2}
rbp    holdp bp 10
rbn    holdn bn 10

xdut   ap an bp bn phi1 phi1b phi2 phi2b vdd vss sc_resistor

* ------------------------------------------------------------------------------
* Kit capacitance of this corner, eight squares on a 1 V/us ramp
* ------------------------------------------------------------------------------
vramp  ramp 0 pwl(0 0 6u 6)
xcref1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcref2 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcref3 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcref4 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcref5 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcref6 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcref7 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcref8 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

.control
set noaskquit

* vo = 0, twenty periods, average over the last sixteen
tran 0.2n 5u
meas tran ramp_current avg i(vramp) from=1u to=5u
let c_sc_pf = -1e12 * ramp_current / 1e6
meas tran ip avg i(vbp) from=1u to=5u
meas tran in avg i(vbn) from=1u to=5u
let isc_vo0_ua = 1e6 * (in - ip) / 2
let req_vo0_kohm = 1e-3 * 0.25 / (1e-6 * isc_vo0_ua)
let error_vo0_pct = 100 * (1e-6 * isc_vo0_ua / (4e6 * 1e-12 * c_sc_pf * 0.25) - 1)
meas tran vtop_end find v(xdut.topa) at=4870n
meas tran vbot_end find v(xdut.bota) at=4870n
let settle_error_ppm = 1e6 * ((vtop_end - vbot_end) / 0.25 - 1)
set c_sc = "$&c_sc_pf"
print c_sc_pf isc_vo0_ua req_vo0_kohm error_vo0_pct settle_error_ppm

* vo = 25 mV
alterparam vo = 25m
reset
tran 0.2n 5u
meas tran ip avg i(vbp) from=1u to=5u
meas tran in avg i(vbn) from=1u to=5u
let isc_vo25_ua = 1e6 * (in - ip) / 2
let req_vo25_kohm = 1e-3 * 0.275 / (1e-6 * isc_vo25_ua)
let error_vo25_pct = 100 * (1e-6 * isc_vo25_ua / (4e6 * 1e-12 * $c_sc * 0.275) - 1)
print isc_vo25_ua req_vo25_kohm error_vo25_pct
.endc
.end
