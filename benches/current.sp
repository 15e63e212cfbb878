iref current: supply current after the trim, test mode off, outputs into their diode loads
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
Va load_a diode_a 0
Vb load_b diode_b 0
XDA diode_a diode_a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB diode_b diode_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

set target = 20e-6
.include best_code.inc
.include checked_op.inc

* A transient from the operating point, because a latch left metastable by the operating point
* would show a current that the part never draws.
tran 50n 40u
meas tran supply_average avg i(vsupply) from=20u to=40u
let idd_ua = -1e6 * supply_average
echo best_code = $best
echo idd_ua = $&idd_ua

* pull-down on vcas, off once the injector has released
let pulldown_off_pa = 1e12 * @m.xiref.xstartup.xmv.msky130_fd_pr__nfet_01v8[id]
echo pulldown_off_pa = $&pulldown_off_pa

* the same at both ends of the code, for the datasheet
foreach end 0 127
  alter vselect dc = $end
  .include checked_op.inc
  tran 50n 40u
  meas tran supply_average avg i(vsupply) from=20u to=40u
  let idd_ua = -1e6 * supply_average
  echo idd_code{$end}_ua = $&idd_ua
end
.endc
.end
