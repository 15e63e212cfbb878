Amplifier input pair in triode at 85 C
======================================

Seen: output A rose by 4.5 % from 27 to 85 C at tt, with an offset between the taps that grew about
exponentially with temperature (0.5 mV at 75 C).

Cause: the first-stage load and the second-stage NMOS ran at gm/ID of about 8 in strong inversion,
where VGS rises with temperature. The first-stage output sat at 0.93 V at 85 C, 0.11 V below the
tail, and the input device on that side left saturation.

Fix: the load and second-stage devices are three times wider (gm/ID of about 11), which puts the
first-stage output near 0.68 V. The box coefficient at tt fell from 387 to 27 ppm/C in hand-run temperature sweeps of the whole circuit.
