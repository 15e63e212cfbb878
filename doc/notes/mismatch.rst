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
normal spread would explain (about 16 % on a sigma), and we have not found its cause. Other runs of
the same mirrors gave 0.21 % (schematic core, 40 runs at tt) and 0.14 % (this extraction, 40 runs at
tt of the trimmed bench).
