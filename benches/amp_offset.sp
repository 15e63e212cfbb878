iref amp_offset: input offset of the error amplifier alone, closed around a bench source and resistor
.include ../ip/iref_amp.spice

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Vcas vcas 0 0.6
Vinn inn 0 0.75

* AMPLIFIER
* out drives its own vg pin, as in the top level
xamp vdd 0 inp inn out out vcas iref_amp

* FEEDBACK
* A core source's 32 strips into a resistor stand in for the core, so inp follows inn
XP_0 inp out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.88 l=9 ad=7.8 as=7.8 pd=54.34 ps=54.34
Rload inp 0 56k
Cout out 0 40p

.option klu
.control
set num_threads=1
.include settled_op.inc
op
let offset_mv = 1000 * (v(inn) - v(inp))
let vg = v(out)
let x_minus_dm = v(xamp.x) - v(xamp.dm)
echo vg = $&vg
echo x_minus_dm = $&x_minus_dm
echo offset_mv = $&offset_mv
.endc
.end
