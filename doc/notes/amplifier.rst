Error amplifier
===============

The amplifier reads the core nodes directly (inp = node b, inn = node a) and drives vg, and vg rises
when inp rises against inn. It is typed out by ``scripts/make_amp.py``. Every bias current is a copy
of vg, so the start-up injector, which sinks current from vg, starts the amplifier with the core.

Design
------

The first stage is an NMOS pair at the nodes, in weak inversion, with NMOS cascodes and a PMOS
mirror load. The second stage is a PMOS common source driven from x. Its current is mirrored by an
NMOS pair into the output, where an lvt diode of source strips is the master of vg. No current that
is copied from vg reaches the output node, so the bias paths add no positive feedback to the loop
(see :doc:`../failures/amp_output_sink_feedback`).

The loop is compensated at x, by lvt gate capacitance from x to vdd with a resistor in series for a
zero near the output pole. The output stage has a gain of about 0.8 from x to vg, so a Miller
capacitor would gain almost nothing from it and would add a right half-plane zero near the
crossover. The capacitance that sets the crossover is about gm1 times the core's 0.16 V/V from vg to
the nodes over 2 pi times the crossover frequency, 60 pF at 120 kHz with the pair at 375 uS. Gate
oxide gives that in 8000 um2, against about 30000 um2 of MIM.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - M1, M2 (pair)
     - nfet_01v8, 10 x 100/8 um a side
     - 8000 um2 for flicker noise and offset, weak inversion (gm/ID 23 at tt) at 16 uA a side
   * - M1C, M2C (cascodes)
     - nfet_01v8, 100/1 um
     - output resistance at x. Their gates sit one narrow-diode VGS (NK, 1/8 um at one strip's
       current) above the tail, so the pair keeps 0.11 V of VDS at ss_cold as the nodes move
   * - M3, M4 (loads)
     - 4 strings a side of two pfet_01v8_lvt 30.5/16 um in series, 3900 um2
     - gm/ID of about 4 for the string, for 0.05 mV at the input. The kit's lvt model stops at
       L = 20 um, so each 32 um device is two in series
   * - M5 (second stage)
     - one load string
     - a quarter of a side's current at the load's VSG, so x rests at the diode node
   * - N7, N8 (output mirror)
     - nfet_01v8, 2 and 9 x 10/2 um
     - 4.5 times the second stage, the diode's current
   * - M6 (output diode)
     - 44 lvt strips 0.84/9 um
     - 18.5 uA, the output pole (gm6 over the capacitance on vg) above the crossover
   * - MR, CR, NR (bias)
     - 9 lvt strips, cascode 3/1 um, nfet_01v8 2 x 20/4 um
     - 3.7 uA reference, strips like the sources' so the ratios hold at every corner
   * - NT (tail)
     - nfet_01v8, 18 x 20/4 um
     - 33 uA in moderate inversion, saturated with 0.15 V at ff_hot
   * - RF, NF (tail filter)
     - res_high_po 0.35/130 um twice, nfet_01v8 20/20 um
     - low-pass near 60 kHz on the tail's gate (see :doc:`../failures/amp_tail_common_mode`)
   * - MC, RZ (compensation)
     - 8 x pfet_01v8_lvt 100/10 um, res_high_po 1.41/30 um
     - about 60 pF from x to vdd, zero near 300 kHz
   * - MZ, NZ, NS (low-input clamp)
     - one strip, nfet_01v8 2/2 um, nfet_01v8 0.5/8 um
     - pulls vg down while node a is below about 0.4 V (see :doc:`../failures/amp_dead_zone`)

The loads are lvt. The kit's pfet_01v8 needs 1.42 V of VSG for gm/ID 5 at tt, more at ss and
-40 C, which leaves its drain below 0.3 V at 1.71 V, while the tail, the pair and the cascode need
0.45 V. With lvt loads the diode node sits at 0.70 V at ss_cold.

Capacitance on vg
-----------------

Measured by an AC probe between the amplifier output and vg, with the whole circuit in place, at
10 kHz. The split by block comes from the strips' gate capacitance (43 fF each at tt), and the
mirrors' share is the rest.

.. list-table::
   :header-rows: 1

   * - Block
     - Code 0 (pF)
     - Code 63 (pF)
   * - core sources and Q3 bias (173 strips)
     - 7.4
     - 7.4
   * - both output mirrors
     - 32.3
     - 24.9
   * - amplifier bias, cascode bias, start-up copy, wire
     - 0.9
     - 0.9
   * - total at tt (ss_cold, ff_hot)
     - 40.5 (40.0, 40.9)
     - 33.1 (32.4, 33.5)

The amplifier's own diode adds 1.9 pF on its side of the probe. The totals were measured with 170
strips on the core sources and Q3 bias. The present 173 strips add 0.13 pF at 43 fF a strip, which
the table's first row includes and its totals do not.

Operating points
----------------

