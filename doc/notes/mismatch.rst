Mismatch breakdown
==================

The breakdown bench holds the reset code (32) at tt with both outputs at 0.6 V and switches on the
kit's mismatch of one device group at a time, with every other group's coefficient set to zero. Each
group gets the same 20 seeds, so the draws of a device are the same in every group's run and a
sample's total is the sum of its groups' deviations to within 0.05 %. We take each group's share of
the untrimmed spread as its variance over the sum of the groups' variances. With 20 samples each
sigma is good to about 16 %.

The runs::

    signoff sim signoff/iref.toml breakdown --corner tt --samples 20 --at group=0,1,2,3,4,5,6,7

Groups: 0 all, 1 resistor bodies, 2 resistor heads, 3 nfet_01v8, 4 pfet_01v8, 5 pfet_01v8_lvt,
6 gate oxide, 7 PNPs.

First circuit
-------------

Amplifier at taps at 0.49 of the R2 legs, 2 by 4 um res_high_po segments, PMOS lvt input pair of
1000 um2 each with nfet_01v8 loads of 72 um2. Run on 2026-12-25 on the commit that closed the first
circuit (3e1c1e9), before any change of this round.

.. list-table::
   :header-rows: 1

   * - Group
     - Output A, sigma (%)
     - Share
     - B - A, sigma (%)
   * - resistor bodies
     - 2.21
     - 17 %
     - 0
   * - resistor heads
     - 2.39
     - 20 %
     - 0
   * - nfet_01v8 (amplifier loads)
     - 3.03
     - 32 %
     - 0
   * - pfet_01v8_lvt (input pair, sources, mirrors)
     - 2.88
     - 29 %
     - 0.228
   * - PNPs
     - 0.14
     - 0.1 %
     - 0
   * - pfet_01v8 (switches), gate oxide
     - below 0.001
     - 0
     - below 0.001
   * - all groups
     - 3.14
     -
     - 0.231

At a tap gain of 6.35 %/mV, the resistors together act as 0.51 mV (1 sigma) between the taps and
the amplifier's devices as 0.66 mV. This confirms the first half of the third review's case T1 on
this circuit: the resistors alone overrun the trim range. It does not confirm that the contact
heads dominate. The bodies of the 2 by 4 um segments carry as much as the heads, because a body of
8.5 um2 has 0.71 % of mismatch against the head's 4.5 % at 19 % of the segment. The amplifier's
nfet loads, not its input pair, are its largest share. Output B against A comes from the lvt
sources of the two mirrors alone.

The sum of the group variances (28 %2) is larger than the total's (9.9 %2). In these 20 samples
the resistor groups' deviations correlate with the MOS groups' at -0.2 to -0.4, so the sampled
totals understate the spread that the groups imply. The shares above use the group variances.

Amplifier at the nodes
----------------------

NMOS input pair of 8000 um2 a side at nodes a and b, 2.85 by 20 um res_high_po segments, lvt core
sources and mirrors. Run on 2026-12-26 on commit 112c521 with the same command and seeds, on the
schematic core.

.. list-table::
   :header-rows: 1

   * - Group
     - Output A, sigma (%)
     - Share
     - B - A, sigma (%)
   * - pfet_01v8_lvt (sources, mirrors, amplifier loads)
     - 0.624
     - 84 %
     - 0.281
   * - PNPs
     - 0.175
     - 7 %
     - 0
   * - nfet_01v8 (input pair, tail)
     - 0.139
     - 4 %
     - 0
   * - resistor bodies
     - 0.117
     - 3 %
     - 0
   * - resistor heads
     - 0.107
     - 2 %
     - 0
   * - pfet_01v8 (switches), gate oxide
     - below 0.001
     - 0
     - below 0.001
   * - all groups
     - 0.649
     -
     - 0.281

