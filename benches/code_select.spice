* Tester side of the code pins: the code is the voltage of vselect, in volts, so that alter vselect
* moves to any code without reloading the circuit.
* Source stepping scales vselect with every other source, and floor() of it alone gave lower codes on
* the way. The code is therefore read against vunit, which stepping scales alike, and the levels
* scale with vunit as a tester's would with its supply. Between integers each bit is interpolated,
* so the levels are continuous in vselect and exact at every code.
.func code_bit(number, weight) {floor(number / weight) - 2 * floor(number / (2 * weight))}
.func code_level(ratio, weight) {code_bit(floor(ratio), weight)
+ + (ratio - floor(ratio)) * (code_bit(floor(ratio) + 1, weight) - code_bit(floor(ratio), weight))}
Vselect select 0 {code}
Vunit unit 0 1
Bcode0 code_in0 0 V = {vdd} * v(unit) * code_level(v(select) / max(v(unit), 1e-6), 1)
Bcode1 code_in1 0 V = {vdd} * v(unit) * code_level(v(select) / max(v(unit), 1e-6), 2)
Bcode2 code_in2 0 V = {vdd} * v(unit) * code_level(v(select) / max(v(unit), 1e-6), 4)
Bcode3 code_in3 0 V = {vdd} * v(unit) * code_level(v(select) / max(v(unit), 1e-6), 8)
Bcode4 code_in4 0 V = {vdd} * v(unit) * code_level(v(select) / max(v(unit), 1e-6), 16)
Bcode5 code_in5 0 V = {vdd} * v(unit) * code_level(v(select) / max(v(unit), 1e-6), 32)
Bcode6 code_in6 0 V = {vdd} * v(unit) * code_level(v(select) / max(v(unit), 1e-6), 64)
