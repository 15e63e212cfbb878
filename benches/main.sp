iref main: both outputs at the best code, found on operating points at the corner's supply and temperature
.include ../ip/iref_top.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=64

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, NORMAL MODE
xiref vdd 0 load_a load_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done iref_top
Rtest test 0 10meg

* ADC BIAS MIRRORS
* Diode-connected nfet_01v8 at about 0.75 V, with an ammeter in series
Va load_a diode_a 0
Vb load_b diode_b 0
XDA diode_a diode_a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB diode_b diode_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

* untrimmed, at the reset code
.include checked_op.inc
let both = abs(vector(2))
let both[0] = abs(i(va) - 20e-6)
let both[1] = abs(i(vb) - 20e-6)
let untrimmed_pct = 100 * vecmax(both) / 20e-6
set untrimmed_pct = "$&untrimmed_pct"

set target = 20e-6
.include best_code.inc

* both outputs at the best code
.include checked_op.inc
let both = abs(vector(2))
let both[0] = abs(i(va) - 20e-6)
let both[1] = abs(i(vb) - 20e-6)
let error_pct = 100 * vecmax(both) / 20e-6
let out_a_ua = 1e6 * i(va)
let out_b_ua = 1e6 * i(vb)
echo best_code = $best
echo out_a_ua = $&out_a_ua
echo out_b_ua = $&out_b_ua
echo error_pct = $&error_pct
echo untrimmed_pct = $untrimmed_pct
.endc
.end