The untrimmed spread fell from 3.14 % to 0.65 % (1 sigma). The resistors together now give 0.16 %,
against 3.25 % before, so the contact heads no longer set the spread, and case T1 is closed on this
circuit. The lvt devices are now the largest share, and they alone set output B against A. The
sum of the group variances (0.46 %2) is within 10 % of the total's (0.42 %2).

Four Q1 units
-------------

Q1 as four units against 32 Q2 units, Q3 as four units, R2 = 40 and 119 Q3 strips, on the drawn
core's extraction. Run on 2026-12-26 on commit 86e6b3e with the same command and seeds.

.. list-table::
   :header-rows: 1

   * - Group
     - Output A, sigma (%)
     - Share
     - B - A, sigma (%)
   * - pfet_01v8_lvt (sources, mirrors, amplifier loads)
     - 0.527
     - 82 %
     - 0.118
   * - nfet_01v8 (input pair, tail)
     - 0.186
     - 10 %
     - 0
   * - resistor bodies
     - 0.103
     - 3 %
     - 0
   * - resistor heads
     - 0.095
     - 3 %
     - 0
   * - PNPs
     - 0.072
     - 2 %
     - 0
   * - pfet_01v8 (switches), gate oxide
     - below 0.001
     - 0
     - below 0.001
   * - all groups
     - 0.535
     -
     - 0.119

The PNP term fell from 0.175 % to 0.072 %, a little more than the factor of two that four units
give. Output B against A reads 0.119 % here against 0.281 % on the previous core, although the
mirrors did not change. Adding 36 devices to the core changes which draw each later device gets, so
the two figures come from different draws of the same mirrors. The gap is wider than 20 samples of a
normal spread would explain (about 16 % on a sigma). Its cause is in the section on output B
against output A below. Other runs of
the same mirrors gave 0.21 % (schematic core, 40 runs at tt) and 0.14 % (this extraction, 40 runs at
tt of the trimmed bench).

Output B against output A
-------------------------

Both outputs take vg, so output B against A comes from the two mirrors alone. We measure it on the
breakdown bench with every group on (group 0), which prints the threshold of every mirror device in
both mirrors as well as the outputs. ``scripts/mirror_shares.py`` fits B - A, sample by sample, to
the threshold differences of each device between the two mirrors. A device's share is its fitted
sensitivity times the spread of its own draw, and the fit leaves less than 0.004 % unexplained in
every run below. The runs::

    signoff sim signoff/iref.toml breakdown --corner tt --samples 100 --at group=0
    python3 scripts/mirror_shares.py build/signoff/iref/spec/breakdown

On the mirrors of the drawn circuit (one base of 40.92 strips, 309 um2 of lvt gate, commit 4687939),
100 samples give B - A of 0.220 % (1 sigma). The base makes 0.222 % of it at 0.273 %/mV, the cascode
0.034 %, the part strip 0.035 % and finger 5 (on at code 32) 0.026 %. The switches and the half
finger give less than 0.002 % each. Samples 1 to 20 of the same run give 0.163 %. The threshold
prints were added to a copy of the bench for these runs on 4687939 and 86e6b3e; the bench now has
them.

The 0.119 % of the four-Q1 core above and the 0.281 % of the core before it are two sets of 20
samples of the same mirrors, and they differ by the spread of 20 samples. The same command with
``--samples 20`` on commit 86e6b3e, with the threshold prints added, gives 0.119 % again, and in
that set the draws of the two bases correlate at 0.72, against 0.11 over the 100 samples above.
For independent draws a correlation that large in 20 samples has a chance well under 1 %, but it is
what the set holds, and it alone takes B - A from 0.22 % to 0.12 %. Every spread used for sizing
is now taken from 100 samples or more.

The base was then rebuilt at four times its area in the stacked form of every matched source on vg
(81.84 stacks of two 0.84/9 um strips in series, 1237 um2). On commit ba9465c, with the redrawn
core, 100 samples give B - A of 0.144 % (1 sigma), and samples 1 to 20 give 0.133 %. The same run
on commit 7226395, before the core was redrawn and the cascodes changed, also gave 0.144 %:

