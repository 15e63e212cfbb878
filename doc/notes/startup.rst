Start-up
========

The injector (1/1 um) sinks from vg, which turns on the core sources, the amplifier's tail, the
cascode bias and the Q3 bias at once. It releases when tap ta falls below a replica voltage. A copy
of vg drives 0.5 uA into a tapped resistor string that stands for an R2 leg at 1.6 times 26 times
its value, so the injector runs while the R2 leg would carry more than 1.6 times the whole branch,
which only the dead zone does (1 to 2.6 times). A running core sits at 0.5 to 0.8 times. One
segment of the string is shorted while the injector runs, for hysteresis.

The comparator's vtap side is four times wider than its sense side, which gives it 36 mV of
offset at -40 C toward injecting with both inputs at 0 V. Its output, the injector's gate,
carries a lag-lead network to ground (1 pF through 1.1 Mohm), so the injector turns on once and
releases once. The resistor is three res_high_po segments of 0.35 by 370 um, not res_xhigh_po,
whose voltage term let an operating point end above the supply
(:doc:`../failures/false_operating_points`).

The startup bench first finds the part's own code on operating points at 27 C and 1.8 V, then
solves the operating point at that code and the corner's supply and temperature, and ramps the
source in 1 us, 30 us and 1 ms with the code held. Both outputs are measured from the instant that
the source crosses 1.71 V. The final value is the mean of the last 10 us
(:doc:`../failures/startup_final_ringing`), and the run fails if it lies more than 0.2 % from the
operating point, or if the injector's gate does not cross 0.35 V exactly once up and once down.
Every corner settles within 26 us, and each nominal final value lies within 1e-7 % of its
operating point
(``signoff sim signoff/iref.toml startup --corner tt,ss_cold,ff_hot --samples 10`` on commit
41fd978):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, 1 us / 30 us / 1 ms ramp (us)
     - Final output (uA)
     - Injector on, 1 us / 30 us / 1 ms ramp (us)
   * - tt
     - 23.8 / 19.0 / 0
     - 19.998
     - 15.3 / 19.8 / 233
   * - ss_cold
     - 25.3 / 20.0 / 0
     - 19.983
     - 17.4 / 18.9 / 172
   * - ff_hot
     - 23.9 / 19.3 / 0
     - 19.901
     - 14.5 / 22.4 / 305

With 10 mismatch samples a corner, on the 1 us and 1 ms ramps, the slowest settles in 26.2 us
(ss_cold, 1 us ramp) and the smallest final output is 19.73 uA (ss_cold, sample 1, code 63). The
injector's gate crosses 0.35 V exactly twice in every one of these 69 runs. One operating point,
ss_cold sample 8, is finished by the power-on transient and lies 0.12 % from its ramp's final value
(:doc:`../failures/startup_op_at_ramp_start`). The four crossings of :doc:`crossings` were last run
on commit 3c3a64b, with the gate crossing twice in each.

The settle time is set by the amplifier. Its compensation holds x at vdd through the ramp, and the
tail current that pulls x down comes up through the tail's low-pass, so x reaches its working level
11 to 12 us after the core passes 1 uA. Until then the start-up alone holds vg. Without the network
on inject the comparator and injector acted as a relay around the replica's lag and limit-cycled at
about 1.35 MHz at ss_cold (:doc:`../failures/startup_chatter`).

A settle time of 0 means that both outputs were already within 1 % when the source crossed 1.71 V.

From a preset branch current of 1 uA and of 2.5 uA, with the supply already up, the reference
releases to 19.98 uA at tt (``signoff sim signoff/iref.toml preset --corner tt``, commit 3c3a64b).

Cascode gate at power-up
------------------------

The cascode bias sets vcas with a weak diode at the reference's 2.5 uA, and about 800 um2 of cascode
gates hang on vcas. Left to that current, vcas lags vg at power-up, the replica conducts while the
core sources' cascodes are still off, and the injector releases twice
(:doc:`../failures/startup_double_release`). A 0.42/1 um nfet in the start-up, from vcas to vss with
its gate on inject, pulls vcas down while the injector runs. While on, it takes vcas 0.28 V or more
below its running value in every run of the rows, so the cascodes conduct before the sources do.
Once the injector has released, inject rests below 0.6 mV, and the current bench prints the device's
off current: 0.08 pA at tt and 3.1 pA at ff_hot (1.89 V, 85 C). Its drain junction adds 1.1 pA at
ff_hot (the same deck with one more print). Both are about a millionth of the cascode bias's
current. A 1/1 um device slowed one crossing (:doc:`../failures/vcas_pulldown_strong`).

We ran the start-up rows on commit f9f3f20 (``signoff sim signoff/iref.toml startup --corner
tt,ss_cold,ff_hot --at ramp=1e-6,3e-5,1e-3 -j 2``, nominal and 10 mismatch samples at each corner
and ramp). Every one of the 99 runs has one turn-on and one release of the injector:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, 1 us / 30 us / 1 ms ramp (us)
     - Settle over samples, worst (us)
     - Final output, nominal and least over samples (uA)
   * - tt
     - 27.6 / 23.1 / 0
     - 28.1 / 23.6 / 0
     - 20.041, 19.962
   * - ss_cold
     - 27.4 / 21.9 / 0
     - 28.0 / 22.6 / 0
     - 19.931, 19.856
   * - ff_hot
     - 28.4 / 24.5 / 0
     - 28.9 / 25.0 / 0
     - 19.997, 19.859

The four-times branch that it replaces settled in 29.2 us at worst, nominal, and 29.7 us over the
samples (the same command on commit b4f30a5). The crossings settle on the 1 us and 30 us ramps in
32.2 / 25.7 us (ff, 85 C, 1.71 V, res low), 35.8 / 29.0 us (ff, 85 C, 1.71 V, res high), 22.7 / 17.3
us (ss, -40 C, 1.71 V, res low) and 25.5 / 22.8 us (ss, -40 C, 1.89 V, res high), each 0.6 to 1.1 us
faster than on commit c7a3330 (``signoff sim crossings/crossings.toml startup --samples 0 --at
ramp=1e-6,3e-5 -j 2`` on the circuit of f9f3f20).