VDS and VDSAT (magnitudes) in the whole circuit at the code of 32, from operating points.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold VDS / VDSAT (V)
     - ff_hot VDS / VDSAT (V)
   * - NT tail
     - 0.221 / 0.051
     - 0.150 / 0.084
   * - M1, M2 pair
     - 0.108 / 0.040
     - 0.147 / 0.064
   * - M1C, M2C cascodes
     - 0.370 / 0.045
     - 0.779 / 0.070
   * - M3, M4 string, upper device (triode by design)
     - 0.078 / 0.249
     - 0.128 / 0.435
   * - M3, M4 string, lower device
     - 0.929 / 0.182
     - 0.685 / 0.319
   * - M5 lower device
     - 0.989 / 0.184
     - 1.230 / 0.315
   * - N7, N8
     - 0.642, 0.692 / 0.052
     - 0.532, 1.101 / 0.084
   * - M6 output diode
     - 1.017 / 0.283
     - 0.788 / 0.463
   * - MR reference strips, CR cascode
     - 0.395 / 0.283, 0.691 / 0.146
     - 0.536 / 0.463, 0.834 / 0.243
   * - NR reference diode
     - 0.623 / 0.051
     - 0.519 / 0.084

The nodes sit at 0.845 V (ss_cold) and 0.639 V (ff_hot), the tail at 0.221 V and 0.150 V, and the
diode node of the loads at 0.70 V and 1.08 V.

Results
-------

All runs on 2026-12-25, schematic, with the commit that carries this note. They used the first core
of long segments (R2 = 33) and KLU, before both changed, and the low-input clamp's sense at 0.5/2 um. Loop figures at codes 0
and 63 come from the loop deck with its code changed, run by hand in ngspice, and the rest from the
command given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Command
   * - phase margin (deg), code 32 / 0 / 63
     - 58.8 / 57.7 / 59.9
     - 59.4 / 58.3 / 60.4
     - 56.7 / 55.7 / 57.7
     - ``signoff sim signoff/iref.toml loop --corner C``
   * - gain margin (dB), code 32 / 0 / 63
     - 15.6 / 16.3 / 14.8
     - 12.6 / 13.2 / 11.8
     - 16.8 / 17.6 / 16.1
     - same
   * - unity-gain frequency (kHz), code 32
     - 120
     - 165
     - 101
     - same
   * - DC loop gain (dB)
     - 54.1
     - 55.5
     - 50.7
     - same
   * - input offset, 20 samples (mV, 1 sigma)
     - 0.065
     - 0.071
     - 0.063
     - ``signoff sim signoff/iref.toml amp_offset --corner C --samples 20``
   * - input noise at 10 kHz (nV/rtHz)
     - 13.2
     - 11.5
     - 15.0
     - ``signoff sim signoff/iref.toml amp_noise --corner C``
   * - main error_pct (%)
     - 0.195
     - 0.038
     - 0.176
     - ``signoff sim signoff/iref.toml main --corner C``
   * - start-up settle_us at a 1 us ramp, final_ua
     -
     - 24.8, 20.10
     - 29.9, 19.81
     - ``signoff sim signoff/iref.toml startup --corner C --samples 0``

At tt the noise bench gives 13.21 pA/rtHz at each output, of which the amplifier is 8.25, the core
9.89, the core sources 2.68 and the mirror 1.21. The sensitivity bench gives a node gain of 3.00 %
of output per mV. The supply current is 175.5 uA (``current --corner tt``), of which the amplifier
draws about 60 uA: 33 uA of tail, 3.7 uA of bias, 22.5 uA in the second stage and its diode and
0.8 uA in the cascode diode and the clamp. The line bench at ss_cold gives 0.119 %/V.

Of the input noise at tt, the pair gives 12.2 nV/rtHz (flicker 5.7, the rest white), the loads 3.8,
and the output mirror N7, N8 2.6.

Not met
-------

- Input noise is 13.2 nV/rtHz at tt against 10. The pair's white noise alone (2qI over gm squared)
  is 8.6 nV/rtHz at 16 uA a side, so 10 nV needs about 25 uA a side and more compensation. The
  whole-circuit noise row holds with 1.8 pA/rtHz to spare.
- Gain margin is 11.8 to 13.2 dB at ss_cold and 14.8 dB at tt and code 63, against a design target
  of 15 dB (the row's bar is 10 dB). Phase margin is 55.7 to 60.4 degrees against 60. The
  pair's 40 pF of gate on each node puts the core's poles near 600 kHz to 1 MHz, and the crossover
  moves 1.6 times between ff_hot and ss_cold with the pair's gm and the core's gain. A larger zero
  buys phase at ss_cold and costs gain margin there.
- The amplifier draws about 60 uA against 45. The output branch (22.5 uA) sets the output pole.
- Start-up settles in 25 to 30 us, against 6 us with the first amplifier. The tail follows vg
  through its filter, and x starts at vdd, so the amplifier joins late. Over 4 mismatch samples at
  ff_hot and a 1 us ramp it settles in 28.4 to 34.6 us (``startup --corner ff_hot --samples 4 --at
  ramp=1e-6``). The 10 samples of the rows were not run.
