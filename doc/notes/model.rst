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
  with the collector. Q1, Q2 and Q3 are 4, 32 and 4 units. The base current's share of the emitter
  current is tabulated from the same run.
- Resistor segment. R(T) = Rbody (1 + tc1 dT + tc2 dT^2) + Rhead (1 + tch dT) about 27 C, with body
  and head apart. R1, R2 and R3 are 2.5, 40 and 3 segments.
- Loop (``model/core.py``). The amplifier holds node a at node b plus its offset. The unknowns are
  source A's current and the emitter currents of Q1, Q2 and Q3, and the equations are the currents
  into nodes a, b, c and e2. Source B and the Q3 bias follow A by the ratios that the sources run
  measured at the same current.
- Outputs. Each output is source A's current times its ratio. The sources run gives codes 0 and 127
  with the rounding finger on, for each output. Every finger is strips of the same unit into the
  same node, so an output is linear in the code: bit 0 is one step (half a unit), bit k is 2^k steps
  and the rounding finger half a step (a quarter unit). Output B keeps its rounding finger on, and
  output A's is off while the search compares.
- Noise (``model/noise.py``). Each source's density at 10 kHz is carried to output A by the loop's
  transfer at low frequency, which the model gets by injecting a small current into a node or across
  R1, or an offset between the nodes. The PNPs carry shot noise of their collector and base currents
  and the kit's flicker noise of the base current, each group from its emitter node to ground, and
  the resistors 4kT/R.

Block runs
----------

The ``model`` bench (``python3 -m model.agreement``) simulates every block through the sign-off's
header and netlist at the corner, in this order. Each run writes its own deck and log in the run
folder, and every operating point of the whole circuit is checked as the other benches check theirs.
The bench takes about 1.5 minutes on one core.

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - What it gives
   * - pnp
     - one unit from 0.1 to 30 uA, at -40, -15, 10, 27, 35, 60 and 85 C
     - IS, N, XTI, EG, RE, IKF and its coefficient, by least squares on VEB; the base current's share
   * - segment
     - one 2.85 by 20 um segment and one 40 um long, same temperatures
     - body and head
   * - sources
     - the sources, the cascode bias and both outputs at codes 0 and 127 (0.2, 0.6 and 1.0 V out)
       against vg in 10 mV steps, the core's nodes held where the model first puts them; with them,
       a copy of the sources block for each strip position of a stack (2) and of the outputs block
       for each strip position of a finger (8), each copy with 1 mV added to the delvto of that
       strip in every source
     - the ratios of source B, the Q3 bias and the outputs to source A, vg, and each matched
       device's change of its source's current per volt of delvto, against source A's current
   * - amplifier
     - the amplifier with its output and bias held at the running vg, and a transresistance of
       100 kohm from its output current back to its input difference; a copy for each of its 24
       transistors with 0.1 mV on that device's delvto
     - the offset that the loop keeps, and its change per volt of each device's delvto, at each
       temperature
   * - noise
     - the sources and output A with vg held, and the amplifier alone, by .noise at 10 kHz
     - the currents' densities and the amplifier's input noise
   * - circuit
     - the whole circuit at the code that the model puts nearest 20.0 uA at 27 C, both outputs held
       at 0.6 V, one operating point at each temperature
     - the figure: the largest difference of either output from the model's, in %

A step of 10 mV in the sources run reads the ratios within 1 ppm of a 2.5 mV step, and the copies
would have made a 2.5 mV step take 5 minutes. The PNP fit leaves 49 to 54 uV over the whole grid,
and the segment fit 34 ppm.

Threshold draws
---------------

The kit draws each device's mismatch into the delvto of its BSIM4 instance. The model draws the same
quantity: each matched device gets a normal draw whose 1 sigma is the kit's own delvto expression at
the device's W, L and mult (``model/mismatch.py`` evaluates it from the kit file that the header
loads), and the draw moves its source by the sensitivity that the block runs measured at the same
corner and temperature. The drawn devices are every strip of the core sources, the Q3 bias, both
bases (with their part stacks), every finger of both outputs including bit 0 and the rounding
finger, and every transistor of the amplifier. Sources B, the Q3 bias and the outputs are taken
against source A, whose current the loop holds. The resistors and PNPs draw by the kit's
coefficients, the segments' areas and the unit counts, and a PNP's BF draw acts through the base
current's share. No group is scaled.

A delvto shift does not move a current as a gate shift does (:doc:`../failures/model_threshold_sensitivity`).
At 27 C and 0.6 V out, from the runs of ``make yield`` on commit 6e1f238:

