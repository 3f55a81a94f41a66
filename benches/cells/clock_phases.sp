* clock_phases testbench
* ==============================================================================
* clock_phases.sp  Phase gaps and strobe of the clock generator
* ==============================================================================
.include ../../build/xschem/clock_phases.spice
.include ../../build/xschem/sc_resistor.spice
.include ../../build/xschem/strongarm.spice

* ------------------------------------------------------------------------------
* Supply, clock and strobe enable
* ------------------------------------------------------------------------------
* clk rises at 125 ns + k * 250 ns. strobe_en changes 2 ns after a rising edge,
* high for the edges k = 0, 1, 3, 6, 7, so five strobes are expected.
vdd    vdd  0  {vdd}
vss    vss  0  0
vclk   clksrc 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk   clksrc clk 50
ven    ensrc 0 pwl(0 0 127n 0 128n {vdd} 627n {vdd} 628n 0 877n 0 878n {vdd}
+                1127n {vdd} 1128n 0 1627n 0 1628n {vdd})
ren    ensrc strobe_en 50

xdut   clk strobe_en phi1 phi1b phi2 phi2b strobe vdd vss clock_phases

* ------------------------------------------------------------------------------
* Next stages: the switched-capacitor resistor and the comparator
* ------------------------------------------------------------------------------
vap    refp  0  1.325
van    refn  0  1.075
rap    refp  ap 100
ran    refn  an 100
vbias  hold  0  1.2
rbp    hold  bp 10
rbn    hold  bn 10
xsc    ap an bp bn phi1 phi1b phi2 phi2b vdd vss sc_resistor
vcmp   cmpp 0 1.2005
vcmn   cmpn 0 1.1995
xcmp   cmpp cmpn strobe q qb vdd vss strongarm

.control
set noaskquit
tran 20p 2.2u
let supply = v(vdd)[0]
let half = supply / 2
set half = "$&half"

* gaps after the seventh clock edges, rising at 1625 ns and falling at 1750 ns
meas tran t_clk_rise    when v(clk)=$half   rise=1 td=1600n
meas tran t_phi1_off    when v(phi1)=$half  fall=1 td=1600n
meas tran t_phi1b_off   when v(phi1b)=$half rise=1 td=1600n
meas tran t_phi2_on     when v(phi2)=$half  rise=1 td=1600n
meas tran t_phi2b_on    when v(phi2b)=$half fall=1 td=1600n
meas tran t_clk_fall    when v(clk)=$half   fall=1 td=1700n
meas tran t_phi2_off    when v(phi2)=$half  fall=1 td=1700n
meas tran t_phi2b_off   when v(phi2b)=$half rise=1 td=1700n
meas tran t_phi1_on     when v(phi1)=$half  rise=1 td=1700n
meas tran t_phi1b_on    when v(phi1b)=$half fall=1 td=1700n
meas tran t_strobe_rise when v(strobe)=$half rise=1 td=1700n
meas tran t_strobe_fall when v(strobe)=$half fall=1 td=1800n
meas tran t_next_phi2   when v(phi2)=$half  rise=1 td=1800n

* a switch pair is open only when both of its gates have passed mid-rail
let off1 = (t_phi1_off + t_phi1b_off + abs(t_phi1_off - t_phi1b_off)) / 2
let on2  = (t_phi2_on + t_phi2b_on - abs(t_phi2_on - t_phi2b_on)) / 2
let off2 = (t_phi2_off + t_phi2b_off + abs(t_phi2_off - t_phi2b_off)) / 2
let on1  = (t_phi1_on + t_phi1b_on - abs(t_phi1_on - t_phi1b_on)) / 2
let gap_phi1_phi2_ns = 1e9 * (on2 - off1)
let gap_phi2_phi1_ns = 1e9 * (on1 - off2)
let skew_phi1_ns = 1e9 * abs(t_phi1_off - t_phi1b_off)
let skew_phi2_ns = 1e9 * abs(t_phi2_off - t_phi2b_off)
let strobe_delay_ns = 1e9 * (t_strobe_rise - t_clk_fall)
let strobe_after_phi2_ns = 1e9 * (t_strobe_rise - off2)
let strobe_fall_margin_ns = 1e9 * (t_next_phi2 - t_strobe_fall)
print gap_phi1_phi2_ns gap_phi2_phi1_ns skew_phi1_ns skew_phi2_ns
print strobe_delay_ns strobe_after_phi2_ns strobe_fall_margin_ns

* edges of the phases, 10 to 90 percent
let lo = 0.1 * supply
let hi = 0.9 * supply
set lo = "$&lo"
set hi = "$&hi"
meas tran phi2_rise_t  trig v(phi2)  val=$lo rise=1 td=1600n targ v(phi2)  val=$hi rise=1 td=1600n
meas tran phi2b_fall_t trig v(phi2b) val=$hi fall=1 td=1600n targ v(phi2b) val=$lo fall=1 td=1600n
let phi2_edge_ns  = 1e9 * phi2_rise_t
let phi2b_edge_ns = 1e9 * phi2b_fall_t
print phi2_edge_ns phi2b_edge_ns

* strobe count and glitch check
let above = v(strobe) gt $half
let npoints = length(above)
let rising = above[1,$&npoints - 1] - above[0,$&npoints - 2]
let strobe_pulses = mean(rising gt 0.5) * length(rising)
meas tran strobe_idle_max max v(strobe) from=700n to=870n
let strobe_idle_max_mv = 1e3 * strobe_idle_max
print strobe_pulses strobe_idle_max_mv
.endc
.end
