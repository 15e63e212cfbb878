.subckt iref_startup vdd vss vg vcas sense

* REPLICA OF THE BRANCH CURRENT
* 0.5 uA copy of vg into a string that stands for an R2 leg at 1.6 times 26 times its value, tapped at
* the same ratio, so the injector runs while ta is above 1.6 times the tap voltage that the whole branch
* current would make in R2 alone. A running core sits at 0.5 to 0.8 of it, the dead zone at 1 to 2.6.
* sense is ta, not node a, because at 1.71 V and -40 C node a plus a PMOS VSG leaves the tail no room.
XMC vref vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.05 l=9 ad=0.3 as=0.3 pd=2.68 ps=2.68
XRT1 vref r1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRT2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRT3 r2 vtap vss sky130_fd_pr__res_high_po w=0.35 l=415
XRB1 vtap r3 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRB2 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=505
* Hysteresis: while the injector runs, this segment is shorted, so the release waits for the
* PNPs to carry more of the branch than it takes to fall back
XRH r4 rh vss sky130_fd_pr__res_high_po w=0.35 l=250
XRL rh vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XMH rh inject vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RATIO COMPARATOR
* Its tail does not depend on vg, so it decides with the core off. Two long devices in series give
* twice the current of the four that there were, so that the tail can charge the network on inject.
XT1 t1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2 tail vss t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The vtap side is four times wider, so with both inputs at 0 V (supply ramp, core off) the
* injector runs. That is 36 mV of offset at -40 C, about 8 sigma of the pair's and the mirror's
* mismatch. At 3:2 on 2/2 um devices it was 10 mV, and one ss_cold sample in ten kept the injector off.
XPS ds sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR inject vtap tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNS ds ds vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR inject ds vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INJECTOR
* Sinks from vg, which turns on the core sources, the amplifier tail, the cascode bias and the Q3 bias
* at once. Its size is a compromise: at 2/1 um the kick made the loop dip below the release point at
* ss and -40 C and the two relaxed against each other at about 1 MHz, and at 0.42/2 um it lost to an
* amplifier offset of the wrong sign and left the core in the dead zone.
XMI vg inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATE PULL-DOWN
* Brings vcas down while the injector runs, so that the core sources' cascodes conduct as soon as the
* replica does. At the minimum width it takes vcas 0.2 V or more below its running value at every
* corner and crossing. At 1/1 um it held vcas near 50 mV, and at ss, -40 C and 1.89 V the outputs
* overshot further after the release and settled 5 us later.
XMV vcas inject vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LAG-LEAD ON INJECT
* 1 pF through 1.1 Mohm. Bare, the comparator and injector acted as a relay around the replica's lag,
* and until the amplifier took vg over they limit-cycled at about 1.35 MHz at ss and -40 C. A bare
* gate capacitor on inject made the loop ring at 2.9 us instead.
* High poly, not xhigh: xhigh's voltage term turns its body negative above about 1.3 kV, and with the
* benches' 1 Tohm node shunt an operating point solved to inject at 2.83 V, above the supply.
XRI1 inject ri1 vss sky130_fd_pr__res_high_po w=0.35 l=370
XRI2 ri1 ri2 vss sky130_fd_pr__res_high_po w=0.35 l=370
XRI3 ri2 ri vss sky130_fd_pr__res_high_po w=0.35 l=370
XCI ri vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends iref_startup
