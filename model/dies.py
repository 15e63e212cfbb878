"""Trim yield of 1000 dies a corner, each with the mismatch of its own devices."""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .core import CORE, Q1_UNITS, Q2_UNITS, Q3_UNITS, SOURCES, Core, Die, Ratios, script_constants
from .devices import Pnp, Segment

TARGET = 20e-6
LIMIT_PCT = 1.5
DIES = 1000
SEED = 7
TRIM_TEMPERATURE = 27.0
TRIM_OUTPUT = 0.6
OUTPUTS = (0.2, 1.0)

# KIT MISMATCH COEFFICIENTS (the kit's global model parameters)
LVT_VT = 10.89e-3        # V um, pfet_01v8_lvt threshold
RES_BODY = 2.06e-2       # um, res_high_po body, relative
RES_HEAD = 6.3e-2        # um^0.5, res_high_po head, relative
PNP_IS = 0.13 * 1.662e-2         # a unit, relative IS
PNP_BF = 0.45 * 5.537e-2         # a unit, relative BF
PNP_BETA = 18.7                  # BF of the W3p40 unit at tt, 16.603 times its 1.1288

# MEASURED ON TRANSISTORS
# Amplifier input offset, 100 samples of the amp_offset bench at tt, ss_cold and ff_hot (amplifier
# note, Results), taken for every corner of the same process
AMPLIFIER_OFFSET = {"tt": 0.064e-3, "ss": 0.067e-3, "ff": 0.063e-3}
# Share of a stack's sensitivity in its upper and lower strip, fitted to 100 samples of the breakdown
# bench (mismatch note, output B against output A).
STACK_SHARES = (0.76, 0.24)
# Output spreads at tt and code 32, 100 samples of the breakdown bench a group (mismatch note, stacked
# sources). The kit's coefficients, the areas and gm/ID from the sources bench give a B - A of about
# 0.2 % for these mirrors, so each group is scaled to what the transistors gave.
MEASURED_B_MINUS_A = 0.144
MEASURED_RESISTORS = float(np.hypot(0.141, 0.105))
MEASURED_PNPS = 0.091
# Tester sink within 20 nA, comparator resolution 25 nA
TESTER = 20e-9
COMPARATOR = 25e-9

MIRROR = script_constants("make_mirror")
NETLIST = script_constants("netlist")
STRIP_AREA = NETLIST.STRIP_W * NETLIST.SOURCE_L


def load(path):
    """The model of one corner from the parameters that its model bench wrote."""
    data = json.loads(Path(path).read_text())
    temperatures = np.array(data["temperatures"], dtype=float)
    tables = {float(t): {name: np.array(values) for name, values in table.items()}
              for t, table in data["ratios"].items()}
    core = Core(Pnp(**data["pnp"]), Segment(**data["segment"]), Ratios(temperatures, tables),
                CubicSpline(temperatures, data["offsets"]))
    return data["corner"], (data["process"], core)


# SPREADS FROM THE KIT AND THE AREAS

def gm_over_id(table, column, current):
    """d ln I / d vg of one source at the running current, from the sources bench."""
    vg = table["vg"]
    log_current = np.log(table[column])
    slope = np.abs(np.gradient(log_current, vg))
    order = np.argsort(table["a"])
    return float(np.interp(np.log(current), np.log(table["a"][order]), slope[order]))


def stack_sigma(stacks, strip_area):
    """Current spread of a source of stacks, each two strips in series, per unit of gm/ID."""
    single = LVT_VT / np.sqrt(stacks * strip_area)
    return single * np.hypot(*STACK_SHARES)


@dataclass
class Spreads:
    offset: float
    source: float          # core source A and B each
    q3_bias: float
    base: float
    fingers: np.ndarray    # fingers 0 to 5 and the half finger
    r1: float
    r2: float
    r3: float
    q1: float
    q2: float
    q3: float


