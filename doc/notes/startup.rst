Start-up
========

The injector (1/1 um) sinks from vg, which turns on the core sources, the amplifier's tail, the
cascode bias and the Q3 bias at once. It releases when tap ta falls below a replica voltage. A copy
of vg drives 0.5 uA into a tapped resistor string that stands for an R2 leg at 1.6 times 26 times
its value, so the injector runs while the R2 leg would carry more than 1.6 times the whole branch,
which only the dead zone does (1 to 2.6 times). A running core sits at 0.5 to 0.8 times. One
segment of the string is shorted while the injector runs, for hysteresis.

The startup bench first finds the part's own code on operating points at 27 C and 1.8 V, then
ramps the source in 1 us, 30 us and 1 ms with that code held, and measures both outputs from the
instant that the source crosses 1.71 V. Every corner settles within 31 us and ends within 0.1 % of
20 uA (``signoff sim signoff/iref.toml startup --corner tt,ss_cold,ff_hot --samples 0`` on commit
112c521):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, 1 us / 30 us / 1 ms ramp (us)
     - Final output (uA)
   * - tt
     - 28.6 / 25.6 / 0
     - 19.98
   * - ss_cold
     - 25.4 / 21.2 / 0
     - 20.01
   * - ff_hot
     - 30.0 / 25.8 / 0
     - 19.98

The settle time is set by the amplifier. Its compensation holds x at vdd through the ramp, and the
tail current that pulls x down comes up through the tail's low-pass, so x reaches its working level
11 to 12 us after the core passes 1 uA. The first amplifier, at the taps, settled in 2.5 to 6.1 us.
The settle times with mismatch are in the README's results.

At ss_cold the injector's gate chatters for about 12 us on the 1 us and 30 us ramps
(``doc/figures/startup.png``). It is not tied to the supply. After the core starts, the amplifier's
x stays at vdd for 6 to 8 us, so the start-up comparator alone holds vg, and with the replica tap
lagging vg that loop limit-cycles at about 1.35 MHz, with the outputs between 7.3 and 20.9 uA. The
chatter ends when the amplifier takes vg over, and every settle and final row is met. A gate
capacitor on inject and an RC on inject were tried and not kept (see
:doc:`../failures/startup_chatter`). The chatter stays listed in ``signoff/pending``.

A settle time of 0 means that both outputs were already within 1 % when the source crossed 1.71 V.

From a preset branch current of 1 uA and of 2.5 uA, with the supply already up, the reference
releases to 19.98 uA at tt (``signoff sim signoff/iref.toml preset --corner tt``, commit 112c521).
