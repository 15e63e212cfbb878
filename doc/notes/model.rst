Model
=====

The model in ``model/`` solves the reference's core from device equations whose parameters come from
block simulations at the same corner. It serves three purposes: it is held against the whole circuit
on transistors (the model_agreement row), it gives the output noise at 10 kHz block by block, and it
trims 1000 dies a corner, each with its own mismatch, for the trim yield.

Equations
---------

- PNP unit (``model/devices.py``). One diode-connected W3p40 unit carries
  IE = IS(T) exp((VEB - RE IE)/(N VT))/qb, with IS(T) = IS (T/T0)^(XTI/N) exp(EG (T/T0 - 1)/(N VT)),
  T0 at 27 C and qb = 1 + IE/IKF(T). IS takes the base current in, because the base returns to ground
  with the collector. Q1, Q2 and Q3 are 4, 32 and 4 units.
- Resistor segment. R(T) = Rbody (1 + tc1 dT + tc2 dT^2) + Rhead (1 + tch dT) about 27 C, with body
  and head apart. R1, R2 and R3 are 2.5, 40 and 3 segments.
- Loop (``model/core.py``). The amplifier holds node a at node b plus its offset. The unknowns are
  source A's current and the emitter currents of Q1, Q2 and Q3, and the equations are the currents
  into nodes a, b and c and through R1. Sources B and the Q3 bias follow A by the ratios that the
  sources bench measured at the same current.
- Outputs. Each output is source A's current times the mirror's ratio. The mirror bench gives codes
  0 and 63 with the half finger on, and every finger is a whole number of the same unit into the
  same node, so an output is linear in the code, with the half finger at half a unit.
- Noise (``model/noise.py``). Each source's density at 10 kHz is carried to output A by the loop's
  transfer at low frequency, which the model gets by injecting a small current into a node or
  across R1, or an offset between the nodes. The PNPs carry shot noise of their collector and base
  currents and the kit's flicker noise of the base current, and the resistors 4kT/R.

Block runs
----------

The ``model`` bench (``python3 -m model.agreement``) simulates every block through the sign-off's
header and netlist at the corner, in this order. Each run writes its own deck and log in the run
folder, and every operating point of the whole circuit is checked as the other benches check theirs.

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - What it gives
   * - pnp
     - one unit from 0.1 to 30 uA, at -40, -15, 10, 27, 35, 60 and 85 C
     - IS, N, XTI, EG, RE, IKF and its coefficient, by least squares on VEB
   * - segment
     - one 2.85 by 20 um segment and one 40 um long, same temperatures
     - body and head
   * - sources
     - sources, cascode bias and six mirrors (codes 0 and 63 at 0.2, 0.6 and 1.0 V out) against
       vg in 2.5 mV steps, the core's nodes held where the model first puts them
     - the ratios of source B, the Q3 bias and the outputs to source A, and vg, against source A's
       current
   * - amplifier
     - the amplifier with its output and bias held at the running vg, its current against the
       voltage between its inputs
     - the offset that the loop keeps, at each temperature
   * - noise
     - the sources and the mirror with vg held, and the amplifier alone, by .noise at 10 kHz
     - the currents' densities and the amplifier's input noise
   * - circuit
     - the whole circuit at the code that the model puts nearest 20.0 uA at 27 C, both outputs held
       at 0.6 V, one operating point at each temperature
     - the figure: the largest difference of either output from the model's, in %

A first fit of VEB with IS, N, XTI, EG and RE alone left 556 uV at 30 uA and 85 C, because the kit's
model reaches high injection there (Q3 runs at 10 uA a unit). With qb the fit leaves 49 to 54 uV
over the whole grid, and 30 uV or less over the currents that the core uses. The segment fit leaves
34 ppm.

Agreement
---------

Runs of ``make yield`` on commit 2535518 (the model bench at each corner and crossing):

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (%)
     - Code
     - Offset at 27 C (uV)
     - Node gain (%/mV)
     - Noise at 10 kHz (pA/rtHz)
   * - tt
     - 0.036
     - 33
     - 0.10
     - 3.47
     - 14.24
   * - ss_cold
     - 0.030
     - 59
     - 1.16
     - 3.81
     - 15.24
   * - ff_hot
     - 0.048
     - 4
     - -0.83
     - 3.22
     - 13.39
   * - ff, 85 C, 1.71 V, res high (crossing)
     - 0.034
     - 62
     - 0.07
     - 3.22
     - 15.24
   * - ss, -40 C, 1.71 V, res low (crossing)
     - 0.044
     - 2
     - 1.69
     - 3.81
     - 13.58
   * - ff, 85 C, 1.71 V, res low (crossing)
     - 0.048
     - 4
     - 0.75
     - 3.22
     - 13.40
   * - ss, -40 C, 1.89 V, res high (crossing)
     - 0.030
     - 59
     - -0.30
     - 3.80
     - 15.22

