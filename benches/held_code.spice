* Stands in for the trim logic in benches that hold a code in normal mode, as after a load: the
* register's outputs follow code_in through the resistance of a logic output, with half on.
* A set bit sits at the vdd pin, not at the deck's supply, so the code ramps with the supply as
* the register's outputs would.
.subckt iref_trim_logic vdd vss clk rst_n test_mode start decision code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 load code0 code1 code2 code3 code4 code5 half reset latch steer done
B0 h0 vss V = v(code_in0, vss) > {vdd / 2} ? v(vdd, vss) : 0
B1 h1 vss V = v(code_in1, vss) > {vdd / 2} ? v(vdd, vss) : 0
B2 h2 vss V = v(code_in2, vss) > {vdd / 2} ? v(vdd, vss) : 0
B3 h3 vss V = v(code_in3, vss) > {vdd / 2} ? v(vdd, vss) : 0
B4 h4 vss V = v(code_in4, vss) > {vdd / 2} ? v(vdd, vss) : 0
B5 h5 vss V = v(code_in5, vss) > {vdd / 2} ? v(vdd, vss) : 0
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
