* Stands in for the trim logic in benches that hold a code in normal mode, as after a load: the
* register's outputs follow code_in through the resistance of a logic output, with half on.
.subckt iref_trim_logic vdd vss clk rst_n test_mode start decision code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 load code0 code1 code2 code3 code4 code5 half reset latch steer done
E0 h0 vss code_in0 vss 1
E1 h1 vss code_in1 vss 1
E2 h2 vss code_in2 vss 1
E3 h3 vss code_in3 vss 1
E4 h4 vss code_in4 vss 1
E5 h5 vss code_in5 vss 1
Rc0 h0 code0 500
Rc1 h1 code1 500
Rc2 h2 code2 500
Rc3 h3 code3 500
Rc4 h4 code4 500
Rc5 h5 code5 500
Rhalf vdd half 500
Rreset vdd reset 500
Rlatch latch vss 500
Rsteer steer vss 500
Rdone done vss 500
.ends iref_trim_logic
