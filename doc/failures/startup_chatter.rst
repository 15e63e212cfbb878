Injector gate chatter at ss and -40 C
====================================

Seen: in the startup bench at ss_cold the injector's gate toggled between 0 and 1.2 V at about
1.35 MHz (0.74 us period) for 12 us on the 30 us ramp and on the 1 us ramp. Both outputs swung
between 7.3 and 20.9 uA until the injector released for good. On the 1 ms ramp it gave five extra
pulses with the supply near 1.15 V. The settle and final rows were met. At tt and ff_hot the gate
gave at most two extra pulses.

Cause: after the core passes 1 uA, the amplifier keeps x at vdd for another 6 to 8 us, and x
reaches its working level 11 to 12 us after that instant. The 60 pF of compensation on x followed
the supply up, and the tail current that must pull x down comes up through the tail's low-pass.
Until then the second stage is off and the start-up comparator alone holds vg against the output
diode. That loop is a comparator with 0.2 uA of tail into the bare gates of the injector and the
hysteresis switch, so it acts as a relay. It closes through vg and the replica string, and at ss
and -40 C (res and cap high) the replica tap lags vg by 90 to 130 ns. Each time the injector turns on, vg has fallen well past the release point before vtap rises
above ta, and each time it turns off, vg rises well past it before vtap falls back. The limit cycle
ends only when x reaches its working level and the amplifier takes vg over.

We ruled out the other suspects in debug decks copied from the bench's run.sp:

- The supply was flat at 1.710 V during the whole burst, which began 1.4 us after the ramp ended.
- The comparator's tail sat at 1.14 to 1.21 V, against 1.21 V in normal operation, so it was not
  starved.
- With the hysteresis switch held off, the gate still made 31 transitions.
- A 100 fF lead capacitor across the top of the string did not help, because the top of the string
  lags too. A string four times shorter on four times the replica current roughly halved the swing
  but nearly doubled the number of transitions.
- With a 10 ns time step the burst was the same, so it is not a step-size effect.

Before the fix every burst ended once x came down, 11 to 12 us after the core passed 1 uA, and the
rows held (``signoff sim signoff/iref.toml startup --corner tt,ss_cold,ff_hot --samples 0`` on
commit 112c521):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, 1 us / 30 us / 1 ms ramp (us)
     - Final output (uA)
     - Injector transitions, 1 us / 30 us / 1 ms ramp
   * - tt
     - 28.6 / 25.6 / 0
     - 19.98
     - 6 / 6 / 2
   * - ss_cold
     - 25.4 / 21.2 / 0
     - 20.01
     - 30 / 30 / 12
   * - ff_hot
     - 30.0 / 25.8 / 0
     - 19.98
     - 4 / 2 / 2

The settle times are set by the recovery of x, not by the chatter, and they are far above the
figures in :doc:`../notes/startup` from before the new amplifier.

Two changes on inject were tried first in debug decks, with the tail at 0.2 uA:

- A 10/10 um nfet gate to vss (8/8 um was the smallest that stopped the toggling, 6/6 um was not
  enough) made the loop linear but underdamped. The gate no longer toggled, but at ss_cold the
  outputs rang between 3.9 and 19.1 uA with a 2.9 us period, and at tt the swing grew from 10.0 to
  11.0 uA to 5.2 to 12.4 uA. Settle times grew by 0.8 to 5.3 us.
- 1 pF in series with 1 Mohm, to vss, held the outputs at 11.3 to 13.0 uA at ss_cold and 8.9 to
  10.5 uA at tt with no ringing, but the core passed 1 uA 13 us later at ss_cold and 5 us later at
  tt.

Fix: the lag-lead network, made of 150 um of xhigh poly and a 22 by 22 um MIM capacitor, with the
comparator's tail doubled (two long tail devices in
series instead of four) so that the tail charges it sooner. In debug decks built from the bench's
run folders and the 4:1 comparator of :doc:`startup_comparator_offset`, on the 1 us ramp at
ss_cold, the gate crossed 0.35 V 30 times before and twice after,
and the core passed 1 uA at 9.1 us instead of 3.1 us. With four times the tail and the same
network the loop still toggled 20 times at ss_cold, and four times the tail with 2 pF rang with 23
swings of the output through 10 uA.

In the startup bench on commit 3c3a64b, with 10 mismatch samples at each of tt, ss_cold and
ff_hot and at the four crossings without mismatch, the gate crosses 0.35 V exactly twice in every
run and the output passes 10 uA once. The slowest settles in 29.2 us (ff, 85 C, 1.71 V, high
resistance, 1 us ramp), against 50 us.

Later the network's resistor became three res_high_po segments of 0.35 by 370 um, 1.1 Mohm as
before, because res_xhigh_po let an operating point end above the supply
(:doc:`false_operating_points`). The startup bench now fails any run in which the gate does not
cross 0.35 V exactly once up and once down.
