Crossings
=========

The specification's corners pair slow transistors with high resistance at -40 C and 1.71 V, and
fast transistors with low resistance at 85 C and 1.89 V. We ran the shortest bench of each block
once more where those pairings cross, from ``crossings/crossings.toml``, which CI does not run::

    signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0

with ``--at ramp=1e-6,3e-5,1e-3`` for the start-up. Every run was on commit 112c521 with the
drawn core's schematic, nominal devices, except the start-up, which was run again on commit
3c3a64b after its fix (:doc:`../failures/startup_chatter`).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code at 27 C (main at the crossing)
     - Trim span, largest step (%)
     - Loop PM (deg), GM (dB)
     - Start-up settle, 1 us / 30 us / 1 ms (us)
     - Core balance (uA)
   * - ff, 85 C, 1.71 V, res low
     - 3 (3)
     - 15.07, 0.482
     - 57.6, 17.9
     - 25.1 / 18.2 / 0
     - 12.89
   * - ff, 85 C, 1.71 V, res high
     - 62 (63)
     - 15.05, 0.482
     - 59.4, 17.1
     - 29.2 / 22.0 / 0
     - 9.69
   * - ss, -40 C, 1.71 V, res low
     - 2 (2)
     - 15.58, 0.495
     - 60.9, 15.3
     - 20.0 / 14.5 / 0
     - 13.00
   * - ss, -40 C, 1.89 V, res high
     - 59 (59)
     - 15.52, 0.494
     - 61.7, 13.7
     - 23.4 / 19.9 / 0
     - 9.78

Every block works at every crossing, and every row that these benches carry holds there: the search
ends on the best code (code distance 0, output within 0.11 %), the trim span stays above 15 % with
steps below 0.5 %, the loop keeps 57 degrees and 13 dB, the start-up settles within 30 us with one
turn-on and one release of the injector and ends within 0.4 % of 20 uA, and the core's balance stays
inside 9 to 14 uA.

The crossings use up the trim range. The code that a part needs is set mostly by the resistor
corner, and the transistors move it by up to 3 codes, so fast transistors with high resistance
need code 62 at 27 C and slow transistors with low resistance need code 2. A 6-bit code with steps
of 0.5 % or less cannot reach further than 15.75 % either side, so the range cannot be widened
inside the specification. The untrimmed spread from mismatch is 0.65 % (1 sigma, about 1.3 codes),
so a part at either crossing has a real chance of ending at code 0 or 63 with an output outside
its step. This stays listed in ``signoff/pending`` until the model's yield run counts such parts.

Four Q1 units
-------------

