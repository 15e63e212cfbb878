.subckt iref_trim_logic vdd vss clk rst_n test_mode start decision
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 load
+ code0 code1 code2 code3 code4 code5 half reset latch steer done

* INPUT BRIDGES
* The thresholds follow the deck's .param vdd, not the vdd pin.
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(test_mode vss) %vd(start vss) %vd(decision vss)
+ %vd(code_in0 vss) %vd(code_in1 vss) %vd(code_in2 vss) %vd(code_in3 vss) %vd(code_in4 vss)
+ %vd(code_in5 vss) %vd(load vss)]
+ [d_clk d_rst_n d_test_mode d_start d_decision
+ d_code_in0 d_code_in1 d_code_in2 d_code_in3 d_code_in4 d_code_in5 d_load] trim_in
.model trim_in adc_bridge (in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1n fall_delay=1n)

* LOGIC
* Pin order must match the bit order of iref_trim_cosim.
atrim [d_clk d_rst_n d_test_mode d_start d_decision
+ d_code_in0 d_code_in1 d_code_in2 d_code_in3 d_code_in4 d_code_in5 d_load]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_half d_reset d_latch d_steer d_done] trim_rtl
.model trim_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/iref_trim_cosim.vvp"] delay=1n)

* OUTPUT BRIDGES
abridge_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_half d_reset d_latch d_steer d_done]
+ [bridged_code0 bridged_code1 bridged_code2 bridged_code3 bridged_code4 bridged_code5 bridged_half
+ bridged_reset bridged_latch bridged_steer bridged_done] trim_out
.model trim_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

* OUTPUT LEVELS
* The bridges swing to the deck's supply, so each output is scaled to the vdd pin. The register's
* outputs then ramp with the supply, as on silicon, and an unknown output sits at half of it.
Bcode0 code0 vss V = v(vdd, vss) * v(bridged_code0, vss) / {vdd}
Bcode1 code1 vss V = v(vdd, vss) * v(bridged_code1, vss) / {vdd}
Bcode2 code2 vss V = v(vdd, vss) * v(bridged_code2, vss) / {vdd}
Bcode3 code3 vss V = v(vdd, vss) * v(bridged_code3, vss) / {vdd}
Bcode4 code4 vss V = v(vdd, vss) * v(bridged_code4, vss) / {vdd}
Bcode5 code5 vss V = v(vdd, vss) * v(bridged_code5, vss) / {vdd}
Bhalf half vss V = v(vdd, vss) * v(bridged_half, vss) / {vdd}
Breset reset vss V = v(vdd, vss) * v(bridged_reset, vss) / {vdd}
Blatch latch vss V = v(vdd, vss) * v(bridged_latch, vss) / {vdd}
Bsteer steer vss V = v(vdd, vss) * v(bridged_steer, vss) / {vdd}
Bdone done vss V = v(vdd, vss) * v(bridged_done, vss) / {vdd}

.ends iref_trim_logic
