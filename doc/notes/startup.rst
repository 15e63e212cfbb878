Start-up
========

The injector (1/1 um) sinks from vg, which turns on the core sources, the amplifier's tail, the
cascode bias and the Q3 bias at once. It releases when tap ta falls below a replica voltage. A copy
of vg drives 0.5 uA into a tapped resistor string that stands for an R2 leg at 1.6 times 26 times
its value, so the injector runs while the R2 leg would carry more than 1.6 times the whole branch,
which only the dead zone does (1 to 2.6 times). A running core sits at 0.5 to 0.8 times. One
segment of the string is shorted while the injector runs, for hysteresis.

The startup bench ramps the source in 1 us, 30 us and 1 ms and measures both outputs from the
instant that the source crosses 1.71 V. Without mismatch every corner settles within 26 us and ends
above 16 uA (``signoff sim signoff/iref.toml startup --corner tt``, and ``ss_cold``, ``ff_hot``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, 1 us / 30 us / 1 ms ramp (us)
     - Final output (uA)
   * - tt
     - 3.5 / 20.4 / 0
     - 20.1
   * - ss_cold
     - 3.0 / 2.7 / 0
     - 17.6
   * - ff_hot
     - 25.6 / 25.0 / 0
     - 24.5

A settle time of 0 means that both outputs were already within 1 % when the source crossed 1.71 V.

From a preset branch current of 1 uA and of 2.5 uA, with the supply already up, the reference
releases to 20.1 uA at tt (``signoff sim signoff/iref.toml preset --corner tt``).
