* bias_dac testbench
* ==============================================================================
* bias_dac.sp  Code sweep and settling of the bias DAC
* ==============================================================================
.include ../../build/xschem/bias_dac.spice

* ------------------------------------------------------------------------------
* Supply and reference current
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vss    vss  0  0
iref   vdd  ibias  10u

* ------------------------------------------------------------------------------
* Code drive
* ------------------------------------------------------------------------------
* The DC level of each bit follows vcode, which the sweep steps from 0 to 63.
* A PWL source in series adds the 20 -> 32 step in the transient only.
vcode  code 0  20
bbit0  b0 0  v = {vdd} * (floor(v(code)/1  + 1m) - 2*floor(v(code)/2  + 1m))
bbit1  b1 0  v = {vdd} * (floor(v(code)/2  + 1m) - 2*floor(v(code)/4  + 1m))
bbit2  b2 0  v = {vdd} * (floor(v(code)/4  + 1m) - 2*floor(v(code)/8  + 1m))
bbit3  b3 0  v = {vdd} * (floor(v(code)/8  + 1m) - 2*floor(v(code)/16 + 1m))
bbit4  b4 0  v = {vdd} * (floor(v(code)/16 + 1m) - 2*floor(v(code)/32 + 1m))
bbit5  b5 0  v = {vdd} * (floor(v(code)/32 + 1m) - 2*floor(v(code)/64 + 1m))
vstep0 s0 b0 0
vstep1 s1 b1 0
vstep2 s2 b2 pwl(0 0 200n 0 201n {-vdd})
vstep3 s3 b3 0
vstep4 s4 b4 pwl(0 0 200n 0 201n {-vdd})
vstep5 s5 b5 pwl(0 0 200n 0 201n {vdd})
rcode0 s0 code0 1k
rcode1 s1 code1 1k
rcode2 s2 code2 1k
rcode3 s3 code3 1k
rcode4 s4 code4 1k
rcode5 s5 code5 1k

* ------------------------------------------------------------------------------
* Device under test, OTA gate loads and test mirrors
* ------------------------------------------------------------------------------
xdut   ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd vss bias_dac
cpload pbias 0 5p
cnload nbias 0 3p
xtestp tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtestp tp 0 1.2
xtestn tn nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtestn tn 0 0.4
* third mirror held at the diode's own drain voltage, which shows the DAC alone
xtestm tm nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtestm tm tmsrc 0
etestm tmsrc 0 nbias 0 1

.control
set noaskquit

* code sweep
dc vcode 0 63 1
let ip = i(vtestp)
let in = -i(vtestn)
let ideal = 5u * (24 + v(code)) / 44
let errp = 100 * (ip / ideal - 1)
let errn = 100 * (in / ideal - 1)
let im = -i(vtestm)
let errm = 100 * (im / ideal - 1)
let im_code20_ua = 1e6 * im[20]
let im_err_max_pct = vecmax(abs(errm))
let stepp = ip[1,63] - ip[0,62]
let stepn = in[1,63] - in[0,62]
let ip_code0_ua  = 1e6 * ip[0]
let ip_code15_ua = 1e6 * ip[15]
let ip_code20_ua = 1e6 * ip[20]
let ip_code32_ua = 1e6 * ip[32]
let ip_code63_ua = 1e6 * ip[63]
let in_code0_ua  = 1e6 * in[0]
let in_code15_ua = 1e6 * in[15]
let in_code20_ua = 1e6 * in[20]
let in_code32_ua = 1e6 * in[32]
let in_code63_ua = 1e6 * in[63]
let ip_err_max_pct = vecmax(abs(errp))
let in_err_max_pct = vecmax(abs(errn))
let ip_step_min_na = 1e9 * vecmin(stepp)
let in_step_min_na = 1e9 * vecmin(stepn)
let ip_step_max_na = 1e9 * vecmax(stepp)
print ip_code0_ua ip_code15_ua ip_code20_ua ip_code32_ua ip_code63_ua
print in_code0_ua in_code15_ua in_code20_ua in_code32_ua in_code63_ua
print im_code20_ua im_err_max_pct
print ip_err_max_pct in_err_max_pct ip_step_min_na in_step_min_na ip_step_max_na

* code step 20 -> 32 at 200 ns
tran 1n 2.2u
let ip = i(vtestp)
let in = -i(vtestn)
meas tran ip_final avg ip from=2.1u to=2.2u
meas tran in_final avg in from=2.1u to=2.2u
let bandp = abs(ip / ip_final - 1) - 2m
let bandn = abs(in / in_final - 1) - 2m
meas tran tp_settle when bandp=0 cross=last
meas tran tn_settle when bandn=0 cross=last
let settle_pbias_ns = 1e9 * (tp_settle - 200n)
let settle_nbias_ns = 1e9 * (tn_settle - 200n)
print settle_pbias_ns settle_nbias_ns
.endc
.end
