Pull-down on vcas that slowed a crossing's start-up
===================================================

Seen: with the cascode bias back at one times its reference and a 1/1 um nfet from vcas to vss
gated by inject, the crossing of slow devices at -40 C and 1.89 V with high resistance settled in
28.5 us on the 30 us ramp. With the four-times branch it had settled in 23.4 us (commit c7a3330),
and every other corner and crossing settled about 1 us faster than before. The run was
``signoff sim crossings/crossings.toml startup --samples 0 --at ramp=1e-6,3e-5 -j 2`` on the
circuit of commit f9f3f20 with the pull-down at 1/1 um.

Cause: the 1/1 um device held vcas near 50 to 110 mV while the injector ran, against 0.67 V once
running. After the release the outputs overshot by 7.2 %, against 4.9 % with the 0.42/1 um device,
and then rang from one time step to the next by about 1 % (the integration's ringing of
:doc:`startup_final_ringing`), which kept them outside the 1 % band until 28.5 us after the
reference instant. We did not separate how much of the later settling is the circuit's and how much
the integration's.

Fix: the pull-down is drawn at the kit's minimum width, 0.42/1 um. At that crossing it settles in
22.8 us, and it still takes vcas 0.2 V or more below its running value while the injector runs at
every corner and crossing. A weaker 0.42/4 um device left vcas at its running value at ff, 85 C and
high resistance (0.77 V against 0.76 V), so it would no longer lead the core sources there.
