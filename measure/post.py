"""Figures that .meas can't make, computed from what a bench wrote in its run folder."""
import os
import sys
from pathlib import Path

import numpy as np

from .figures import box_ppm, error_pct, settle_time, trim_figures, worst
from .raw import MeasureError, read_raw, vector

TARGET = 20e-6
HOLD = 20e-6  # s, how long an output must stay in its band before the end of a start-up run


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def last_plot(path):
    return read_raw(path)[-1]


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


PTAT_BALANCED = 1.016  # voltage across R1 over VT ln 8 in a balanced core, with its base currents
PTAT_BAND = 0.03
STEP_BAND = 0.01  # largest change of an output between neighbouring temperature points


def temperature_sweep(path):
    """out_a and out_b against temperature, refused when a point is not the circuit's own state.

    The bench writes ptat, the voltage across R1 over VT ln 8, with the outputs. A point outside the
    band of a balanced core, or an output that moves more than STEP_BAND between neighbours, fails.
    """
    plot = last_plot(path)
    temperature = np.real(plot.scale)
    outputs = [np.abs(np.real(vector(plot, name))) for name in ("out_a", "out_b")]
    ptat = np.real(vector(plot, "ptat"))
    off = np.abs(ptat - PTAT_BALANCED) > PTAT_BAND
    if off.any():
        raise MeasureError(f"{path}: at {temperature[off].tolist()} C the voltage across R1 is "
                           f"{ptat[off].tolist()} of VT ln 8, not a balanced core")
    for output in outputs:
        steps = np.abs(np.diff(output) / output[:-1])
        if len(steps) and steps.max() > STEP_BAND:
            where = temperature[1:][steps > STEP_BAND].tolist()
            raise MeasureError(f"{path}: an output jumps by {100 * steps.max():.3g} % at {where} C")
    return temperature, outputs


def trimmed(folder):
    """The worse of the two trims, to 20 uA less and more the tester's and comparator's error."""
    sweeps = [temperature_sweep(folder / f"trimmed_{side}.raw") for side in ("low", "high")]
    outputs = [output for _, pair in sweeps for output in pair]
    print_figure("error_pct", max(error_pct(output, TARGET)[0] for output in outputs))
    print_figure("box_ppm", max(box_ppm(temperature, output) for temperature, pair in sweeps for output in pair))
    differences = [100 * (pair[1] - pair[0]) / pair[0] for _, pair in sweeps]
    print_figure("b_minus_a_pct", worst(np.concatenate(differences))[1])
    _, untrimmed = temperature_sweep(folder / "untrimmed.raw")
    print_figure("untrimmed_pct", max(error_pct(output, TARGET)[0] for output in untrimmed))


BLOCKS = {
    "xamp": "amp",
    "xcore": "core",
    "xsources": "sources",
    "xmirror_a": "mirror_a",
    "xmirror_b": "mirror_b",
    "xbias": "cascode_bias",
    "xstartup": "startup",
    "xcomparator": "comparator",
}


def block_of(name):
    for instance, block in BLOCKS.items():
        if f".{instance}." in name:
            return block
    return "other"


def noise_at_10k(path):
    """The total density and each device's own, from a .noise run with a summary of one point.

    ngspice names a device's total onoise_NAME or onoise.NAME and its parts (flicker, thermal,
    gate currents) by longer names with the total's name as their prefix, so only names that
    extend no other name are devices.
    """
    plot = last_plot(path)
    total = float(np.real(vector(plot, "onoise_spectrum"))[0])
    names = {name[len("onoise") + 1:]: values for name, values in plot.variables.items()
             if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    devices = {}
    for name, values in names.items():
        cuts = [index for index, character in enumerate(name) if character in "._"]
        if not any(name[:index] in names for index in cuts):
            devices[name] = float(np.real(values)[0])
    if not devices:
        raise MeasureError(f"{path}: no device contributions; the bench must ask .noise for a summary")
    return total, devices


def noise(folder):
    worst_total = 0.0
    for side in ("a", "b"):
        total, devices = noise_at_10k(folder / f"noise_{side}.raw")
        worst_total = max(worst_total, total)
        blocks = {}
        for name, density in devices.items():
            blocks[block_of(name)] = blocks.get(block_of(name), 0.0) + density ** 2
        for block, power in sorted(blocks.items()):
            print_figure(f"noise_{side}_{block}_pa", 1e12 * power ** 0.5)
        ranked = sorted(devices.items(), key=lambda item: -item[1])
        with open(folder / f"noise_{side}_devices.txt", "w") as listing:
            for name, density in ranked:
                listing.write(f"{1e12 * density:10.4f} pA/rtHz  {name}\n")
    print_figure("density_pa", 1e12 * worst_total)


def startup(folder):
    """Settling of both outputs from the instant that the supply's source crosses 1.71 V.

    The source, not the pin, is the reference, because at 1.71 V the pin never reaches 1.71 V.
    """
    plot = last_plot(folder / "startup.raw")
    time = np.real(plot.scale)
    ramp = float(np.real(vector(plot, "v(ramp_seconds)"))[-1])
    supply = float(np.real(vector(plot, "v(final_supply)"))[-1])
    reference = ramp * 1.71 / supply
    print_figure("reference_us", 1e6 * reference)
    settles, finals = [], []
    for name in ("i(va)", "i(vb)"):
        output = np.abs(np.real(vector(plot, name)))
        finals.append(output[-1])
        settles.append(settle_time(time, output, reference, band=0.01))
        # The final value is only a final value if the output held it for a while.
        if time[-1] - (reference + settles[-1]) < HOLD:
            raise MeasureError(f"{name} is still moving {1e6 * HOLD:g} us before the end of the run")
    print_figure("settle_us", 1e6 * max(settles))
    print_figure("final_ua", 1e6 * min(finals))


def trim(folder):
    plots = read_raw(folder / "trim.raw")
    codes = [int(round(float(np.real(vector(plot, "code"))[0]))) for plot in plots]
    currents = [abs(float(np.real(vector(plot, "i(va)"))[0])) for plot in plots]
    figures = trim_figures(codes, currents)
    print_figure("span_pct", figures.span_pct)
    print_figure("step_max_pct", figures.step_max_pct)
    print_figure("step_max_code", figures.step_code)
    print_figure("code0_ua", 1e6 * currents[codes.index(0)])
    print_figure("code63_ua", 1e6 * currents[codes.index(63)])


BENCHES = {"trimmed": trimmed, "noise": noise, "startup": startup, "trim": trim}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]](run_folder())
    except MeasureError as error:
        print(f"measure.post {argv[0]}: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
