"""The Banba loop with the Q3/R3 curvature leg, solved for the source and output currents."""
import importlib.util
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import fsolve

from .devices import BaseShare, Pnp, Segment

ROOT = Path(__file__).resolve().parents[1]


def script_constants(name):
    """The constants of a netlist script, so that the model follows the netlist it types out."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "scripts"))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "scripts"))
    return module


CORE = script_constants("make_core")
SOURCES = script_constants("make_sources")
OUTPUTS = script_constants("make_outputs")
Q1_UNITS = CORE.Q1_UNITS
Q2_UNITS = 8 * CORE.Q1_UNITS
Q3_UNITS = CORE.Q3_UNITS
R1_SEGMENTS = CORE.R1_SERIES / CORE.R1_PARALLEL
R2_SEGMENTS = CORE.R2
R3_SEGMENTS = CORE.R3
Q3_RATIO = SOURCES.Q3_STACKS / (SOURCES.CORE_STACKS + SOURCES.CORE_PART)
BITS = OUTPUTS.BITS
TOP_CODE = 2 ** BITS - 1
SIDES = ("out", "bout")  # ratio columns of outputs A and B
ROUND = 8                 # index of the rounding finger in a mirror's errors, after the base and the bits


# SOURCES ON VG

@dataclass
class Ratios:
    """Currents of the sources on vg against core source A, from the sources bench at each temperature.

    Each ratio is tabulated against source A's current, because the part stacks and the longer finger
    units leave the ratios a little dependent on the inversion level.
    """
    temperatures: np.ndarray
    tables: dict  # temperature -> {"a": I_A, "b": ..., "c": ..., "out0_6": ..., "bout127_6": ..., "vg": ...}

    def at_temperature(self, temperature, name, current):
        table = self.tables[temperature]
        order = np.argsort(table["a"])
        return np.interp(np.log(current), np.log(table["a"][order]), (table[name] / table["a"])[order])

    def ratio(self, name, celsius, current):
        if celsius in self.tables:
            return float(self.at_temperature(celsius, name, current))
        values = [self.at_temperature(temperature, name, current) for temperature in self.temperatures]
        return float(CubicSpline(self.temperatures, values)(celsius))

    def vg(self, celsius, current):
        values = []
        for temperature in self.temperatures:
            table = self.tables[temperature]
            order = np.argsort(table["a"])
            values.append(np.interp(np.log(current), np.log(table["a"][order]), table["vg"][order]))
        return float(CubicSpline(self.temperatures, values)(celsius))

    @classmethod
    def ideal(cls, temperatures):
        """Ratios by device count, for the first pass that places the core's nodes."""
        current = np.geomspace(2e-6, 60e-6, 5)
        table = {"a": current, "b": current, "c": Q3_RATIO * current, "vg": np.linspace(1.0, 0.8, 5)}
        for tag in (2, 6, 10):
            for side in SIDES:
                table[f"{side}0_{tag}"] = 1.52 * current
                table[f"{side}{TOP_CODE}_{tag}"] = 2.12 * current
        return cls(np.asarray(temperatures, dtype=float), {t: table for t in temperatures})


# MISMATCH OF ONE DIE

@dataclass
class Die:
    """Relative errors of one die; zero is the nominal die."""
    offset: float = 0.0               # V, node a less node b
    r1: float = 0.0
    r2a: float = 0.0
    r2b: float = 0.0
    r3a: float = 0.0
    r3b: float = 0.0
    q1: float = 0.0                   # relative IS of the Q1 group
    q2: float = 0.0
    q3: float = 0.0
    source_b: float = 0.0             # core source B against A
    source_c: float = 0.0             # Q3 bias against A
    mirror_a: np.ndarray = field(default_factory=lambda: np.zeros(ROUND + 1))  # base, bits 0 to 6, rounding
    mirror_b: np.ndarray = field(default_factory=lambda: np.zeros(ROUND + 1))


# CORE

