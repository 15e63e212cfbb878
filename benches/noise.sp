iref noise: output current noise of each output into its diode load at 10 kHz, after the trim
.include ../ip/iref_top.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=64
.option itl1=1000

* SUPPLY
Vsupply supply 0 dc {vdd} ac 1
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

* CURRENT SENSE
* .noise takes a voltage, so each ammeter's current is read as volts across 1 ohm
Hsense_a sense_a 0 Va 1
Hsense_b sense_b 0 Vb 1

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

set target = 20e-6
.include best_code.inc

* the point that .noise solves again and works about
.include checked_op.inc
noise v(sense_a) vsupply lin 1 10k 10k 1
write noise_a.raw all
noise v(sense_b) vsupply lin 1 10k 10k 1
write noise_b.raw all
* output A's spectrum for the datasheet's curve
* The sweep leaves its integral as the current plot, and its densities in the plot before
noise v(sense_a) vsupply dec 5 100 1meg
setplot previous
write noise_spectrum.raw onoise_spectrum
echo best_code = $best
.endc
.end