.. list-table::
   :header-rows: 1

   * - Corner
     - Core source, both strips (%/mV)
     - Same, by the gate (%/mV)
     - Base (%/mV)
     - Unit finger (%/mV)
     - Bit 0 (%/mV)
     - Rounding (%/mV)
     - Core source, 1 sigma (%)
     - Base, 1 sigma (%)
     - Amplifier offset, 1 sigma (uV)
   * - tt
     - 0.339
     - 0.480
     - 0.336
     - 0.337
     - 0.336
     - 0.334
     - 0.144
     - 0.114
     - 65.8
   * - ss_cold
     - 0.380
     - 0.507
     - 0.378
     - 0.378
     - 0.376
     - 0.374
     - 0.160
     - 0.127
     - 69.1
   * - ff_hot
     - 0.298
     - 0.446
     - 0.295
     - 0.295
     - 0.295
     - 0.293
     - 0.127
     - 0.101
     - 62.9
   * - ff, 85 C, 1.71 V, res high (crossing)
     - 0.343
     - 0.493
     - 0.338
     - 0.339
     - 0.339
     - 0.337
     - 0.146
     - 0.115
     - 65.6
   * - ss, -40 C, 1.71 V, res low (crossing)
     - 0.333
     - 0.453
     - 0.331
     - 0.332
     - 0.330
     - 0.328
     - 0.141
     - 0.112
     - 66.0
   * - ff, 85 C, 1.71 V, res low (crossing)
     - 0.298
     - 0.445
     - 0.294
     - 0.295
     - 0.294
     - 0.293
     - 0.127
     - 0.100
     - 62.9
   * - ss, -40 C, 1.89 V, res high (crossing)
     - 0.380
     - 0.508
     - 0.378
     - 0.378
     - 0.376
     - 0.374
     - 0.160
     - 0.128
     - 69.1

A column is the change of the source's current for 1 mV on the delvto of every strip in it. The
draws move every source by 0.67 to 0.74 of what its gm/ID would give. Within a stack at tt the drain
strip carries 0.238 %/mV and the strip at vdd 0.093 %/mV, and along bit 0's four strips and the
rounding finger's eight the share rises toward the drain. In a scratch deck at tt, 1 mV on the
drain strip of a core source gave the same sensitivity within 0.06 % as -1 mV and 3 mV. On the
amplifier, each input device moves the offset by 1.002 mV/mV, each
load strip by 0.04 and 0.10, and the cascodes by 0.015.

Agreement
---------

Runs of ``make yield`` on commit 6e1f238, the model bench at each corner and crossing:

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (%)
     - Code
     - Offset at 27 C (uV)
     - Node gain (%/mV)
     - Noise at 10 kHz (pA/rtHz)
   * - tt
     - 0.033
     - 65
     - 0.11
     - 3.47
     - 13.60
   * - ss_cold
     - 0.035
     - 116
     - 1.17
     - 3.81
     - 13.84
   * - ff_hot
     - 0.047
     - 10
     - -0.82
     - 3.22
     - 13.24
   * - ff, 85 C, 1.71 V, res high (crossing)
     - 0.035
     - 121
     - 0.07
     - 3.22
     - 15.07
   * - ss, -40 C, 1.71 V, res low (crossing)
     - 0.048
     - 7
     - 1.71
     - 3.81
     - 12.26
   * - ff, 85 C, 1.71 V, res low (crossing)
     - 0.046
     - 10
     - 0.77
     - 3.22
     - 13.25
   * - ss, -40 C, 1.89 V, res high (crossing)
     - 0.035
     - 116
     - -0.29
     - 3.80
     - 13.83

The model reads within 0.033 to 0.048 % of the circuit at every temperature, against 0.2 %. At tt
the difference runs from +0.017 % at -40 C to -0.033 % at 85 C. The node gain agrees with the
sensitivity bench's 3.45 %/mV at tt. The noise column is at each corner's own temperature and
output A's nearest code there.

At tt the model puts 13.60 pA/rtHz on output A, against 13.70 from the noise bench on the same
commit (``signoff sim signoff/iref.toml noise --corner tt``). By source, model against bench:

.. list-table::
   :header-rows: 1

   * - Source
     - Model (pA/rtHz)
     - Noise bench (pA/rtHz)
   * - amplifier
     - 8.75
     - 8.84
   * - Q1
     - 7.30
     - 7.32
   * - Q2 group
     - 3.66
     - 3.69
   * - Q3
     - 1.44
     - 1.42
   * - core resistors (R1 3.05, R2 legs 1.27, R3 legs 4.55)
     - 5.62
     - 5.67
   * - core sources and Q3 bias
     - 2.58
     - 2.59
   * - output mirror
     - 1.16
     - 1.12
   * - cascode bias
     - not modelled
     - 0.33

Q2's shot noise was first injected across R1, which gave the group 6.6 pA/rtHz and the core 8 %
too much. From e2 to ground it splits between Q2's own small-signal resistance and the path through
R1, and the group reads as the bench does. The PNP groups read 13 % low until the base current came
from the simulation (:doc:`../failures/model_pnp_base_current`).

Mismatch and yield
------------------

