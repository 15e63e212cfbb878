iref trimmed: trim at 27 C and 1.8 V, then both outputs from -40 to 85 C at the row's supply and output voltage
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

* the row's conditions, kept for after the trim
let row_supply = @vsupply[dc]
let row_output = @va[dc]
set row_supply = "$&row_supply"
set row_output = "$&row_output"

* trim at 27 C, 1.8 V, outputs at the comparator's threshold
* The tester's 20 nA and the comparator's 25 nA can each move the trip point, so the part is trimmed
* to 20 uA less and more 45 nA, and the worse of the two is the result.
alter vsupply dc = 1.8
alter va dc = 0.6
alter vb dc = 0.6
option temp = 27
set target = 19.955e-6
.include best_code.inc
set code_low = $best
set target = 20.045e-6
.include walk_code.inc
set code_high = $best

* trimmed and untrimmed over temperature
alter vsupply dc = $row_supply
alter va dc = $row_output
alter vb dc = $row_output
alter vselect dc = $code_low
set sweep_file = trimmed_low.raw
.include temperature_sweep.inc
* a trim that ends on the same code as another is not swept again
if $code_high eq $code_low
  shell cp trimmed_low.raw trimmed_high.raw
else
  alter vselect dc = $code_high
  set sweep_file = trimmed_high.raw
  .include temperature_sweep.inc
end
if $code_low eq 64
  shell cp trimmed_low.raw untrimmed.raw
else
  if $code_high eq 64
    shell cp trimmed_high.raw untrimmed.raw
  else
    alter vselect dc = 64
    set sweep_file = untrimmed.raw
    .include temperature_sweep.inc
  end
end
echo code_low = $code_low
echo code_high = $code_high
.endc
.end
