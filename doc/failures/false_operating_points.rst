Operating points off the circuit's own state
============================================

Seen: with the drawn core, the trimmed bench at tt, 1.71 V and outputs at 0.2 V reported 28.5 %.
Its untrimmed sweep at code 32 read 21.42 uA at -40 C, while an operating point at the same code and
temperature read 19.95 uA, and the sweep at the upper trim code read 14.3 uA at -40 C. In the
21.42 uA state nodes a and b were equal to 1 uV but the voltage across R1 was 47.4 mV, not the
41.8 mV of VT ln 8, so it is not a state of a balanced core. The schematic core at the same
conditions gave 0.51 %. The core alone (``core`` bench) gives the same figures drawn or schematic.

Cause: every operating point of the whole circuit fails plain Newton iteration from its initial
guess and is finished by gmin stepping, and the point where that ends depends on the netlist's
ordering and on the deck's options. The first point of a DC sweep is solved the same way. The off
trim fingers leave nodes that only leakage ties down.

Fix: the sweeps walk out from the trim point at 27 C in both directions, so every later point
starts from a solved neighbour, and every deck that trims on operating points adds 1 Tohm from
every node to ground (``.option rshunt=1e12``, 1 pA at 1 V). With both, the same run gave 0.51 %.
This is a mitigation, not a proof that every operating point is the circuit's own: the operating
points still go through gmin stepping. Making the circuit's operating point unique, so that plain
Newton iteration converges, stays open.

Later: the trimmed bench now takes one fresh operating point per temperature instead of a DC
sweep, and re-solves a point from 27 C in two steps when the voltage across R1 is more than 3 % from
VT ln 8 (1.6 % above it with base currents) or the output moves more than 1 % from its neighbour. It
prints how many points it re-solved (retried_points). After the trim units were made 0.9 % larger,
the run at tt, 1.71 V and outputs at 1.0 V still read 20.46 uA at -40 C and code 32, with the
voltage across R1 within its band, and the re-solved point landed on the same value. Solved in
another order the same point reads 19.97 uA. The accuracy row stays listed with this reason.
