Trim logic outputs at full level before the supply
==================================================

Seen: while the ``startup_logic`` bench was set up for case T7, the d_cosim netlist of the trim logic
was found to drive its outputs at the deck's supply from 0 s. During a supply ramp the code and half
pins would sit at 1.8 V while the vdd pin was still at a few hundred millivolts, as the held-code
helper did.

Cause: the dac_bridge of ``ip/iref_trim_logic.spice`` takes its output levels from ``.param vdd``,
which is a constant, and XSPICE bridges have no supply pin.

Fix: the bridges now drive internal nodes, and one behavioural source per output scales each of them
to the vdd pin. The register's outputs ramp with the supply, and an unknown output sits at half of
it. At a steady supply the outputs differ from the bridge levels only by the drop across the 1 ohm
supply resistor of the benches, and ``trim_search`` still finds the best code at tt, ss_cold and
ff_hot.
