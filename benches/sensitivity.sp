iref sensitivity: output A against the voltage between the taps, with the loop broken at vg
.include iref_top_loop.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=64

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, LOOP OPEN AT VG
* vg is forced and swept, the amplifier output vg_amp drives only its own diode
xiref vdd 0 out_a out_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done vg_amp vg iref_top_loop
Rtest test 0 10meg
Vforce vg 0 1
Va out_a 0 0.6
Vb out_b 0 0.6

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

* Where the taps are equal the loop would sit, and the slope there is the output's change for a
* voltage between the taps, the same as for an offset in series with the amplifier input.
dc vforce 0.2 1.6 0.002
let taps = v(xiref.a) - v(xiref.b)
meas dc vg_operating when taps=0 cross=last
let up = vg_operating + 0.002
let down = vg_operating - 0.002
meas dc current_up find i(va) at=up
meas dc current_down find i(va) at=down
meas dc taps_up find taps at=up
meas dc taps_down find taps at=down
meas dc current_operating find i(va) at=vg_operating
let tap_gain_pct_per_mv = abs(100 * (current_up - current_down) / current_operating / (1000 * (taps_up - taps_down)))
let operating_ua = 1e6 * current_operating
echo operating_ua = $&operating_ua
echo tap_gain_pct_per_mv = $&tap_gain_pct_per_mv

* the operating point itself, vg forced where the taps are equal
let operating = vg_operating
set operating = "$&operating"
alter vforce dc = $operating
.include checked_op.inc
.endc
.end
