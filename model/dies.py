"""Trim yield of 1000 dies a corner, each with the mismatch of its own devices."""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .core import BITS, CORE, Q1_UNITS, Q2_UNITS, Q3_UNITS, ROUND, TOP_CODE, Core, Die, Ratios
from .devices import BaseShare, Pnp, Segment

TARGET = 20e-6
LIMIT_PCT = 1.5
DIES = 1000
SEED = 7
TRIM_TEMPERATURE = 27.0
TRIM_OUTPUT = 0.6
OUTPUTS = (0.2, 1.0)
RESET_CODE = 1 << (BITS - 1)
TESTER = 20e-9       # A, the tester's sink about 20.0 uA
COMPARATOR = 25e-9   # A, the comparator's resolution
GROUPS = ("sources", "amplifier", "resistors", "pnp")


# PARAMETERS OF ONE CORNER

def load(path):
    """The model of one corner from the parameters that its model bench wrote."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        temperatures = np.array(data["temperatures"], dtype=float)
        tables = {float(t): {name: np.array(values, dtype=float) for name, values in table.items()}
                  for t, table in data["ratios"].items()}
        base = BaseShare(*(np.array(data["pnp_base"][key], dtype=float)
                           for key in ("temperatures", "currents", "shares")))
        core = Core(Pnp(**data["pnp"]), Segment(**data["segment"]), Ratios(temperatures, tables),
                    CubicSpline(temperatures, data["offsets"]), base)
        draws = Draws(data["mismatch"], temperatures)
        corner = data["corner"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not the parameters of a model run ({type(error).__name__}: {error})") from None
    return corner, (core, draws)


# DRAWS

@dataclass
class Spreads:
    """Relative spreads (1 sigma) of the groups that the kit draws apart from the thresholds."""
    r1: float
    r2: float
    r3: float
    q1: float
    q2: float
    q3: float


class Draws:
    """Every matched device's threshold draw and what it does to its source or to the offset, at each
    temperature of the model, with the kit's spreads of the resistors and PNPs."""

    def __init__(self, data, temperatures):
        devices = data["devices"]
        if not devices:
            raise ValueError("the parameters list no matched devices")
        self.temperatures = [float(t) for t in temperatures]
        self.names = [device["name"] for device in devices]
        self.sigma = np.array([device["sigma"] for device in devices], dtype=float)
        if np.any(~np.isfinite(self.sigma)) or np.any(self.sigma <= 0):
            raise ValueError("a matched device has no positive threshold spread")
        self.amplifier = np.array([device["element"] == "offset" for device in devices])

        # one row an element: offset, sources A, B and the Q3 bias, then each mirror's base, bits, rounding
        self.rows = [("offset", 0), ("source_a", 0), ("source_b", 0), ("q3_bias", 0)]
        self.rows += [(f"mirror_{side}", index) for side in "ab" for index in range(ROUND + 1)]
        self.matrices = {t: np.zeros((len(self.rows), len(devices))) for t in self.temperatures}
        for column, device in enumerate(devices):
            key = (device["element"], device["index"])
            if key not in self.rows:
                raise ValueError(f"{device['name']} belongs to no element the model draws ({key})")
            if len(device["sensitivity"]) != len(self.temperatures):
                raise ValueError(f"{device['name']} has a sensitivity for {len(device['sensitivity'])} "
                                 f"temperatures, not {len(self.temperatures)}")
            for temperature, slope in zip(self.temperatures, device["sensitivity"]):
                self.matrices[temperature][self.rows.index(key), column] = slope
        empty = [row for row in range(len(self.rows)) if not self.matrices[self.temperatures[0]][row].any()]
        if empty:
            raise ValueError(f"no device draws for {[self.rows[row] for row in empty]}")
        self.kit = data["coefficients"]

    def spreads(self, core):
        """Resistors by the area of each segment's body and the width of its heads, PNPs by unit count.
        A unit's BF draw moves its emitter current at a given VEB by the base current's share."""
        kit = self.kit
        head_share = core.segment.head / (core.segment.head + core.segment.body)
        segment = np.hypot(kit["res_body"] / np.sqrt(CORE.SEGMENT_W * CORE.SEGMENT_L) * (1 - head_share),
                           kit["res_head"] / np.sqrt(CORE.SEGMENT_W) * head_share)
        point = core.solve(TRIM_TEMPERATURE)

        def unit_pnp(emitter, units):
            share = core.base.share(emitter / units, TRIM_TEMPERATURE)
            return np.hypot(kit["pnp_is"], kit["pnp_bf"] * share) / np.sqrt(units)

        return Spreads(
            r1=segment / np.sqrt(CORE.R1_SERIES * CORE.R1_PARALLEL),
            r2=segment / np.sqrt(CORE.R2),
            r3=segment / np.sqrt(CORE.R3),
            q1=unit_pnp(point["q1"], Q1_UNITS),
            q2=unit_pnp(point["q2"], Q2_UNITS),
            q3=unit_pnp(point["q3"], Q3_UNITS),
        )

    def die(self, sample, celsius):
        """The die's relative errors at one temperature. Sources B, the Q3 bias and the mirrors are
        taken against source A, whose current the loop holds."""
        threshold, others = sample
        errors = self.matrices[float(celsius)] @ threshold
        source_a = errors[1]

        def against_a(value):
            return (1 + value) / (1 + source_a) - 1

        return Die(
            offset=errors[0],
            source_b=against_a(errors[2]),
            source_c=against_a(errors[3]),
            mirror_a=against_a(errors[4:4 + ROUND + 1]),
            mirror_b=against_a(errors[4 + ROUND + 1:]),
            **others,
        )


