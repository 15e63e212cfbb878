Start-up
========

The injector (1/1 um) sinks from vg, which turns on the core sources, the amplifier's tail, the
cascode bias and the Q3 bias at once. It releases when tap ta falls below a replica voltage. A copy
of vg drives 0.5 uA into a tapped resistor string that stands for an R2 leg at 1.6 times 26 times
its value, so the injector runs while the R2 leg would carry more than 1.6 times the whole branch,
which only the dead zone does (1 to 2.6 times). A running core sits at 0.5 to 0.8 times. One
segment of the string is shorted while the injector runs, for hysteresis.

The comparator's vtap side is four times wider than its sense side, which gives it 36 mV of
offset at -40 C toward injecting with both inputs at 0 V. Its output, the injector's gate, carries
a lag-lead network to ground (1 pF through 1 Mohm), so the injector turns on once and releases once.

The startup bench first finds the part's own code on operating points at 27 C and 1.8 V, then
ramps the source in 1 us, 30 us and 1 ms with that code held, and measures both outputs from the
instant that the source crosses 1.71 V. Every corner settles within 25 us and ends within 0.1 % of
20 uA (``signoff sim signoff/iref.toml startup --corner CORNER --samples 0`` on commit 3c3a64b):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, 1 us / 30 us / 1 ms ramp (us)
     - Final output (uA)
   * - tt
     - 23.3 / 18.5 / 0
     - 19.98
   * - ss_cold
     - 24.7 / 19.2 / 0
     - 20.01
   * - ff_hot
     - 23.0 / 18.4 / 0
     - 19.98

With 10 mismatch samples a corner the slowest settles in 26.2 us (ss_cold, 1 us ramp), and the
smallest final output is 19.90 uA. In every one of these 69 runs, and at the four crossings of
:doc:`crossings`, the injector's gate crosses 0.35 V exactly twice.

The settle time is set by the amplifier. Its compensation holds x at vdd through the ramp, and the
tail current that pulls x down comes up through the tail's low-pass, so x reaches its working level
11 to 12 us after the core passes 1 uA. Until then the start-up alone holds vg. Without the network
on inject the comparator and injector acted as a relay around the replica's lag and limit-cycled at
about 1.35 MHz at ss_cold (:doc:`../failures/startup_chatter`).

A settle time of 0 means that both outputs were already within 1 % when the source crossed 1.71 V.

From a preset branch current of 1 uA and of 2.5 uA, with the supply already up, the reference
releases to 19.98 uA at tt (``signoff sim signoff/iref.toml preset --corner tt``, commit 3c3a64b).