def spreads(process, core):
    point = core.solve(TRIM_TEMPERATURE)
    table = core.ratios.tables[TRIM_TEMPERATURE]
    source_slope = gm_over_id(table, "a", point["source"])
    base_slope = gm_over_id(table, "out0_6", point["source"])
    table = dict(table, fingers=table["out63_6"] - table["out0_6"])
    finger_slope = gm_over_id(table, "fingers", point["source"])

    core_stacks = SOURCES.CORE_STACKS + SOURCES.CORE_PART
    base_stacks = MIRROR.BASE_STACKS + MIRROR.BASE_PART
    unit_area = MIRROR.UNIT_W * MIRROR.UNIT_L
    # The half finger is taken as one unit's spread. At half a unit's weight it adds 0.003 % or less.
    fingers = [stack_sigma(2 ** bit, unit_area) for bit in range(6)] + [stack_sigma(1, unit_area)]

    # Each segment draws its body by its area and its heads, one element, by its width
    head_share = core.segment.head / (core.segment.head + core.segment.body)
    segment = np.hypot(RES_BODY / np.sqrt(CORE.SEGMENT_W * CORE.SEGMENT_L) * (1 - head_share),
                       RES_HEAD / np.sqrt(CORE.SEGMENT_W) * head_share)
    unit_pnp = np.hypot(PNP_IS, PNP_BF / (1 + PNP_BETA))
    return Spreads(
        offset=AMPLIFIER_OFFSET[process],
        source=source_slope * stack_sigma(core_stacks, STRIP_AREA),
        q3_bias=source_slope * stack_sigma(SOURCES.Q3_STACKS, STRIP_AREA),
        base=base_slope * stack_sigma(base_stacks, STRIP_AREA),
        fingers=finger_slope * np.array(fingers),
        r1=segment / np.sqrt(CORE.R1_SERIES * CORE.R1_PARALLEL),
        r2=segment / np.sqrt(CORE.R2),
        r3=segment / np.sqrt(CORE.R3),
        q1=unit_pnp / np.sqrt(Q1_UNITS),
        q2=unit_pnp / np.sqrt(Q2_UNITS),
        q3=unit_pnp / np.sqrt(Q3_UNITS),
    )


def scaled(spread, scales):
    lvt, resistors, pnps = (scales[name] for name in ("lvt", "resistors", "pnp"))
    return Spreads(spread.offset, spread.source * lvt, spread.q3_bias * lvt, spread.base * lvt,
                   spread.fingers * lvt, spread.r1 * resistors, spread.r2 * resistors, spread.r3 * resistors,
                   spread.q1 * pnps, spread.q2 * pnps, spread.q3 * pnps)


def kit_spreads(core, spread, samples, seed):
    """Untrimmed spread of output A at 27 C with one group drawing at a time, and B - A, in %."""
    result = {}
    for group in ("lvt", "amplifier", "resistors", "pnp"):
        rng = np.random.default_rng(seed)
        outputs = []
        for _ in range(samples):
            die = draw(rng, spread, {group})
            point = core.solve(TRIM_TEMPERATURE, die)
            outputs.append(core.mirror_outputs(point, TRIM_TEMPERATURE, 32, TRIM_OUTPUT, die))
        outputs = np.array(outputs)
        result[group] = 100 * np.std(outputs[:, 0]) / np.mean(outputs[:, 0])
        if group == "lvt":
            result["b_minus_a"] = 100 * np.std(outputs[:, 1] / outputs[:, 0])
    return result


def group_scales(kit):
    return {"lvt": MEASURED_B_MINUS_A / kit["b_minus_a"], "resistors": MEASURED_RESISTORS / kit["resistors"],
            "pnp": MEASURED_PNPS / kit["pnp"]}


