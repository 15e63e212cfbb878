Trim logic outputs at full level before the supply
==================================================

Seen: while the ``startup_logic`` bench was set up for case T7, the d_cosim netlist of the trim logic
was found to drive its outputs at the deck's supply from 0 s. During a supply ramp the code and half
pins would sit at 1.8 V while the vdd pin was still at a few hundred millivolts, as the held-code
helper did.

Cause: the dac_bridge of ``ip/iref_trim_logic.spice`` takes its output levels from ``.param vdd``,
which is a constant, and XSPICE bridges have no supply pin.

First fix, dropped: one behavioural source per output, scaling the bridge's level by v(vdd). The
levels were right, but the ``trim_search`` transient at tt fell to steps of about 1 ns from the
latch pulse of bit 4 (57.5 us) on, and had not finished after 18 min against under a minute before.
A copy of vdd through a 10 ns low-pass and a 500 ohm output resistance did not help, while the same
sources without v(vdd) ran at the old speed.

Fix: every bridge output drives two kit inverters (sky130_fd_sc_hd__inv_2) on the vdd pin, as the
register's own output drivers would. The outputs ramp with the supply, and an unknown output, at
half the deck's supply on the first inverter's input, is what those inverters make of it. The
transient runs at its old speed.
