* Stands in for the trim logic in benches that hold one code in normal mode: the register's
* outputs become levels set by .param code, driven through the resistance of a logic output.
.subckt iref_trim_logic vdd vss clk rst_n test_mode start decision code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 load code0 code1 code2 code3 code4 code5 half reset latch steer done
Vc0 h0 vss {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 h1 vss {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 h2 vss {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 h3 vss {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 h4 vss {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 h5 vss {vdd*(floor(code/32)-2*floor(code/64))}
Vhalf hh vss {vdd*half_on}
Rc0 h0 code0 500
Rc1 h1 code1 500
Rc2 h2 code2 500
Rc3 h3 code3 500
Rc4 h4 code4 500
Rc5 h5 code5 500
Rhalf hh half 500
Rreset vdd reset 500
Rlatch latch vss 500
Rsteer steer vss 500
Rdone done vss 500
.ends iref_trim_logic