def draw(rng, spread, groups=None):
    """One die. groups, if given, names the only groups that draw: lvt, amplifier, bodies, pnp."""
    def normal(group, sigma, size=None):
        if groups is not None and group not in groups:
            return np.zeros(size) if size else 0.0
        return rng.normal(0.0, sigma, size)

    source_a = normal("lvt", spread.source)
    mirrors = []
    for _ in range(2):
        mirror = np.concatenate([[normal("lvt", spread.base)], normal("lvt", spread.fingers, 7)])
        mirrors.append(mirror - source_a)
    return Die(
        offset=normal("amplifier", spread.offset),
        r1=normal("resistors", spread.r1),
        r2a=normal("resistors", spread.r2),
        r2b=normal("resistors", spread.r2),
        r3a=normal("resistors", spread.r3),
        r3b=normal("resistors", spread.r3),
        q1=normal("pnp", spread.q1),
        q2=normal("pnp", spread.q2),
        q3=normal("pnp", spread.q3),
        source_b=normal("lvt", spread.source) - source_a,
        source_c=normal("lvt", spread.q3_bias) - source_a,
        mirror_a=mirrors[0],
        mirror_b=mirrors[1],
    )


# TRIM AND TEST

def search(core, die, trip):
    """The on-chip search: a decision of 1 (output A above the trip) clears the bit under test, and
    output A's half finger is off while it compares."""
    point = core.solve(TRIM_TEMPERATURE, die)
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        output_a, _ = core.mirror_outputs(point, TRIM_TEMPERATURE, trial, TRIM_OUTPUT, die, half_a=False)
        if output_a <= trip:
            code = trial
    return code


def worst_error(core, die, code, temperatures):
    worst = 0.0
    for temperature in temperatures:
        point = core.solve(temperature, die)
        for output in OUTPUTS:
            for current in core.mirror_outputs(point, temperature, code, output, die):
                worst = max(worst, abs(current / TARGET - 1) * 100)
    return worst


def run_corner(process, core, dies, seed, scales):
    rng = np.random.default_rng(seed)
    spread = scaled(spreads(process, core), scales)
    temperatures = core.ratios.temperatures
    codes, errors, untrimmed = [], [], []
    for _ in range(dies):
        die = draw(rng, spread)
        trip = TARGET + rng.uniform(-TESTER, TESTER) + rng.uniform(-COMPARATOR, COMPARATOR)
        code = search(core, die, trip)
        codes.append(code)
        errors.append(worst_error(core, die, code, temperatures))
        point = core.solve(TRIM_TEMPERATURE, die)
        untrimmed.append(100 * (core.mirror_outputs(point, TRIM_TEMPERATURE, 32, TRIM_OUTPUT, die)[0] / TARGET - 1))
    return np.array(codes), np.array(errors), np.array(untrimmed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", nargs="+", help="model.json of each corner")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--figure", type=Path)
    args = parser.parse_args()

    models = dict(load(path) for path in args.parameters)
    if "tt" not in models:
        raise ValueError("the group spreads are scaled at tt, so the tt parameters are needed")
    kit = kit_spreads(models["tt"][1], spreads(*models["tt"]), 2000, args.seed)
    scales = group_scales(kit)
    print("kit coefficients at tt, untrimmed spread of output A at 27 C and code 32 (%): " + ", ".join(
        f"{name} {value:.3f}" for name, value in kit.items()))
    print("scale to the transistors' spreads: " + ", ".join(f"{name} {value:.3f}" for name, value in scales.items()))

    results = {}
    for corner, (process, core) in models.items():
        codes, errors, untrimmed = run_corner(process, core, args.dies, args.seed, scales)
        results[corner] = (codes, errors)
        inside = np.mean(errors <= LIMIT_PCT) * 100
        ends = int(np.sum((codes == 0) | (codes == 63)))
        print(f"{corner}: {inside:.1f} % of {args.dies} dies within {LIMIT_PCT} %, worst {errors.max():.3f} %, "
              f"mean {errors.mean():.3f} %, 99.9th percentile {np.percentile(errors, 99.9):.3f} %")
        print(f"{corner}: codes {codes.min()} to {codes.max()}, mean {codes.mean():.1f}, {ends} dies at code 0 "
              f"or 63, untrimmed spread {np.std(untrimmed):.3f} % (1 sigma) about {np.mean(untrimmed):+.2f} %")
    if args.figure:
        plot(results, args.figure)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    bins = np.linspace(0, LIMIT_PCT * 1.1, 45)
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
