* Stands in for the trim logic in benches that hold a code in normal mode, as after a load: the
* register's outputs follow code_in through the resistance of a logic output, with round on.
* A set bit sits at the vdd pin, not at the deck's supply, so the code ramps with the supply as
* the register's outputs would. The product form is kept continuous on purpose, because a
* threshold on code_in sent the operating points of best_code.inc to other solutions.
.subckt iref_trim_logic vdd vss clk rst_n test_mode start decision code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 code_in6 load code0 code1 code2 code3 code4 code5 code6 round reset latch steer done
B0 h0 vss V = v(vdd, vss) * v(code_in0, vss) / {vdd}
B1 h1 vss V = v(vdd, vss) * v(code_in1, vss) / {vdd}
B2 h2 vss V = v(vdd, vss) * v(code_in2, vss) / {vdd}
B3 h3 vss V = v(vdd, vss) * v(code_in3, vss) / {vdd}
B4 h4 vss V = v(vdd, vss) * v(code_in4, vss) / {vdd}
B5 h5 vss V = v(vdd, vss) * v(code_in5, vss) / {vdd}
B6 h6 vss V = v(vdd, vss) * v(code_in6, vss) / {vdd}
Rc0 h0 code0 500
Rc1 h1 code1 500
Rc2 h2 code2 500
Rc3 h3 code3 500
Rc4 h4 code4 500
Rc5 h5 code5 500
Rc6 h6 code6 500
Rround vdd round 500
Rreset vdd reset 500
Rlatch latch vss 500
Rsteer steer vss 500
Rdone done vss 500
.ends iref_trim_logic