def draw(rng, draws, spread, groups=GROUPS):
    """One die's draws: every matched device's threshold and the relative error of each resistor and
    PNP group. Only the groups named draw; the others stay at zero, with the same calls on rng."""
    threshold = rng.normal(0.0, draws.sigma)
    threshold[draws.amplifier & ("amplifier" not in groups)] = 0.0
    threshold[~draws.amplifier & ("sources" not in groups)] = 0.0
    resistors = rng.normal(0.0, [spread.r1, spread.r2, spread.r2, spread.r3, spread.r3])
    pnps = rng.normal(0.0, [spread.q1, spread.q2, spread.q3])
    resistors = resistors if "resistors" in groups else np.zeros(5)
    pnps = pnps if "pnp" in groups else np.zeros(3)
    others = dict(zip(("r1", "r2a", "r2b", "r3a", "r3b"), resistors)) | dict(zip(("q1", "q2", "q3"), pnps))
    return threshold, others


# TRIM AND TEST

def search(core, die, trip):
    """The on-chip search from the top bit down: a decision of 1 (output A above the trip) clears the
    bit under test, and output A's rounding finger is off while it compares."""
    point = core.solve(TRIM_TEMPERATURE, die)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        output_a, _ = core.mirror_outputs(point, TRIM_TEMPERATURE, trial, TRIM_OUTPUT, die, round_a=False)
        if output_a <= trip:
            code = trial
    return code


def worst_error(core, draws, sample, code):
    worst = 0.0
    for temperature in core.ratios.temperatures:
        die = draws.die(sample, temperature)
        point = core.solve(temperature, die)
        for output in OUTPUTS:
            for current in core.mirror_outputs(point, temperature, code, output, die):
                worst = max(worst, abs(current / TARGET - 1) * 100)
    return worst


def untrimmed(core, die):
    point = core.solve(TRIM_TEMPERATURE, die)
    return core.mirror_outputs(point, TRIM_TEMPERATURE, RESET_CODE, TRIM_OUTPUT, die)


def group_spreads(core, draws, samples, seed):
    """Untrimmed spread of output A at 27 C and the reset code with one group drawing at a time, and
    of output B against A with the sources drawing, in % (1 sigma)."""
    spread = draws.spreads(core)
    result = {}
    for group in GROUPS:
        rng = np.random.default_rng(seed)
        outputs = np.array([untrimmed(core, draws.die(draw(rng, draws, spread, {group}), TRIM_TEMPERATURE))
                            for _ in range(samples)])
        result[group] = 100 * np.std(outputs[:, 0]) / np.mean(outputs[:, 0])
        if group == "sources":
            result["b_minus_a"] = 100 * np.std(outputs[:, 1] / outputs[:, 0])
    return result


def run_corner(core, draws, dies, seed):
    rng = np.random.default_rng(seed)
    spread = draws.spreads(core)
    codes, errors, before = [], [], []
    for _ in range(dies):
        sample = draw(rng, draws, spread)
        trip = TARGET + rng.uniform(-TESTER, TESTER) + rng.uniform(-COMPARATOR, COMPARATOR)
        die = draws.die(sample, TRIM_TEMPERATURE)
        code = search(core, die, trip)
        codes.append(code)
        errors.append(worst_error(core, draws, sample, code))
        before.append(100 * (untrimmed(core, die)[0] / TARGET - 1))
    return np.array(codes), np.array(errors), np.array(before)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", nargs="+", help="model.json of each corner")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--figure", type=Path)
    args = parser.parse_args()

    models = dict(load(path) for path in args.parameters)
    if len(models) != len(args.parameters):
        raise ValueError("two parameter files are of the same corner")
    results = {}
    for corner, (core, draws) in models.items():
        groups = group_spreads(core, draws, 2000, args.seed)
        codes, errors, before = run_corner(core, draws, args.dies, args.seed)
        results[corner] = (codes, errors)
        inside = int(np.sum(errors <= LIMIT_PCT))
        print(f"{corner}: untrimmed spread of output A at 27 C and code {RESET_CODE} by group, 1 sigma (%): "
              + ", ".join(f"{name} {value:.3f}" for name, value in groups.items()))
        print(f"{corner}: {inside} of {args.dies} dies within {LIMIT_PCT} % ({args.dies - inside} beyond), worst "
              f"{errors.max():.3f} %, mean {errors.mean():.3f} %, 99.9th percentile {np.percentile(errors, 99.9):.3f} %")
        print(f"{corner}: codes {codes.min()} to {codes.max()}, mean {codes.mean():.1f}, "
              f"{int(np.sum(codes == 0))} dies at code 0 and {int(np.sum(codes == TOP_CODE))} at code {TOP_CODE}, "
              f"untrimmed spread {np.std(before):.3f} % (1 sigma) about {np.mean(before):+.2f} %")
    if args.figure:
        plot(results, args.figure)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    worst = max(LIMIT_PCT, *(errors.max() for _, errors in results.values()))
    bins = np.linspace(0, worst * 1.1, 45)
    for corner, (_, errors) in results.items():
        axis.hist(errors, bins=bins, histtype="step", label=corner)
    axis.axvline(LIMIT_PCT, color="black", linestyle="--", linewidth=1)
    axis.set_xlabel("worst error after trim, -40 to 85 C, 0.2 and 1.0 V (%)")
    axis.set_ylabel("dies")
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"yield: {error}", file=sys.stderr)
        raise SystemExit(1)
