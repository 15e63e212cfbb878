iref amp_noise: input-referred noise of the error amplifier alone at 10 kHz
.include ../ip/iref_amp.spice

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Vcas vcas 0 0.6
Vinn inn 0 dc 0.75 ac 1

* AMPLIFIER
xamp vdd 0 inp inn out out vcas iref_amp

* FEEDBACK
* Closed for the operating point only: the large capacitor grounds inp above a few mHz, so the
* bench source and resistor add no noise at 10 kHz
XP_0 fed out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.88 l=9 ad=7.8 as=7.8 pd=54.34 ps=54.34
Rload fed 0 56k
Rdc fed inp 1g
Cac inp 0 1
Cout out 0 40p

* KLU breaks .noise, so this bench keeps the default solver
.control
set num_threads=1
.include settled_op.inc
op
noise v(out) vinn lin 1 10k 10k 1
setplot noise1
let density_nv = 1e9 * inoise_spectrum
let output_nv = 1e9 * onoise_spectrum
echo output_nv = $&output_nv
echo density_nv = $&density_nv
write amp_noise.raw
.endc
.end
