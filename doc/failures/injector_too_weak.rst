Injector too weak for an offset of the wrong sign
=================================================

Seen: in the trimmed bench at ss_cold with mismatch, two of four samples fell to 0.4 to 5 uA at some
temperatures of the sweep (error_pct up to 98 %), while the same samples gave 17 to 18 uA at the
others.

Cause: with a 0.42/2 um injector, the injector's few uA ran through the amplifier's diode and set
the core below 1 uA. In that dead zone the taps differ by the amplifier's offset alone, and an offset
of the wrong sign turned the second stage off, so nothing pulled vg further. The operating point was
a stable one, and the solver found it at the temperatures where it started nearest to it.

Fix: the injector is 1/1 um, which lifts the core to where the PNPs' signal beats the offset. The
same four samples then stayed on the right branch over the whole sweep (``signoff sim
signoff/iref.toml trimmed --corner ss_cold --samples 4 --at vdd=1.71``), and the start-up at ss_cold
still settles without relaxing.
