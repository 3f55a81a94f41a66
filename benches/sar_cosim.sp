sar_logic cosimulation against a behavioural comparator
* ==============================================================================
* sar_cosim.sp  Cosimulation check of sar_logic
* ==============================================================================
* Run from the project root after make sar-cosim.

.param vdd    = 1.8
.param target = 37.4
.param offset = 1.3

.include spice/sar_logic.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vclk  clk   0 pulse(0 {vdd} 0 1n 1n 124n 250n)
vrst  rst_n 0 pwl(0 0 2.1u 0 2.101u {vdd})

* bw is high at the release and falls in pass A, which bw_q must ignore.
vbw   bw    0 pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------
xsar  clk rst_n bw cmp code0 code1 code2 code3 code4 code5 chop strobe_en done
+     cal_fail bw_q sar_logic

* ------------------------------------------------------------------------------
* Comparator model
* ------------------------------------------------------------------------------
* The chopper negates the signal but not the offset, and the decision is latched
* at the falling clock edge while strobe_en is high.
bcode codev 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
+                  + 16*v(code4) + 32*v(code5)) / {vdd}
bsign signv 0 v = v(chop) > {vdd/2} ? {target} - v(codev) - {offset}
+                                   : v(codev) - {target} - {offset}
.model cmp_in   adc_bridge in_low=0         in_high=0
+                          rise_delay=10p    fall_delay=10p
.model clk_in   adc_bridge in_low={vdd/2}   in_high={vdd/2}
+                          rise_delay=10p    fall_delay=10p
.model cmp_gate d_and      rise_delay=10p    fall_delay=10p   input_load=1f
.model cmp_ff   d_dff      clk_delay=100p    set_delay=100p   reset_delay=100p
+                          rise_delay=100p   fall_delay=100p  ic=0
+                          data_load=1f      clk_load=1f      set_load=1f
+                          reset_load=1f
.model cmp_out  dac_bridge out_low=0         out_high={vdd}   out_undef={vdd/2}
+                          t_rise=100p       t_fall=100p      input_load=1f
acmp_in   [signv] [decision] cmp_in
aclk_in   [clk strobe_en] [clk_d strobe_en_d] clk_in
astrobe   [~clk_d strobe_en_d] strobe cmp_gate
alatch    decision strobe NULL NULL latched NULL cmp_ff
aout      [latched] [cmp] cmp_out

.control
set noaskquit
tran 5n 45u
meas tran reset_low  min  v(codev)    from=0 to=2.2u
meas tran reset_high max  v(codev)    from=0 to=2.2u
meas tran bw_reset   max  v(bw_q)     from=0 to=2.2u
meas tran bw_search  min  v(bw_q)     from=3u to=44.9u
meas tran final_code find v(codev)    at=44.9u
meas tran done_v     find v(done)     at=44.9u
meas tran fail_v     find v(cal_fail) at=44.9u
meas tran done_at    when v(done)=0.9 rise=1
let code_out      = floor(final_code + 0.5)
let low_out       = floor(reset_low + 0.5)
let high_out      = floor(reset_high + 0.5)
let bw_reset_out  = bw_reset gt 0.9
let bw_search_out = bw_search gt 0.9
let done_out      = done_v gt 0.9
let fail_out      = fail_v gt 0.9
let done_us       = (done_at - 2.1u) * 1e6
echo "reset_code_min = $&low_out"
echo "reset_code_max = $&high_out"
echo "bw_q_in_reset = $&bw_reset_out"
echo "bw_q_held = $&bw_search_out"
echo "code = $&code_out"
echo "done = $&done_out"
echo "cal_fail = $&fail_out"
echo "done_us = $&done_us"
.endc

.end
