Tap gain
========

The core turns a voltage between the taps into output current. We measure it with the loop open at
vg: vg is swept, and the slope of output A against ``ta - tb`` at the point where the taps are equal
is the same as the output's change for an offset in series with the amplifier input.

At tt the tap gain is 6.26 % of output per mV (``signoff sim signoff/iref.toml sensitivity --corner tt``).
A 1 mV source in series with the amplifier input moved output A by 6.4 % in a hand-run check of the
same circuit. The plan expected 2 to 3.5 %/mV. The difference has two causes:

- R3 now goes to both nodes (case S1), and its conductance adds to R1's in turning a node voltage
  into branch current.
- The taps sit at 0.49 of the node voltage, so a tap volt is two node volts.

Everything that acts at the taps is three times as strong as budgeted. At 0.15 mV (1 sigma) the
offset alone is 0.9 % of output, which is why the mismatch rows miss (``accuracy_mismatch`` gave
0.31 to 1.89 % over 20 samples at tt), and why the amplifier's noise dominates the noise row. The
next design step is a lower tap gain: a larger Q2 ratio for a larger PTAT voltage, and taps nearer
the node voltage where the headroom allows.
