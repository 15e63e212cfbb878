"""Output current noise at 10 kHz: each source's density times its transfer to output A."""
import numpy as np

from .core import Q1_UNITS, Q2_UNITS, Q3_UNITS, R1_SEGMENTS, R2_SEGMENTS, R3_SEGMENTS
from .devices import BOLTZMANN, CHARGE, KELVIN

FREQUENCY = 10e3
STEP = 1e-9  # A injected, or V of offset, for each transfer

# W3p40 PNP unit, from the kit's model card
FLICKER_KF = 4.9435066e-11
FLICKER_AF = 1.30180


def transfers(core, celsius, code, output):
    """Change of output A for a current into nodes a, b, c and e2, across R1 (b to e2), and for an
    offset between the nodes. The loop is taken at low frequency, where its gain holds vg."""
    base = core.outputs(celsius, code, output)[0]
    result = {}
    for key in ("a", "b", "c", "e2", "r1", "offset"):
        result[key] = (core.outputs(celsius, code, output, inject={key: STEP})[0] - base) / STEP
    return result


def pnp_density(emitter, units, celsius, base_share):
    """Shot noise of collector and base currents and the base current's flicker noise, A^2/Hz."""
    base = emitter * base_share.share(emitter / units, celsius)
    return 2 * CHARGE * emitter + units * FLICKER_KF * (base / units) ** FLICKER_AF / FREQUENCY


def output_noise(core, celsius, code, output, densities):
    """Contributions to output A in A/rtHz by source, and their root sum of squares.

    densities holds the block runs' figures at 10 kHz: currents of core sources A and B, the Q3 bias
    and output A's mirror with vg held (A/rtHz), and the amplifier's input noise (V/rtHz).
    """
    gain = transfers(core, celsius, code, output)
    point = core.solve(celsius)
    segment = core.segment.resistance(celsius)
    thermal = 4 * BOLTZMANN * (celsius + KELVIN)
    r1, r2, r3 = (count * segment for count in (R1_SEGMENTS, R2_SEGMENTS, R3_SEGMENTS))
    squares = {
        "amplifier": (gain["offset"] * densities["amplifier"]) ** 2,
        "Q1": gain["a"] ** 2 * pnp_density(point["q1"], Q1_UNITS, celsius, core.base),
        "Q2": gain["e2"] ** 2 * pnp_density(point["q2"], Q2_UNITS, celsius, core.base),
        "Q3": gain["c"] ** 2 * pnp_density(point["q3"], Q3_UNITS, celsius, core.base),
        "R1": gain["r1"] ** 2 * thermal / r1,
        "R2 legs": (gain["a"] ** 2 + gain["b"] ** 2) * thermal / r2,
        "R3 legs": ((gain["a"] - gain["c"]) ** 2 + (gain["b"] - gain["c"]) ** 2) * thermal / r3,
        "core sources": (gain["a"] * densities["a"]) ** 2 + (gain["b"] * densities["b"]) ** 2,
        "Q3 bias": (gain["c"] * densities["c"]) ** 2,
        "output mirror": densities["out"] ** 2,
    }
    contributions = {name: float(np.sqrt(value)) for name, value in squares.items()}
    return contributions, float(np.sqrt(sum(squares.values())))