@dataclass
class Core:
    pnp: Pnp
    segment: Segment
    ratios: Ratios
    offset: CubicSpline = None        # amplifier's own offset against temperature, V
    base: BaseShare = None            # PNP unit's base current share, for noise and the BF draw
    nominal_points: dict = field(default_factory=dict, repr=False, compare=False)  # by temperature

    def amplifier_offset(self, celsius):
        return 0.0 if self.offset is None else float(self.offset(celsius))

    def solve(self, celsius, die=None, inject=None, guess=None):
        """Source A's current and the core's node voltages at one temperature.

        Unknowns are source A's current and the emitter currents of Q1, Q2 and Q3. The amplifier holds
        node a at node b plus its offset. inject adds currents (A) into nodes a, b, c and e2, across R1
        (from b to e2) and an offset (V), for the noise transfer.
        """
        nominal = die is None and not inject
        die = die or Die()
        inject = inject or {}
        segment = self.segment.resistance(celsius)
        r1 = R1_SEGMENTS * segment * (1 + die.r1)
        r2a = R2_SEGMENTS * segment * (1 + die.r2a)
        r2b = R2_SEGMENTS * segment * (1 + die.r2b)
        r3a = R3_SEGMENTS * segment * (1 + die.r3a)
        r3b = R3_SEGMENTS * segment * (1 + die.r3b)
        offset = self.amplifier_offset(celsius) + die.offset + inject.get("offset", 0.0)

        def voltages(currents):
            source, q1, q2, q3 = np.exp(currents)
            va = self.pnp.veb(q1 / (Q1_UNITS * (1 + die.q1)), celsius)
            vb = va - offset
            ve2 = self.pnp.veb(q2 / (Q2_UNITS * (1 + die.q2)), celsius)
            vc = self.pnp.veb(q3 / (Q3_UNITS * (1 + die.q3)), celsius)
            return source, q1, q2, q3, va, vb, ve2, vc

        def balance(currents):
            source, q1, q2, q3, va, vb, ve2, vc = voltages(currents)
            source_b = source * self.ratios.ratio("b", celsius, source) * (1 + die.source_b)
            source_c = source * self.ratios.ratio("c", celsius, source) * (1 + die.source_c)
            leg_a = (vc - va) / r3a
            leg_b = (vc - vb) / r3b
            branch = (vb - ve2) / r1 + inject.get("r1", 0.0)
            return np.array([
                (source + leg_a + inject.get("a", 0.0) - q1 - va / r2a) / source,
                (source_b + leg_b + inject.get("b", 0.0) - branch - vb / r2b) / source,
                (branch + inject.get("e2", 0.0) - q2) / source,
                (source_c + inject.get("c", 0.0) - q3 - leg_a - leg_b) / source,
            ])

        # A die starts from the nominal die's point at the same temperature
        starts = [guess] if guess is not None else []
        if not nominal:
            if celsius not in self.nominal_points:
                self.nominal_points[celsius] = self.solve(celsius)
            starts.append(self.nominal_points[celsius]["guess"])
        starts.append([11e-6, 9e-6, 9e-6, 38e-6])
        for start in starts:
            solution, _, status, message = fsolve(balance, np.log(start), full_output=True, xtol=1e-13)
            if status == 1 and np.max(np.abs(balance(solution))) < 1e-9:
                break
        else:
            raise ValueError(f"the core did not balance at {celsius:g} C: {message}")
        source, q1, q2, q3, va, vb, ve2, vc = voltages(solution)
        return {"source": source, "q1": q1, "q2": q2, "q3": q3, "va": va, "vb": vb, "ve2": ve2, "vc": vc,
                "guess": np.exp(solution)}

    def mirror_outputs(self, point, celsius, code, output, die=None, round_a=True):
        """Outputs A and B of a solved core at a code into an output voltage; B keeps its rounding
        finger on.

        The sources bench gives codes 0 and 127 with the rounding finger on. Every finger is strips of
        the same unit into the same node, so an output is linear in the code: bit 0 is one step (half
        a unit), bit k is 2^k steps and the rounding finger half a step.
        """
        die = die or Die()
        source = point["source"]
        tag = int(round(output * 10))
        result = []
        for side, errors, round_on in (("out", die.mirror_a, round_a), ("bout", die.mirror_b, True)):
            low = self.ratios.ratio(f"{side}0_{tag}", celsius, source)
            high = self.ratios.ratio(f"{side}{TOP_CODE}_{tag}", celsius, source)
            step = (high - low) / TOP_CODE
            weights = [(low - 0.5 * step) * (1 + errors[0])]
            weights += [step * 2 ** bit * (1 + errors[1 + bit]) for bit in range(BITS) if code >> bit & 1]
            if round_on:
                weights.append(0.5 * step * (1 + errors[ROUND]))
            result.append(source * sum(weights))
        return result[0], result[1]

    def outputs(self, celsius, code, output, die=None, round_a=True, inject=None):
        point = self.solve(celsius, die, inject)
        return (*self.mirror_outputs(point, celsius, code, output, die, round_a), point)
