.subckt iref_comparator vdd vss in reset latch enable decision

* ENABLE AND HEADERS
* Each gain stage has its own header. With one shared header, the current step of stage 3 at
* reset release moved the stage 1 trip point by about 1 mV, which is 10 nA at 100 pF.
xpen enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet at l=0.35, l=0.15 leaks 32 nA at ff 85 C
xnen enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load only
xph1 vdd1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 32 mV drop at 35 uA (ff), l=0.5 for low off leakage
xph2 vdd2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage 2 draws at most 7.5 uA
xph3 vdd3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage 3 draws at most 7.5 uA

* STAGE 1
* The pin is the input. During reset the stage closes on itself through xr1, so the pin is held at
* the trip point and the offset of the stage is stored on the pin capacitance.
xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 16.6 at 11.6 uA (tt), l=1 for gain, 0.9 uA at ss still holds the pin within 70 mV at 3.5 uA
xp1 s1 in vdd1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 12.6, twice the nfet width puts the trip point at 0.61 to 0.71 V
xr1 in reset s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.1 kohm (7 mV at 3.5 uA), injects at most 0.1 mV on 10 pF against a 25 mV signal

* STAGE 2
xcc s1 s2in sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, large against the stage 2 gate capacitance (about 30 fF)
xn2 s2 s2in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 15.6 at 2.5 uA (tt), gain only
xp2 s2 s2in vdd2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12.4, same ratio as stage 1
xr2 s2in reset s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for least injection on the small s2in node

* STAGE 3
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of stage 2, so the trip point matches the s2 reset level
xp3 s3 s2 vdd3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of stage 2

* GATED DATA
* d = s3 nor enb, so the latch input is 0 while disabled and s3 floats.
xpd1 dm s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.5 limits the crowbar current while s3 sits mid-rail in reset
xpd2 d enb dm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
xnd1 d s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 as for xpd1
xnd2 d enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* LATCH
* The feedback gate is a nor with enb, so the stored bit is cleared while disabled.
xplb latb latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
xnlb latb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnt1 d latch x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, minimum
xpt1 d latb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input gate, logic pfet
xpq xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
xnq xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpf1 xm xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
xpf2 xf enb xm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
xnf1 xf xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnf2 xf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnt2 xf latb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, minimum
xpt2 xf latch x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback gate, logic pfet

* OUTPUT
xpo decision xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pfet
xno decision xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends iref_comparator
