* ==============================================================================
* chip.spice  Calibrated filter with bias DAC and search logic
* ==============================================================================
* Digital nets of the search logic pass through sky130_fd_sc_hd buffers on
* their way to and from the analog blocks. The code nets are ports, so a bench
* can observe them, or hold them with static sources for AC and noise runs.

.subckt chip inp inn outp outn vcm ibias refp refn frefp frefn clk rst_n bw done
+ cal_fail code0 code1 code2 code3 code4 code5 vdd vss

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
xfilter inp inn outp outn vcm pbias nbias full vdd vss filter
xcal refp refn frefp frefn clk_a chop_a strobe_en_a cmp_a vcm pbias nbias full vdd
+ vss calibrator
xdac ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd vss bias_dac

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------
xsar clk_a rst_n_l bw_l cmp_l code0_l code1_l code2_l code3_l code4_l code5_l chop_l
+ strobe_en_l done_l cal_fail_l bw_q_l sar_logic

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------
* into the chip
xbclk clk vss vss vdd vdd clk_a sky130_fd_sc_hd__buf_2
xbrst rst_n vss vss vdd vdd rst_n_l sky130_fd_sc_hd__buf_2
xbbw bw vss vss vdd vdd bw_l sky130_fd_sc_hd__buf_2
xbcmp cmp_a vss vss vdd vdd cmp_l sky130_fd_sc_hd__buf_2

* logic to analog
xbc0 code0_l vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbc1 code1_l vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc2 code2_l vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc3 code3_l vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc4 code4_l vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc5 code5_l vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbchop chop_l vss vss vdd vdd chop_a sky130_fd_sc_hd__buf_2
xbsen strobe_en_l vss vss vdd vdd strobe_en_a sky130_fd_sc_hd__buf_2

* mode, registered at reset release: full is high in the 1 MHz mode
xifull bw_q_l vss vss vdd vdd full sky130_fd_sc_hd__inv_2

* status out
xbdone done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbfail cal_fail_l vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2

.ends chip
