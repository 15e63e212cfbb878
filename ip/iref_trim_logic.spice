.subckt iref_trim_logic vdd vss clk rst_n test_mode start decision
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 load
+ code0 code1 code2 code3 code4 code5 code6 round reset latch steer done

* INPUT BRIDGES
* The thresholds follow the deck's .param vdd, not the vdd pin.
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(test_mode vss) %vd(start vss) %vd(decision vss)
+ %vd(code_in0 vss) %vd(code_in1 vss) %vd(code_in2 vss) %vd(code_in3 vss) %vd(code_in4 vss)
+ %vd(code_in5 vss) %vd(code_in6 vss) %vd(load vss)]
+ [d_clk d_rst_n d_test_mode d_start d_decision
+ d_code_in0 d_code_in1 d_code_in2 d_code_in3 d_code_in4 d_code_in5 d_code_in6 d_load] trim_in
.model trim_in adc_bridge (in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1n fall_delay=1n)

* LOGIC
* Pin order must match the bit order of iref_trim_cosim.
atrim [d_clk d_rst_n d_test_mode d_start d_decision
+ d_code_in0 d_code_in1 d_code_in2 d_code_in3 d_code_in4 d_code_in5 d_code_in6 d_load]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_round d_reset d_latch d_steer d_done]
+ trim_rtl
.model trim_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/iref_trim_cosim.vvp"] delay=1n)

* OUTPUT BRIDGES
abridge_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_round d_reset d_latch d_steer
+ d_done]
+ [bridged_code0 bridged_code1 bridged_code2 bridged_code3 bridged_code4 bridged_code5 bridged_code6
+ bridged_round bridged_reset bridged_latch bridged_steer bridged_done] trim_out
.model trim_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

* OUTPUT DRIVERS
* Each output is buffered by two kit inverters on the vdd pin, so the register's outputs ramp with
* the supply as on silicon. Behavioural sources scaled by v(vdd) did the same but slowed the
* transient to nanosecond steps from the first bit whose decision was 1.
xinvert_code0 bridged_code0 vss vss vdd vdd inverted_code0 sky130_fd_sc_hd__inv_2
xdrive_code0 inverted_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__inv_2
xinvert_code1 bridged_code1 vss vss vdd vdd inverted_code1 sky130_fd_sc_hd__inv_2
xdrive_code1 inverted_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__inv_2
xinvert_code2 bridged_code2 vss vss vdd vdd inverted_code2 sky130_fd_sc_hd__inv_2
xdrive_code2 inverted_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__inv_2
xinvert_code3 bridged_code3 vss vss vdd vdd inverted_code3 sky130_fd_sc_hd__inv_2
xdrive_code3 inverted_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__inv_2
xinvert_code4 bridged_code4 vss vss vdd vdd inverted_code4 sky130_fd_sc_hd__inv_2
xdrive_code4 inverted_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__inv_2
xinvert_code5 bridged_code5 vss vss vdd vdd inverted_code5 sky130_fd_sc_hd__inv_2
xdrive_code5 inverted_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__inv_2
xinvert_code6 bridged_code6 vss vss vdd vdd inverted_code6 sky130_fd_sc_hd__inv_2
xdrive_code6 inverted_code6 vss vss vdd vdd code6 sky130_fd_sc_hd__inv_2
xinvert_round bridged_round vss vss vdd vdd inverted_round sky130_fd_sc_hd__inv_2
xdrive_round inverted_round vss vss vdd vdd round sky130_fd_sc_hd__inv_2
xinvert_reset bridged_reset vss vss vdd vdd inverted_reset sky130_fd_sc_hd__inv_2
xdrive_reset inverted_reset vss vss vdd vdd reset sky130_fd_sc_hd__inv_2
xinvert_latch bridged_latch vss vss vdd vdd inverted_latch sky130_fd_sc_hd__inv_2
xdrive_latch inverted_latch vss vss vdd vdd latch sky130_fd_sc_hd__inv_2
xinvert_steer bridged_steer vss vss vdd vdd inverted_steer sky130_fd_sc_hd__inv_2
xdrive_steer inverted_steer vss vss vdd vdd steer sky130_fd_sc_hd__inv_2
xinvert_done bridged_done vss vss vdd vdd inverted_done sky130_fd_sc_hd__inv_2
xdrive_done inverted_done vss vss vdd vdd done sky130_fd_sc_hd__inv_2

.ends iref_trim_logic