We ran the same benches again on commit fff464c (four Q1 units, core sources of 26.83 strips,
drawn core's extraction), on 2026-12-26. For the start-up the injector's turns were counted on the
raw files of each run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code at 27 C (main at the crossing)
     - Trim span, largest step (%)
     - Loop PM (deg), GM (dB)
     - Start-up settle, 1 us / 30 us / 1 ms (us)
     - Core balance (uA)
   * - ff, 85 C, 1.71 V, res low
     - 4 (4)
     - 15.07, 0.482
     - 57.3, 16.5
     - 26.1 / 19.2 / 0
     - 12.77
   * - ff, 85 C, 1.71 V, res high
     - 63 (63), 0.45 % low
     - 15.05, 0.482
     - 59.0, 16.2
     - 30.2 / 23.0 / 0
     - 9.59
   * - ss, -40 C, 1.71 V, res low
     - 3 (3)
     - 15.57, 0.498
     - 61.1, 15.4
     - 20.2 / 14.7 / 0
     - 12.87
   * - ss, -40 C, 1.89 V, res high
     - 60 (60)
     - 15.52, 0.494
     - 61.9, 13.8
     - 23.6 / 20.1 / 0
     - 9.67

The search ends on the best code at every crossing, every start-up run has one turn-on and one
release of the injector and ends within 0.6 % of 20 uA, and the loop and the core's balance hold.
Fast transistors with high resistance now need the last code, 63, and end 0.45 % low at 27 C,
one code further than with one Q1 unit. The trim is centred on the specification's corners
(ss_cold at 60 and ff_hot at 4), and the crossings sit one to two codes off that centre, so centring
on them instead would take a code of room from ss_cold. The crossings stay in ``signoff/pending``
until the model's yield run counts the parts that end at code 0 or 63.

Stacked sources
---------------

We ran main, trim, loop and startup again on commit c9d5493 (every matched source on vg in stacks
of two strips, the reshaped input pair, the new compensation and cascodes, the redrawn core's
extraction), on 2026-12-26::

    signoff sim crossings/crossings.toml main loop trim --samples 0
    signoff sim crossings/crossings.toml startup --samples 0 --at ramp=1e-6,3e-5,1e-3

The search and the core bench were not run this time. The core bench can't run from this
configuration, because its corners set a supply that the core does not have.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Best code at the crossing (main), error
     - Trim span, largest step (%)
     - Loop PM (deg), GM (dB)
     - Start-up settle, 1 us / 30 us / 1 ms (us)
   * - ff, 85 C, 1.71 V, res low
     - 5, 0.26 %
     - 15.51, 0.493
     - 62.1, 19.8
     - 33.2 / 26.6 / 0
   * - ff, 85 C, 1.71 V, res high
     - 63, 0.07 %
     - 15.50, 0.492
     - 64.4, 18.6
     - 36.9 / 30.0 / 0
   * - ss, -40 C, 1.71 V, res low
     - 3, 0.06 %
     - 15.59, 0.495
     - 65.1, 14.5
     - 23.8 / 18.4 / 0
   * - ss, -40 C, 1.89 V, res high
     - 61, 0.19 %
     - 15.58, 0.495
     - 66.9, 12.9
     - 26.6 / 23.4 / 0

Every block works at every crossing. The first run of this round found a double release of the
injector at ss, -40 C and 1.89 V, from the cascodes' gates on vcas, which the cascode bias then
fixed (:doc:`../failures/startup_double_release`). Now every start-up run has one turn-on and one
release, the injector's gate dipping to 0.54 V at worst while on against its 0.35 V threshold, and
ends within 0.6 % of 20 uA. Fast transistors with high resistance still need the last code at
85 C. The crossings stay in ``signoff/pending`` until the model's yield run counts the parts that
end at code 0 or 63.

Re-centred core sources and the model's yield
---------------------------------------------

The model's yield run (``make yield``, :doc:`model`) counted the dies that end at code 0 or 63. On
commit 1d41c15, 553 of 1000 dies ended at code 63 where fast transistors meet high resistance, and
2 read over 1.5 %. Each core source then became 53.42 stacks instead of 53.66, which moves every
code down by 0.6 (:doc:`../failures/trim_range_crossing`). We ran the benches again on commit
6ee52ec, and the start-up on c7a3330 (the same circuit)::

    signoff sim crossings/crossings.toml main loop trim trim_search --samples 0 -j 8
    signoff sim crossings/crossings.toml startup --samples 0 --at ramp=1e-6,3e-5,1e-3 -j 8

each with ``--corner ff_hot_low_supply,ff_hot_res_high,ss_cold_res_low,ss_cold_high_supply``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Best code at the crossing (main), error
     - Search: code found, distance
     - Trim span, largest step (%)
     - Loop PM (deg), GM (dB)
     - Start-up settle, 1 us / 30 us / 1 ms (us)
   * - ff, 85 C, 1.71 V, res low
     - 4, 0.02 %
     - 4, 0
     - 15.51, 0.493
     - 62.2, 19.8
     - 33.2 / 26.6 / 0
   * - ff, 85 C, 1.71 V, res high
     - 62, 0.20 %
     - 62, 0
     - 15.50, 0.492
     - 64.5, 18.6
     - 36.9 / 30.0 / 0
   * - ss, -40 C, 1.71 V, res low
     - 2, 0.20 %
     - 2, 0
     - 15.59, 0.495
     - 65.2, 14.5
     - 23.8 / 18.3 / 0
   * - ss, -40 C, 1.89 V, res high
     - 60, 0.08 %
     - 60, 0
     - 15.58, 0.495
     - 67.1, 12.9
     - 26.6 / 23.4 / 0

Every block works at every crossing, every start-up run has one turn-on and one release of the
injector and ends within 0.4 % of 20 uA, and the search ends on the best code. Fast transistors with
high resistance need code 62 at 85 C. In the model's yield on commit 2535518 (the same circuit),
every one of 1000 dies holds 1.5 % at each crossing, with 276 dies at code 63 where fast
transistors meet high resistance (worst 1.32 %) and 29 at code 0 where slow transistors meet low
resistance (worst 1.14 %). The crossings are no longer listed in ``signoff/pending``.

Outputs at 7 bits and the cascode bias at one times its reference
-----------------------------------------------------------------

Both outputs moved into one block with a 7-bit code, and the cascode bias went back to one times
its reference with a pull-down on vcas gated by the injector. We ran main, trim, loop and
trim_search on commit 031aa89 (the 7-bit outputs) and the start-up at the three ramps on commit
a90d004 (the cascode-bias change merged), each with ``--samples 0``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - main: code, error
     - trim_search: code, distance
     - trim: half range, largest step (%)
     - loop: phase, gain margin
     - startup settle (us), 1 us / 30 us / 1 ms
   * - ff, 85 C, 1.71 V, res low
     - 11, 0.02 %
     - 11, 0
     - 16.49, 0.267
     - 62.4, 19.8
     - 32.2 / 25.7 / 0
   * - ff, 85 C, 1.71 V, res high
     - 122, 0.06 %
     - 122, 0
     - 16.47, 0.267
     - 64.6, 18.5
     - 35.8 / 29.0 / 0
   * - ss, -40 C, 1.71 V, res low
     - 8, 0.05 %
     - 8, 0
     - 16.57, 0.265
     - 65.4, 14.4
     - 22.7 / 17.3 / 0
   * - ss, -40 C, 1.89 V, res high
     - 117, 0.06 %
     - 117, 0
     - 16.56, 0.265
     - 67.2, 12.8
     - 25.5 / 22.6 / 0

Every block works at every crossing, every start-up run has one turn-on and one release of the
injector and ends on the operating point at the same code (19.937 uA or more), and the search ends
on the best code. At 27 C and 1.8 V the two crossings that set the range need codes 7 and 121, each more than 4
sigma of its own untrimmed spread inside the ends (mismatch note, Outputs at 7 bits).