``make yield`` runs the model bench at tt, ss_cold, ff_hot and the four crossings of
``crossings/crossings.toml``, then ``python3 -m model.dies`` on the parameters that each run wrote,
1000 dies a corner with seed 7. Each die draws every matched device as above, every resistor and
the IS and BF of each PNP group. The search trims each die at 27 C and 0.6 V out as the logic does,
from the top bit down at 7 bits, with output A's rounding finger off while it compares, against
20.0 uA moved by the tester's 20 nA and the comparator's 25 nA (each drawn uniformly). Both outputs
are then held to 20.0 uA at -40, -15, 10, 27, 35, 60 and 85 C, at 0.2 and 1.0 V out, with the
draws' effects at each temperature.

The untrimmed spread of output A at 27 C and code 64, each group drawing alone, 2000 dies, from the
same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sources and outputs (%)
     - Amplifier (%)
     - Resistors (%)
     - PNPs (%)
     - All (%)
     - B - A, sources and outputs (%)
   * - tt
     - 0.266
     - 0.225
     - 0.184
     - 0.088
     - 0.403
     - 0.138
   * - ss_cold
     - 0.296
     - 0.236
     - 0.183
     - 0.083
     - 0.378
     - 0.154
   * - ff_hot
     - 0.235
     - 0.215
     - 0.185
     - 0.095
     - 0.444
     - 0.122
   * - ff, 85 C, 1.71 V, res high (crossing)
     - 0.269
     - 0.224
     - 0.183
     - 0.096
     - 0.355
     - 0.139
   * - ss, -40 C, 1.71 V, res low (crossing)
     - 0.260
     - 0.225
     - 0.185
     - 0.082
     - 0.470
     - 0.136
   * - ff, 85 C, 1.71 V, res low (crossing)
     - 0.235
     - 0.215
     - 0.185
     - 0.095
     - 0.444
     - 0.122
   * - ss, -40 C, 1.89 V, res high (crossing)
     - 0.296
     - 0.235
     - 0.183
     - 0.083
     - 0.378
     - 0.154

The "All" column is over the 1000 yield dies, at code 64 with every group drawing, and it is taken
against 20 uA, while the groups' columns are taken against their own mean. It differs by corner
more than the groups do, because code 64 sits 12 % below 20 uA at ss_cold and 16 % above it at
ff_hot. At tt the breakdown bench gave output A
0.392 % and B - A 0.126 % (1 sigma) at code 64 over 100 samples on commit 1d0c4e0
(:doc:`mismatch`), against 0.403 % and 0.138 % here. The amplifier's offset of 66 uV at tt compares
with the 64 uV of its own bench (:doc:`amplifier`).

Yield, 1000 dies a corner, seed 7, on commit 6e1f238:

.. list-table::
   :header-rows: 1

   * - Corner
     - Within 1.5 %
     - Worst (%)
     - 99.9th percentile (%)
     - Codes
     - Dies at code 0
     - Dies at code 127
   * - tt
     - 1000 of 1000
     - 1.055
     - 0.978
     - 59 to 70
     - 0
     - 0
   * - ss_cold
     - 1000 of 1000
     - 0.935
     - 0.876
     - 109 to 121
     - 0
     - 0
   * - ff_hot
     - 1000 of 1000
     - 0.902
     - 0.846
     - 6 to 14
     - 0
     - 0
   * - ff, 85 C, 1.71 V, res high (crossing)
     - 1000 of 1000
     - 0.972
     - 0.937
     - 114 to 126
     - 0
     - 0
   * - ss, -40 C, 1.71 V, res low (crossing)
     - 1000 of 1000
     - 1.112
     - 1.097
     - 2 to 11
     - 0
     - 0
   * - ff, 85 C, 1.71 V, res low (crossing)
     - 1000 of 1000
     - 0.886
     - 0.827
     - 6 to 14
     - 0
     - 0
   * - ss, -40 C, 1.89 V, res high (crossing)
     - 1000 of 1000
     - 0.942
     - 0.883
     - 109 to 121
     - 0
     - 0

.. image:: ../figures/yield.png

Every die holds 1.5 % at every corner and crossing, and none ends on the first or last code. The
codes reach 2 at slow transistors with low resistance and 126 at fast transistors with high
resistance, so each crossing keeps one to two codes of room beyond its 1000 dies. On the 6-bit
outputs, with the lvt spread scaled by 0.706, 276 dies had ended at code 63 at the second of these
(:doc:`../failures/trim_range_crossing`).

What the model leaves out
-------------------------

- The supply within a corner. Every table is taken at the corner's supply, and the trim is made at
  it instead of at 1.8 V. The line bench gives 0.05 %/V.
- Mismatch of the cascodes, switches and cascode bias, the draw of XTI with IS, and the correlation
  of noise carried by vcas into every source. The cascode bias's 0.33 pA/rtHz is not in the noise.
- A draw's effect at 0.2 and 1.0 V out, which is taken as at 0.6 V.
- The loop's gain at 10 kHz in the noise transfer.
