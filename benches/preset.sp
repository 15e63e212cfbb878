iref preset: release from a branch current preset near the dead zone, at the corner's full supply
.include iref_top_loop.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param code=64 wire=1g force=1m vg_preset=1

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE
* wire closes the loop at vg and force holds vg while the presets are mapped, each by a
* parameter, because a reset drops what alter changed
xiref vdd 0 load_a load_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done vg_amp vg iref_top_loop
Rwire vg_amp vg {wire}
Rforce forced vg {force}
Vforce forced 0 1
.ic v(vg)={vg_preset}
Rtest test 0 10meg

* ADC BIAS MIRRORS
Va load_a diode_a 0
Vb load_b diode_b 0
XDA diode_a diode_a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB diode_b diode_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

* vg for branch currents of 1 and 2.5 uA, read as output A at 1.51 times the branch
dc vforce 0.2 1.6 0.002
meas dc vg_one when i(va)=1.51e-6 cross=last
meas dc vg_two_half when i(va)=3.78e-6 cross=last
let one = vg_one
let two_half = vg_two_half
set vg_one = "$&one"
set vg_two_half = "$&two_half"

* release from each preset with the loop closed and vg free
set appendwrite
alterparam wire = 1m
alterparam force = 1t
alterparam vg_preset = $vg_one
reset
tran 20n 150u 0 50n
meas tran final_one avg i(va) from=140u to=150u
let final_one_ua = 1e6 * final_one
echo final_one_ua = $&final_one_ua
write preset.raw i(va) i(vb) v(vg) v(xiref.xstartup.inject)
alterparam vg_preset = $vg_two_half
reset
tran 20n 150u 0 50n
meas tran final_two_half avg i(va) from=140u to=150u
let final_two_half_ua = 1e6 * final_two_half
echo final_two_half_ua = $&final_two_half_ua
write preset.raw i(va) i(vb) v(vg) v(xiref.xstartup.inject)
.endc
.end
