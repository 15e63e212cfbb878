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
oxide gives that in 8000 um2, against about 30000 um2 of MIM. The pair at 2 um gives 410 uS at tt,
and the crossover at tt moved from 103 to 115 kHz when it was reshaped.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - M1, M2 (pair)
     - nfet_01v8, 40 x 100/2 um a side
     - 8000 um2 for flicker noise and offset, weak inversion (gm/ID 26 at tt) at 16 uA a side. The
       short L keeps VGS low enough for the tail's headroom at ff_hot (see Headroom)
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
     - nfet_01v8, 2 and 13 x 10/2 um
     - 6.5 times the second stage, the diode's current
   * - M6 (output diode)
     - 64 lvt strips 0.84/9 um
     - 27 uA, the output pole (gm6 over the 62 to 71 pF on vg) above the crossover
   * - MR, CR, NR (bias)
     - 9 lvt strips, cascode 3/1 um, nfet_01v8 2 x 20/4 um
     - 3.7 uA reference, strips like the sources' so the ratios hold at every corner
   * - NT (tail)
     - nfet_01v8, 18 x 20/4 um
     - 32 uA at tt in moderate inversion, 0.20 V of VDS at ff_hot against 0.083 V of VDSAT
   * - RF, NF (tail filter)
     - res_high_po 0.35/130 um twice, nfet_01v8 20/20 um
     - low-pass near 60 kHz on the tail's gate (see :doc:`../failures/amp_tail_common_mode`)
   * - MC, RZ (compensation)
     - 10 x pfet_01v8_lvt 100/10 um, res_high_po 1.41/36 um
     - about 75 pF from x to vdd, the zero on the output pole
   * - MZ, NZ, NS (low-input clamp)
     - one strip, nfet_01v8 2/2 um, nfet_01v8 0.5/8 um
     - pulls vg down while node a is below about 0.4 V (see :doc:`../failures/amp_dead_zone`)

The loads are lvt. The kit's pfet_01v8 needs 1.42 V of VSG for gm/ID 5 at tt, more at ss and
-40 C, which leaves its drain below 0.3 V at 1.71 V, while the tail, the pair and the cascode need
0.45 V. With lvt loads the diode node sits at 0.70 V at ss_cold.

Capacitance on vg
-----------------

The loop bench measures it at each code it breaks the loop at, from the probe's current into the
gates at 10 kHz. With the mirror bases, the core sources and the Q3 bias at four times their area
(stacks of two strips), vg carries 61.5 to 71.5 pF, against 33 to 41 pF before. Code 0 carries the
most, because the off fingers' channels are fully inverted under their gates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (pF)
     - Code 32 (pF)
     - Code 63 (pF)
   * - tt
     - 70.6
     - 66.8
     - 63.1
   * - ss_cold
     - 69.2
     - 65.3
     - 61.5
   * - ff_hot
     - 71.5
     - 67.7
     - 64.0

These come from the sign-off run of ``signoff/iref.toml`` on commit ba9465c. The output pole fell
by about a third with this capacitance and the phase margin to 48.8 degrees at ff_hot, so the output
diode, the compensation and RZ were changed (:doc:`../failures/loop_margin_vg_capacitance`).

Headroom
--------

The tail and the pair sit below the core nodes, which are lowest at ff_hot (node a near 0.6 V) and
highest at ss_cold (near 0.82 V). The tail is held to 100 mV or more of VDS above VDSAT at both
corners. The pair's own VDS does not follow the nodes. It is the VGS of the narrow diode NK less
that of the cascodes, so it stays near 0.11 V at ss_cold and 0.15 V at ff_hot whatever the pair's
shape.

