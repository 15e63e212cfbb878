* Tester side of the code pins: the code is the voltage of vselect, in volts, so that one DC sweep of
* vselect steps through every code without reloading the circuit.
Vselect select 0 {code}
Bcode0 code_in0 0 V = {vdd}*(floor((v(select)+0.5)/1) - 2*floor((v(select)+0.5)/2))
Bcode1 code_in1 0 V = {vdd}*(floor((v(select)+0.5)/2) - 2*floor((v(select)+0.5)/4))
Bcode2 code_in2 0 V = {vdd}*(floor((v(select)+0.5)/4) - 2*floor((v(select)+0.5)/8))
Bcode3 code_in3 0 V = {vdd}*(floor((v(select)+0.5)/8) - 2*floor((v(select)+0.5)/16))
Bcode4 code_in4 0 V = {vdd}*(floor((v(select)+0.5)/16) - 2*floor((v(select)+0.5)/32))
Bcode5 code_in5 0 V = {vdd}*(floor((v(select)+0.5)/32) - 2*floor((v(select)+0.5)/64))
