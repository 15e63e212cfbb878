NMOS pair dead at low node voltage
==================================

Seen: with the NMOS-input amplifier, the operating point at ff_hot settled with output A at 1.6 uA,
vg at 1.52 V and both nodes at 0.21 V, the injector on.

Cause: below about 0.45 V on the nodes the pair and its tail have no room, so the amplifier does
nothing. The injector's 1.5 uA through the amplifier's 44-strip diode lifts the core only to about
1 uA a branch, where the nodes stay near 0.2 V. The first cut's PMOS pair had room at these node voltages.

First fix: a strip into a small NMOS sensing node a (NZ) holds z low while the node is up. When
the node falls, z rises and NS (1/1 um) pulls vg down. At ff_hot and code 0 this latched: NS held vg
at 0.69 V and output A at 68 uA, because the strip's current grew faster than NZ could take it.

Fix: NS is 0.5/8 um, so it can pull only a few uA, which the loop overrides once the core runs. A
0.42/20 um device was tried first, and the kit's ss model at that size stops with a negative PCLM.
All three corners now find the right operating point at codes 0, 32 and 63, and the start-up settles
in 24.8 us at ss_cold and 29.9 us at ff_hot.

Later: at 0.5/2 um, NZ could not take the strip's current with node a at its normal 0.64 V at tt,
1.71 V and 85 C, so z sat at 1.32 V and NS pulled on vg in normal operation. NZ is now 2/2 um. The
main bench still finds the right code at all three corners, and the start-up at ff_hot with a 1 us
ramp settles in 30.1 us. The box at tt rose from 26.6 to 29.1 ppm/C at 1.71 V, because the clamp had
been lifting the hot end.
