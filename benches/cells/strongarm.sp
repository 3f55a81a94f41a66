* strongarm testbench
* ==============================================================================
* strongarm.sp  Decisions of the StrongARM comparator
* ==============================================================================
.include ../../build/xschem/strongarm.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
* 4 MHz, 1 ns edges, rising at 125 ns + k * 250 ns
vdd    vdd  0  {vdd}
vss    vss  0  0
vclk   clksrc 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk   clksrc clk 50

* ------------------------------------------------------------------------------
* Inputs from 20 pF hold capacitors through 1 kohm
* ------------------------------------------------------------------------------
* Each case lasts two clock periods: -1 mV (start-up), +1 mV, -1 mV, +100 uV, -100 uV.
vinp   srcp 0 pwl(0 1.1995   510n 1.1995   511n 1.2005   1010n 1.2005   1011n 1.1995
+                1510n 1.1995 1511n 1.20005 2010n 1.20005 2011n 1.19995)
vinn   srcn 0 pwl(0 1.2005   510n 1.2005   511n 1.1995   1010n 1.1995   1011n 1.2005
+                1510n 1.2005 1511n 1.19995 2010n 1.19995 2011n 1.20005)
rinp   srcp inp 1k
rinn   srcn inn 1k
chp    inp 0 20p
chn    inn 0 20p

xdut   inp inn clk q qb vdd vss strongarm
cq     q  0 5f
cqb    qb 0 5f

.control
set noaskquit
tran 10p 2.5u
let supply = v(vdd)[0]
let half = supply / 2
set half = "$&half"

* first edge of each case, where q or qb toggles
meas tran tdec_p1mv    trig v(clk) val=$half rise=1 td=600n  targ v(q)  val=$half rise=1 td=600n
meas tran tdec_m1mv    trig v(clk) val=$half rise=1 td=1100n targ v(qb) val=$half rise=1 td=1100n
meas tran tdec_p100uv  trig v(clk) val=$half rise=1 td=1600n targ v(q)  val=$half rise=1 td=1600n
meas tran tdec_m100uv  trig v(clk) val=$half rise=1 td=2100n targ v(qb) val=$half rise=1 td=2100n
let decision_time_p1mv_ns   = 1e9 * tdec_p1mv
let decision_time_m1mv_ns   = 1e9 * tdec_m1mv
let decision_time_p100uv_ns = 1e9 * tdec_p100uv
let decision_time_m100uv_ns = 1e9 * tdec_m100uv
print decision_time_p1mv_ns decision_time_m1mv_ns decision_time_p100uv_ns decision_time_m100uv_ns

* q at the end of the second decision of each case, while clk is low
meas tran q_p1mv   find v(q) at=995n
meas tran q_m1mv   find v(q) at=1495n
meas tran q_p100uv find v(q) at=1995n
meas tran q_m100uv find v(q) at=2495n
let wrong_decisions = (q_p1mv lt half) + (q_m1mv gt half) + (q_p100uv lt half) + (q_m100uv gt half)
print wrong_decisions
.endc
.end
