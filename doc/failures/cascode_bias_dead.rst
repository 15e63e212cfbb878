Cascode bias held off at ss and -40 C
=====================================

Seen: in the startup bench at ss_cold every output stayed below 1 nA after the ramp, at all three
ramps.

Cause: the cascode bias's 2.5 uA reference copy of vg was itself cascoded from vcas. With no current,
vcas rests one PMOS threshold below vdd (about 0.96 V at 1.71 V), which leaves that cascode 0.75 V of
VSG at -40 C, about its threshold on the ss corner. The bias had a second stable state at zero
current, and the core's cascodes held the core off with it, whatever the injector did.

Fix: the reference copy runs without a cascode. Its VSD error only moves vcas by a few mV.
