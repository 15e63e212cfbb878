Tap gain
========

The core turns a voltage between the taps into output current. We measure it with the loop open at
vg: vg is swept, and the slope of output A against ``ta - tb`` at the point where the taps are equal
is the same as the output's change for an offset in series with the amplifier input.

At tt the tap gain is 6.35 % of output per mV (``signoff sim signoff/iref.toml sensitivity --corner tt``,
run on 2026-12-25; 6.26 %/mV before every source on vg became 0.84/9 um strips).
A 1 mV source in series with the amplifier input moved output A by 6.4 % in a hand-run check of the
same circuit. The plan expected 2 to 3.5 %/mV. The difference has two causes:

- R3 now goes to both nodes (case S1), and its conductance adds to R1's in turning a node voltage
  into branch current.
- The taps sit at 0.49 of the node voltage, so a tap volt is two node volts.

Everything that acts at the taps is three times as strong as budgeted. At 0.15 mV (1 sigma) the
offset alone is 0.9 % of output. In the sign-off run of 2026-12-25 the code that trims a part at tt
spreads from 25 to 46 (sigma 6.5 codes) over 20 mismatch samples, against a reset code of 32. At
ss_cold, which needs code 59 without mismatch, 11 of 20 samples end on code 63 for both trims, and
``accuracy_mismatch`` reaches 5.5 %. At tt, where the range holds, it still reaches 1.8 %, because
the offset's drift with temperature is trimmed at 27 C only. The box coefficient of those samples
runs up to 171 ppm/C, against 17 ppm/C without mismatch. The amplifier's noise dominates the noise
row for the same reason.

The next design step is a lower tap gain: a larger Q2 ratio for a larger PTAT voltage, lower R2 at
more branch current, and taps nearer the node voltage where the headroom allows.
