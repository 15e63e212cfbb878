iref line: trim at 27 C and 1.8 V, then both outputs over the supply range at the corner's temperature
.include ../ip/iref_top.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=64 vout=0.6

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, NORMAL MODE, OUTPUTS HELD
xiref vdd 0 out_a out_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done iref_top
Rtest test 0 10meg
Va out_a 0 {vout}
Vb out_b 0 {vout}

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

set corner_temp = $temp
let row_output = @va[dc]
set row_output = "$&row_output"

* trim at 27 C, 1.8 V, outputs at the comparator's threshold
alter vsupply dc = 1.8
alter va dc = 0.6
alter vb dc = 0.6
option temp = 27
set target = 20e-6
.include best_code.inc

* supply sweep at the corner's temperature
alter va dc = $row_output
alter vb dc = $row_output
option temp = $corner_temp

* VDS and VDSAT of every source, cascode and the amplifier's tail, for their margins
* The kit's devices are subcircuits around one BSIM4 instance, whose name carries the device type.
* A stack's margin is that of its upper strip, the one that saturates.
save all
save @m.xiref.xsources.xma_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xsources.xma_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xsources.xca.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xsources.xca.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xsources.xmb_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xsources.xmb_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xsources.xcb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xsources.xcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xsources.xmq_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xsources.xmq_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xsources.xcq.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xsources.xcq.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xoutputs.xmabase_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xoutputs.xmabase_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xoutputs.xmac.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xoutputs.xmac.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xoutputs.xmbbase_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xoutputs.xmbbase_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xoutputs.xmbc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xiref.xoutputs.xmbc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xiref.xamp.xnt.msky130_fd_pr__nfet_01v8[vds] @m.xiref.xamp.xnt.msky130_fd_pr__nfet_01v8[vdsat]
dc vsupply 1.71 1.89 0.09
let ptat = (v(xiref.b) - v(xiref.xcore.e2)) / (8.617333e-5 * ($temp + 273.15) * ln(8))
write line.raw

let span = abs(vector(2))
let span[0] = abs(i(va)[2] - i(va)[0])
let span[1] = abs(i(vb)[2] - i(vb)[0])
let regulation_pct_per_v = 100 * vecmax(span) / 20e-6 / 0.18
echo best_code = $best
echo regulation_pct_per_v = $&regulation_pct_per_v
.endc
.end
