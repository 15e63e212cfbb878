.subckt iref_cascode_bias vdd vss vg vcas

* REFERENCE CURRENT
* 2.5 uA copy of vg. It is the one device on vg without a cascode: cascoded by its own output, it
* held vcas near vdd with no current at ss and -40 C, so nothing started.
XMR nr vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=9 ad=1.51 as=1.51 pd=10.98 ps=10.98

* NMOS MIRROR
XN1 nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 vcas nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE GATE
* A weak diode sets vcas one VSG plus a source's saturation voltage below vdd. Its width splits the
* room between the stacks and the mirror cascodes: 0.6 um starved the cascodes at 85 C with the
* output at 1.0 V, 1 um left the stacks 45 mV above VDSAT. The branch runs at the reference itself.
* At power-up the start-up pulls vcas down while its injector runs, since 2.5 uA alone would leave
* vcas microseconds behind vg with about 800 um2 of cascode gates on it.
XMD vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
.ends iref_cascode_bias
