iref startup: both outputs after a supply ramp from 0 V, into their diode loads
.include ../ip/iref_top.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=64 ramp=30u

* SUPPLY RAMP
* The ramp is put on only for the transient. The transient that finishes a failed operating point
* takes a source's value at 0 s, which the ramp sets to 0 V, so with the ramp in place a point at
* ss_cold ended with the supply at 0 V.
Vsupply supply 0 dc 1.8
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, NORMAL MODE
xiref vdd 0 load_a load_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done iref_top
Rtest test 0 10meg

* ADC BIAS MIRRORS
Va load_a diode_a 0
Vb load_b diode_b 0
XDA diode_a diode_a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB diode_b diode_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RUN PARAMETERS
* The post script takes the ramp and the final supply from these two nodes
Vramp_seconds ramp_seconds 0 {ramp}
Vfinal_supply final_supply 0 {vdd}

.tran 20n {ramp + 150u} 0 {min(ramp / 200, 500n)} uic
* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

* trim at 27 C and 1.8 V, then ramp at the corner with the code held, as after a load
set corner_temp = $temp
option temp = 27
set target = 20e-6
.include best_code.inc
echo best_code = $best

* the operating point at the same code, supply and temperature, which the final values must match
option temp = $corner_temp
let final_supply = @vfinal_supply[dc]
set final_supply = "$&final_supply"
alter vsupply dc = $final_supply
.include checked_op.inc
write startup_op.raw i(va) i(vb)

* ramp of the source from 0 V to the corner's supply
let ramp = @vramp_seconds[dc]
alter vsupply pwl = [ 0 0 $&ramp $final_supply ]

* Saved here, not by .save, because a .save would also strip the operating points that are checked.
save i(va) i(vb) v(vdd) v(supply) v(ramp_seconds) v(final_supply) v(xiref.vg) v(xiref.xstartup.inject)
save v(xiref.a) v(xiref.ta) v(xiref.vcas) v(xiref.xamp.x) v(xiref.xstartup.vtap) v(xiref.xstartup.tail)
run
write startup.raw
.endc
.end
