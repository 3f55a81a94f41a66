* ==============================================================================
* sar_logic.spice  Search logic cosimulated in Icarus through d_cosim
* ==============================================================================
* vvp is the compiled sar_cosim (make sar-cosim), relative to the run directory.
.subckt sar_logic clk rst_n bw cmp code0 code1 code2 code3 code4 code5
+ chop strobe_en done cal_fail bw_q vvp="build/sar/sar_cosim.vvp"

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
.model sar_in    adc_bridge in_low={vdd/2}  in_high={vdd/2}
+                           rise_delay=10p  fall_delay=10p
.model sar_core  d_cosim    simulation="ivlng" sim_args=[{vvp}]
+                           delay=300p
.model sar_out   dac_bridge out_low=0       out_high={vdd} out_undef={vdd/2}
+                           t_rise=100p     t_fall=100p    input_load=1f
.model sar_out_n dac_bridge out_low={vdd}   out_high=0     out_undef={vdd/2}
+                           t_rise=100p     t_fall=100p    input_load=1f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The port order of sar_cosim is fixed, most significant bit first. A missing
* vvp file makes ngspice hang rather than stop, so build it before the run.
* Icarus cannot be restarted within one ngspice process, so a deck must hold one
* instance and run one analysis (an op before a tran leaves the logic dead).
ain   [bw cmp rst_n clk] [bw_d cmp_d rst_n_d clk_d] sar_in
acore [bw_d cmp_d rst_n_d clk_d]
+     [code5_d code4_n code3_d code2_n code1_d code0_d
+      chop_d strobe_en_d done_d cal_fail_d bw_q_d] sar_core

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* code4 and code2 arrive inverted, so that the outputs read the reset code 20
* while d_cosim still holds every output at 0 (operating point and first step).
aout  [code5_d code3_d code1_d code0_d chop_d strobe_en_d done_d cal_fail_d
+      bw_q_d]
+     [code5 code3 code1 code0 chop strobe_en done cal_fail bw_q] sar_out
aout_n [code4_n code2_n] [code4 code2] sar_out_n

.ends sar_logic