.. list-table::
   :header-rows: 1

   * - Device
     - Draw, mV (1 sigma)
     - Sensitivity, %/mV
     - Share, % (1 sigma)
   * - base, upper strips of the stacks
     - 0.394
     - 0.223
     - 0.124
   * - base, lower strips of the stacks
     - 0.483
     - 0.071
     - 0.049
   * - finger 5, both devices
     - 0.48 and 0.54
     - 0.042 and 0.013
     - 0.030
   * - base part stack
     - 2.9 and 3.6
     - 0.002 and 0.001
     - 0.010
   * - cascode, switches, half finger
     -
     -
     - below 0.004 each

The upper strip of each stack, which is saturated, carries three quarters of the base's
sensitivity and the lower strip, which runs in its linear region, one quarter. A stack of four
times the area therefore does not halve the base's share, as four times the area of one device
would, but takes it from 0.222 % to 0.133 %.

Stacked sources
---------------

Every matched source on vg as stacks of two strips at four times the area (mirror bases, core
sources and the Q3 bias), the input pair at 40 x 100/2 um a side and the redrawn core's
extraction. Run on commit ba9465c with 100 samples a group::

    signoff sim signoff/iref.toml breakdown --corner tt --samples 100 --at group=0,1,2,3,4,5,6,7
    python3 scripts/mirror_shares.py build/signoff/iref/spec/breakdown --runs '*group_0.0*'

.. list-table::
   :header-rows: 1

   * - Group
     - Output A, sigma (%)
     - Share
     - B - A, sigma (%)
   * - pfet_01v8_lvt (sources, mirrors, amplifier loads)
     - 0.258
     - 46 %
     - 0.144
   * - nfet_01v8 (input pair, tail)
     - 0.201
     - 28 %
     - 0
   * - resistor bodies
     - 0.141
     - 14 %
     - 0
   * - resistor heads
     - 0.105
     - 8 %
     - 0
   * - PNPs
     - 0.091
     - 6 %
     - 0
   * - pfet_01v8 (switches), gate oxide
     - below 0.001
     - 0
     - below 0.001
   * - all groups
     - 0.381
     -
     - 0.144

The untrimmed spread fell from 0.535 % (20 samples) to 0.381 % (100 samples), and the lvt share from
82 % to 46 %, so the core sources no longer set it alone. The sum of the group variances is within
1 % of the total's.

100 samples at ss_cold, 1.71 V, 1.0 V out
-----------------------------------------

The accuracy rows hold 20 samples a corner. Once, outside CI, the trimmed bench ran 100 samples at
the point where the nominal die reads worst, ss_cold with the supply at 1.71 V and both outputs at
1.0 V, on commit ba9465c::

    signoff sim signoff/iref.toml trimmed --corner ss_cold --at vdd=1.71 --at vout=1.0 --samples 100

Every sample holds ±1.5 %. The worst reads 1.020 % (sample 51), the mean 0.612 % and the spread
0.141 % (1 sigma). The nominal die reads 0.676 % at the same point.

.. list-table::
   :header-rows: 1

   * - Figure, 100 samples
     - Mean
     - Sigma
     - Range
   * - error after trim (%)
     - 0.612
     - 0.141
     - 0.370 to 1.020
   * - box after trim (ppm/C)
     - 26.8
     - 6.9
     - 19.1 to 56.8
   * - B - A at the trimmed code (%)
     - 0.00
     - 0.176
     - -0.449 to 0.420
   * - code (trims to 20 uA less and more 45 nA)
     -
     - 0.95
     - 57 to 63
   * - error before trim (%)
     - 12.4
     - 0.37
     - 11.4 to 13.4

