.subckt iref_sources vdd vss vg vcas a b c

* CORE SOURCES A AND B
* L = 9 um everywhere on vg so that every copy keeps its ratio over the corners, W/L = 3 puts 13 uA at gm/ID of about 5
XMA sa vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMB sb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58

* Always-on switches of the same type and current density as the mirror finger switches, so that the
* sources see the same VSD as the outputs
XSA ka vss sa vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58
XSB kb vss sb vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58

* Cascodes at gm/ID of about 10
XCA a vcas ka vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB b vcas kb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Q3 BIAS
* 3.3 times a branch, set with R3 by the temperature sweep
XMQ sq vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=89 l=9 ad=25.81 as=25.81 pd=178.58 ps=178.58
XSQ kq vss sq vdd sky130_fd_pr__pfet_01v8 w=372 l=0.5 ad=107.88 as=107.88 pd=744.58 ps=744.58
XCQ c vcas kq vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=1 ad=9.57 as=9.57 pd=66.58 ps=66.58
.ends iref_sources
