.subckt iref_amp vdd vss inp inn out vg vcas

* TAIL
* 10 uA cascoded copy of vg
XMT st vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=9 ad=6.09 as=6.09 pd=42.58 ps=42.58
XCT tail vcas st vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* Weak inversion at 5 uA each, 1000 um2 each for offset and flicker noise
XM1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58
XM2 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58

* LOAD
* Long NMOS at gm/ID of about 11, low enough in VGS to keep the input pair saturated at 85 C
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 x d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* SECOND STAGE
* Four times the load at the same VGS, so the first stage has no systematic offset
XM5 out x vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
* The diode is the master of vg: 20 uA at the same L and density as the sources
XM6 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=41.5 l=9 ad=12.04 as=12.04 pd=83.58 ps=83.58

* COMPENSATION
XCC x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends iref_amp