With the pair at 10 x 100/8 um a side the tail had 32 mV at ff_hot
(:doc:`../failures/amp_tail_headroom`). The pair was reshaped at the same gate area to
40 x 100/2 um. A quarter of the length and four times the width give 16 times the W/L, which in
weak inversion lowers VGS by n VT ln 16. The measured drop is 88 mV at ff_hot and 52 mV at ss_cold,
where the pair is nearer moderate inversion. The kit's nfet_01v8 has the same flicker coefficient
(NOIA 2.5e42) in every length bin and a threshold mismatch that scales with the gate area, so noise
and offset stay where they were. The tail itself is unchanged. It now carries 3.7 % more current
at ff_hot, because its output conductance fell from 37 to 6.5 uS as it left the edge of saturation.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 100/8 um
     - ss_cold, 100/2 um
     - ff_hot, 100/8 um
     - ff_hot, 100/2 um
   * - node a (V)
     - 0.817
     - 0.817
     - 0.595
     - 0.595
   * - pair VGS (V)
     - 0.619
     - 0.567
     - 0.479
     - 0.391
   * - NT tail, VDS - VDSAT (mV)
     - 147
     - 199
     - 32
     - 121
   * - M1, M2 pair, VDS - VDSAT (mV)
     - 68
     - 75
     - 83
     - 95
   * - M1C, M2C cascodes, VDS - VDSAT (mV)
     - 351
     - 300
     - 753
     - 656
   * - tail current (uA)
     - 27.8
     - 28.0
     - 36.2
     - 37.6
   * - output A at the best code (uA)
     - 19.983
     - 19.983
     - 20.012
     - 20.015

The 100/8 um column is commit 4687939 and the 100/2 um column commit 12d43f5, both at the main
bench's best code (60 at ss_cold, 4 at ff_hot). Each point comes from the deck that
``signoff sim signoff/iref.toml main --corner C --schematic`` wrote, run again in ngspice with
prints of the kit devices' inner BSIM4 instances (for example
``@m.xiref.xamp.xnt.msky130_fd_pr__nfet_01v8[vdsat]``) and with ``reltol=1e-6 vntol=1e-9``. The
extracted core gives the same node voltages to 1 uV at ff_hot.

At the default reltol of 1e-3 the main bench read output A at ss_cold as 19.993 uA for the old pair
and 19.983 uA for the new, an error_pct of 0.041 against 0.084. Both points read 19.983 uA with the
tight tolerance. The default tolerance let vdd sit 140 uV high behind the bench's 1 ohm supply
resistor, so the old point's supply current came out at 19 uA instead of 158 uA. Differences of
0.05 % between two main runs at the default tolerance are therefore not a property of the circuit.

Operating points
----------------

VDS and VDSAT (magnitudes) in the whole circuit at commit 12d43f5, at the best code, from the
operating points of the Headroom table.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold VDS / VDSAT (V)
     - ff_hot VDS / VDSAT (V)
   * - NT tail
     - 0.250 / 0.051
     - 0.204 / 0.083
   * - M1, M2 pair
     - 0.108 / 0.033
     - 0.145 / 0.050
   * - M1C, M2C cascodes
     - 0.348, 0.345 / 0.045
     - 0.726, 0.736 / 0.070
   * - M3, M4 string, upper device (triode by design)
     - 0.077 / 0.247
     - 0.128 / 0.436
   * - M3, M4 string, lower device
     - 0.927, 0.930 / 0.181
     - 0.686, 0.676 / 0.320
   * - M5 lower device
     - 0.991 / 0.182
     - 1.231 / 0.314
   * - N7, N8
     - 0.641, 0.696 / 0.052
     - 0.532, 1.104 / 0.084
   * - M6 output diode
     - 1.013 / 0.280
     - 0.785 / 0.460
   * - MR reference strips, CR cascode
     - 0.391 / 0.280, 0.696 / 0.145
     - 0.533 / 0.460, 0.837 / 0.241
   * - NR reference diode
     - 0.622 / 0.051
     - 0.519 / 0.083

The tail sits at 0.250 V (ss_cold) and 0.204 V (ff_hot), the pair's drains at 0.358 V and 0.349 V,
and the diode node of the loads at 0.705 V and 1.075 V.

Loop with the enlarged sources
------------------------------

From the sign-off run of ``signoff/iref.toml`` on commit ba9465c (output diode of 64 strips, 10
compensation fingers, RZ of 36 um, the reshaped pair). The loop bench breaks the loop at codes 0,
32 and 63 and reports the worst of the three.

.. list-table::
   :header-rows: 1

   * - Figure, code 0 / 32 / 63
     - tt
     - ss_cold
     - ff_hot
   * - phase margin (deg)
     - 64.9 / 65.6 / 66.3
     - 67.0 / 67.8 / 68.5
     - 62.1 / 62.8 / 63.4
   * - gain margin (dB)
     - 17.6 / 17.2 / 16.8
     - 13.7 / 13.3 / 12.9
     - 20.6 / 20.2 / 19.7
   * - unity-gain frequency (kHz)
     - 96 / 97 / 98
     - 138 / 140 / 142
     - 80 / 80 / 81