The five worst samples read 0.96 to 1.02 %, with boxes of 26 to 54 ppm/C and B - A of 0.26 to
0.45 % in either sign. B - A here is 0.176 % (1 sigma), against 0.144 % at code 32 and tt on the
breakdown bench, because at codes near 60 fingers 2 to 5 are on and add their own draws. One
sample trims to code 63 on its upper trim, so at ss_cold the range is nearly used up, as the
crossings note says for slow devices with high resistance.

Outputs at 7 bits
-----------------

Both outputs moved into one block (``ip/iref_outputs.spice``) with a 7-bit code: bit 0 is the
former half finger, bits 1 to 6 are 1 to 32 units, and a rounding finger of a quarter unit takes
the half finger's part in the search. Each base is 80 stacks and a part stack of 1.09 (1223 um2),
and the unit is 5.6 % larger than before (strips 17.72 um long), so that the 127 steps span 16.5 %
of the range's centre each way. We ran 100 samples of the breakdown bench, all groups on, at tt
with both outputs at 0.6 V, at a code near each end and at the reset code, on commit 1d0c4e0::

    signoff sim signoff/iref.toml breakdown --corner tt --samples 100 --at code=4,64,124

.. list-table::
   :header-rows: 1

   * - Code
     - Output A, mean (%)
     - Output A, sigma (%)
     - B - A, mean (%)
     - B - A, sigma (%)
   * - 4
     - -15.84
     - 0.333
     - 0.027
     - 0.153
   * - 64
     - -0.29
     - 0.392
     - 0.023
     - 0.126
   * - 124
     - 15.25
     - 0.449
     - 0.020
     - 0.108

B - A is largest at the low codes, where the fingers carry least of the output and the bases'
draws weigh most, and it stays within the 0.15 % (1 sigma) that the accuracy sum takes. Output A's
untrimmed spread grows with the code because the fingers add their own draws to the core's.

The trim range is set by the two crossings where the untrimmed current is farthest from 20 uA,
trimmed at 27 C and 1.8 V (``crossings/crossings.toml``, commit 1d0c4e0)::

    signoff sim crossings/crossings.toml main --corner ff_hot_res_high,ss_cold_res_low --at temp=27 --at vdd=1.8
    signoff sim crossings/crossings.toml breakdown --corner ff_hot_res_high,ss_cold_res_low --at temp=27 --at vdd=1.8 --samples 100

.. list-table::
   :header-rows: 1

   * - Crossing
     - Nominal code
     - Untrimmed sigma (%)
     - Room to the end (codes)
     - Room in sigma
   * - fast transistors, high resistance
     - 121 (20.012 uA)
     - 0.346
     - 6.2 to 127
     - 4.6
   * - slow transistors, low resistance
     - 7 (19.992 uA)
     - 0.458
     - 7.2 to 0
     - 4.1

A step is 0.0518 uA, 0.26 % of 20 uA. Both crossings keep more than 3 sigma of their own spread
inside the range, and the middle of their codes falls on 64, the reset code, so the base was kept.

The trimmed bench at ss_cold, 1.71 V and 1.0 V out, 100 samples, was run again on the 7-bit
outputs with the cascode-bias change, on commit 5ebf4c9 (same command as above). Every sample holds
±1.5 %. The nominal die reads 0.421 %, against 0.676 % on the 6-bit outputs, because the trim's
quantisation halved.

.. list-table::
   :header-rows: 1

   * - Figure, 100 samples
     - Mean
     - Sigma
     - Range
   * - error after trim (%)
     - 0.611
     - 0.115
     - 0.392 to 0.863 (sample 76)
   * - box after trim (ppm/C)
     -
     - 6.6
     - 18.5 to 56.2
   * - B - A at the trimmed code (%)
     -
     - 0.148
     - -0.420 to 0.345
   * - lower code (trims to 20 uA less 45 nA)
     - 114.7
     - 1.75
     - 110 to 119
   * - error before trim (%)
     - 12.19
     - 0.37
     - 11.27 to 13.20
