.subckt iref_top vdd vss out_a out_b test clk rst_n test_mode start code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 code_in6 load code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 code_out6 done

* REFERENCE
xsources vdd vss vg vcas a b c iref_sources
xcore a b ta c vss iref_core
xamp vdd vss b a vg vg vcas iref_amp
xstartup vdd vss vg vcas ta iref_startup
xbias vdd vss vg vcas iref_cascode_bias

* OUTPUTS
xoutputs vdd vss vg vcas code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 round_n steer out_a out_b test
+ iref_outputs

* TEST MODE
xcomparator vdd vss test reset latch steer decision iref_comparator
xtrim vdd vss clk rst_n test_mode start decision code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ load code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 code_out6 round reset latch steer done
+ iref_trim_logic

* SWITCH DRIVERS
xdrive0 code_out0 vss vss vdd vdd code_n0 sky130_fd_sc_hd__inv_2
xdrive1 code_out1 vss vss vdd vdd code_n1 sky130_fd_sc_hd__inv_2
xdrive2 code_out2 vss vss vdd vdd code_n2 sky130_fd_sc_hd__inv_2
xdrive3 code_out3 vss vss vdd vdd code_n3 sky130_fd_sc_hd__inv_2
xdrive4 code_out4 vss vss vdd vdd code_n4 sky130_fd_sc_hd__inv_2
xdrive5 code_out5 vss vss vdd vdd code_n5 sky130_fd_sc_hd__inv_2
xdrive6 code_out6 vss vss vdd vdd code_n6 sky130_fd_sc_hd__inv_2
xdrive_round round vss vss vdd vdd round_n sky130_fd_sc_hd__inv_2

* WIRE LOADS
* Estimates for routing that is not drawn yet: about 0.1 fF/um of metal 1 over the run of each net.
* The core's extraction ends at its pins, so a, b, ta and c get the run from the core's edge to the
* sources and the amplifier's inputs (200 um) or to the start-up and the Q3 bias (100 um).
Cwire_vg vg vss 60f
Cwire_vcas vcas vss 40f
Cwire_a a vss 20f
Cwire_b b vss 20f
Cwire_ta ta vss 10f
Cwire_c c vss 10f
Cwire_test test vss 30f
Cwire_out_a out_a vss 30f
Cwire_out_b out_b vss 30f
.ends iref_top