The phase margin meets the design aim of 60 degrees at every corner and code. The gain margin
misses the aim of 15 dB at ss_cold by 2.1 dB (the row's bar is 10 dB): the first stage's mirror
pole sits a little above the crossover there. Twelve compensation fingers with RZ of 30 um gave
14.6 dB, but the start-up then settled 3 us later, so ten were kept
(:doc:`../failures/loop_margin_vg_capacitance`).

Results
-------

All runs on 2026-12-26 at commit 12d43f5, schematic amplifier and extracted core, with the command
given. The figure in brackets is the same run at commit 4687939, with the pair at 100/8 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Command
   * - phase margin (deg), code 32 / 0 / 63
     - 61.2 / 60.1 / 62.4 (59.9 / 58.9 / 61.0)
     - 61.8 / 60.7 / 63.0 (62.1 / 60.9 / 63.2)
     - 59.1 / 58.1 / 60.1 (57.2 / 56.3 / 58.2)
     - ``signoff sim signoff/iref.toml loop --corner C``, with ``--at code=0,63``
   * - gain margin (dB), code 32 / 0 / 63
     - 17.2 / 17.9 / 16.5 (16.4 / 17.1 / 15.7)
     - 13.6 / 14.3 / 12.8 (13.8 / 14.5 / 13.0)
     - 19.9 / 20.6 / 19.1 (16.5 / 17.1 / 15.8)
     - same
   * - unity-gain frequency (kHz), code 32
     - 115 (103)
     - 163 (137)
     - 95 (88)
     - same
   * - DC loop gain (dB)
     - 53.0 (52.9)
     - 54.4 (54.1)
     - 49.6 (49.6)
     - same
   * - input offset, 100 samples (mV, 1 sigma)
     - 0.064 (0.066)
     - 0.067 (0.071)
     - 0.063 (0.064)
     - ``signoff sim signoff/iref.toml amp_offset --corner C --samples 100 -j 2``
   * - input noise at 10 kHz (nV/rtHz)
     - 12.1 (13.2)
     - 10.5 (11.5)
     - 13.7 (15.0)
     - ``signoff sim signoff/iref.toml amp_noise --corner C``
   * - start-up settle_us at a 1 us ramp, final_ua
     -
     - 23.8, 19.98 (24.9, 19.98)
     - 22.3, 19.90 (23.9, 19.90)
     - ``signoff sim signoff/iref.toml startup --corner C --samples 0``

At tt the noise bench gives 13.69 pA/rtHz at each output (14.24 before), of which the amplifier is
8.78 (9.59), the core 10.04, the core sources 2.83 and the mirror 1.21
(``signoff sim signoff/iref.toml noise --corner tt``). Of the input noise at tt, the pair gives
11.2 nV/rtHz (flicker 5.8, thermal 9.6), the loads 3.4 and the output mirror N7, N8 2.3, read from
the amp_noise run's device listing. The sensitivity bench gives a node gain of 3.454 % of output per
mV, as before. The supply current at tt is 174.6 uA (174.2 before, ``current --corner tt``), the box
at tt 26.0 ppm/C (26.6 before, ``trimmed --corner tt --samples 0``), and the line bench at ss_cold
0.035 and 0.169 %/V with the outputs at 0.2 and 1.0 V.

Not met
-------

- Input noise is 12.1 nV/rtHz at tt against 10. The pair's thermal noise alone is 9.6 nV/rtHz at
  16 uA a side, so 10 nV needs more current in the pair and more compensation. The whole-circuit
  noise row holds with 1.3 pA/rtHz to spare.
- Gain margin is 12.8 to 14.3 dB at ss_cold against a design target of 15 dB (the row's bar is
  10 dB), and phase margin 58.1 to 63.0 degrees against 60. The pair's gate on each node puts the
  core's poles near 600 kHz to 1 MHz, and the crossover moves 1.7 times between ff_hot and ss_cold
  with the pair's gm and the core's gain. A larger zero buys phase at ss_cold and costs gain margin
  there.
- The amplifier draws about 60 uA against 45. The second stage and its diode (20 to 26 uA from
  ss_cold to ff_hot) set the output pole. The reshaped pair raised the supply by 0.4 uA.
- Start-up settles in 22 to 24 us at a 1 us ramp, against 6 us with the first amplifier. The tail
  follows vg through its filter, and x starts at vdd, so the amplifier joins late. The start-up
  rows over mismatch were not run at commit 12d43f5.