The model reads within 0.03 to 0.05 % of the circuit at every temperature, against 0.2 %. At tt the
difference runs from +0.015 % at -40 C to -0.036 % at 85 C. The node gain agrees with the
sensitivity bench's 3.45 %/mV at tt.

At tt the model puts 14.24 pA/rtHz on output A, against 13.73 from the noise bench on the same
commit (``signoff sim signoff/iref.toml noise --corner tt``). By source, the amplifier 8.8 (bench
8.9), the core 10.9 (bench 10.1: the Q2 group 6.6, Q1 6.4, the R3 legs 4.6, R1 3.1, Q3 1.3, the R2
legs 1.3), the core sources 2.6 (2.6), the output mirror 1.2 (1.1). The core reads 8 % high. The
model carries each source to the output at DC, and the difference was not traced further.

Mismatch and yield
------------------

``make yield`` runs the model bench at tt, ss_cold, ff_hot and the four crossings of
``crossings/crossings.toml``, then ``python3 -m model.dies`` on the parameters that each run wrote.
Each die draws the amplifier's offset, the relative currents of core sources A and B, the Q3 bias,
both mirror bases and every finger, every resistor and the IS of each PNP group. The search trims
each die at 27 C as the logic does, with output A's half finger off while it compares, against
20.0 uA moved by the tester's 20 nA and the comparator's 25 nA (each drawn uniformly). Both outputs
are then held to 20.0 uA at -40, -15, 10, 27, 35, 60 and 85 C, at 0.2 and 1.0 V out.

The spreads come from the kit's coefficients and the areas, with gm/ID of each source from the
sources bench, and each group is then scaled to what 100 samples of the breakdown bench gave on
transistors (:doc:`mismatch`, stacked sources). The amplifier's offset is taken as measured, 0.063
to 0.067 mV by corner (:doc:`amplifier`).

.. list-table::
   :header-rows: 1

   * - Group, output A at 27 C and code 32 (1 sigma)
     - Kit coefficients and areas (%)
     - Transistors, 100 samples (%)
     - Scale
   * - lvt sources and mirrors, output B against A
     - 0.204
     - 0.144
     - 0.706
   * - resistor bodies and heads
     - 0.188
     - 0.176
     - 0.937
   * - PNPs
     - 0.084
     - 0.091
     - 1.090

The kit's coefficients put 1.4 times the transistors' spread on the lvt sources. The model takes
gm/ID as d ln I / d vg of each source from the sources run, 4.8 /V at tt, and a scratch deck with
vcas held gave 4.78 /V. The fit of the breakdown run gives the mirror base 0.35 % of its own current
per mV of threshold, 3.5 /V. We have not found the cause, so the yield uses the transistors'
figure. The groups' table is from the yield run below.

Yield, 1000 dies a corner, seed 7, on commit 2535518:

.. list-table::
   :header-rows: 1

   * - Corner
     - Within 1.5 %
     - Worst (%)
     - 99.9th percentile (%)
     - Codes
     - Dies at code 0 or 63
     - Untrimmed spread (%)
   * - tt
     - 1000 of 1000
     - 0.881
     - 0.862
     - 30 to 35
     - 0
     - 0.413
   * - ss_cold
     - 1000 of 1000
     - 0.907
     - 0.875
     - 56 to 62
     - 0
     - 0.380
   * - ff_hot
     - 1000 of 1000
     - 0.981
     - 0.927
     - 1 to 6
     - 0
     - 0.466
   * - ff, 85 C, 1.71 V, res high (crossing)
     - 1000 of 1000
     - 1.321
     - 1.227
     - 59 to 63
     - 276
     - 0.365
   * - ss, -40 C, 1.71 V, res low (crossing)
     - 1000 of 1000
     - 1.143
     - 1.011
     - 0 to 4
     - 29
     - 0.483
   * - ff, 85 C, 1.71 V, res low (crossing)
     - 1000 of 1000
     - 0.969
     - 0.961
     - 1 to 6
     - 0
     - 0.466
   * - ss, -40 C, 1.89 V, res high (crossing)
     - 1000 of 1000
     - 0.895
     - 0.867
     - 56 to 62
     - 0
     - 0.380

.. image:: ../figures/yield.png

Before the core sources were changed (commit 1d41c15), the specification's corners held every die
as well, but at the crossing of fast transistors with high resistance 553 dies ended at code 63 and
2 read 1.54 and 1.63 % (:doc:`../failures/trim_range_crossing`).

What the model leaves out
-------------------------

- The supply within a corner. Every table is taken at the corner's supply, and the trim is made at
  it instead of at 1.8 V. The line bench gives 0.05 %/V.
- Mismatch of the cascodes and switches (below 0.004 % each on B against A), the draw of XTI with
  IS, and the correlation of noise carried by vcas into every source.
- The loop's gain at 10 kHz in the noise transfer (above).
