iref trim: output A at every code of the nominal die, at the carries of a mismatch sample
.include ../ip/iref_top.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=0
.option reltol=1e-6

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, NORMAL MODE
xiref vdd 0 load_a load_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done iref_top
Rtest test 0 10meg

* 1 in a mismatch sample, 0 on the nominal die
Vmismatch mismatch 0 {MC_MM_SWITCH}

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
* A point that the power-on transient finished sat 0.011 % off, which put one step 0.504 % at
* ss_cold. With a gmin of 1e-15 S gmin stepping finishes every code.
option gmin=1e-15

* Over mismatch samples only the seven kinds of carry and the last code are taken, because a binary
* code has no other steps: code c to c + 1 turns on bit k and off every bit below it, for c = 2^k - 1.
set appendwrite
alter vselect dc = 0
.include checked_op.inc
let flag = v(mismatch)
set samples = "$&flag"
let code = 0
let samples = $samples
write trim.raw i(va) code samples
if $samples gt 0.5
  foreach code 1 2 3 4 7 8 15 16 31 32 63 64 127
    alter vselect dc = $code
    .include checked_op.inc
    let code = $code
    let samples = $samples
    write trim.raw i(va) code samples
  end
else
  set code = 1
  repeat 127
    alter vselect dc = $code
    .include checked_op.inc
    let code = $code
    let samples = $samples
    write trim.raw i(va) code samples
    let next = $code + 1
    set code = "$&next"
  end
end
.endc
.end
