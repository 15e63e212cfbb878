"""Figures that .meas can't make, computed from what a bench wrote in its run folder."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from .figures import box_ppm, carry_figures, error_pct, settle_time, trim_figures, worst
from .raw import MeasureError, read_raw, vector

TARGET = 20e-6
HOLD = 20e-6  # s, how long an output must stay in its band before the end of a start-up run
FINAL_WINDOW = 10e-6  # s, the end of a start-up run that is averaged into the final value
FINAL_BAND = 0.2  # %, largest difference of a final value from the operating point
INJECT_LEVEL = 0.35  # V on the injector's gate, between its off and on levels at every corner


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
RAIL_MARGIN = 0.1  # V, how far a node may lie below ground or above vdd

# The tester's code pins, the code and unit sources and the run parameters are the bench's own
# nodes, not the circuit's, and may lie outside its supply.
BENCH_NODES = re.compile(r"select|unit|code_in\d|ramp_seconds|final_supply")


def refuse_unbalanced(where, ptat, labels):
    """Fails where the voltage across R1 is not VT ln 8 of a balanced core; labels name each value."""
    ptat = np.atleast_1d(np.real(ptat))
    off = np.abs(ptat - PTAT_BALANCED) > PTAT_BAND
    if off.any():
        index = int(np.flatnonzero(off)[0])
        raise MeasureError(f"{where}: at {labels[index]} the voltage across R1 is {ptat[index]:.4g} of "
                           f"VT ln 8, not a balanced core ({PTAT_BALANCED:g} +- {PTAT_BAND:g})")


def node_name(name):
    match = re.fullmatch(r"v\((.+)\)", name.strip().lower())
    return match.group(1) if match else name.strip().lower()


def check_points(path):
    """Refuses every operating point in a raw file that lies outside the circuit's rails.

    Each plot holds one operating point, or a DC sweep of them, with every node voltage and ptat. A
    node of the circuit outside -0.1 V to vdd + 0.1 V fails and is named, because no device of the
    circuit can hold it there: such a point is a state of the equations, not of the circuit. Returns
    the value of ptat, the voltage across R1 over VT ln 8, at every point.
    """
    ratios = []
    for plot in read_raw(path):
        supply = np.real(vector(plot, "v(vdd)"))
        ptat = np.real(vector(plot, "ptat"))
        labels = [f"point {len(ratios) + index + 1} ({plot.name})" for index in range(len(plot))]
        for name, values in plot.variables.items():
            node = node_name(name)
            if plot.types[name] != "voltage" or "@" in node or node in ("ptat", "v-sweep"):
                continue
            if BENCH_NODES.fullmatch(node):
                continue
            values = np.real(values)
            outside = (values > supply + RAIL_MARGIN) | (values < -RAIL_MARGIN)
            if outside.any():
                index = int(np.flatnonzero(outside)[0])
                raise MeasureError(f"{path}: at {labels[index]} node {node} is at {values[index]:.4g} V, "
                                   f"outside -{RAIL_MARGIN:g} V to vdd + {RAIL_MARGIN:g} V "
                                   f"(vdd {supply[index]:.4g} V)")
        ratios += np.atleast_1d(ptat).tolist()
    return np.array(ratios)


def print_points(folder, *extra):
    """Checks and counts a bench's operating points, and prints how many are off balance.

    checked_op.inc solves an operating point off balance once more from a power-on ramp at the same
    code, and writes the first solution to replaced.raw. A first solution outside the rails is
    refused as before. The points that still sit off balance after the ramp are the circuit's own
    latched state: they are counted and the run goes on, so that its figures show the fault.
    """
    ratios = np.concatenate([check_points(path) for path in (folder / "points.raw", *extra)])
    if ratios.size == 0:
        raise MeasureError(f"{folder / 'points.raw'}: holds no operating point")
    replaced = folder / "replaced.raw"
    replaced_count = check_points(replaced).size if replaced.exists() else 0
    off = np.abs(ratios - PTAT_BALANCED) > PTAT_BAND
    worst = ratios[int(np.argmax(np.abs(ratios - PTAT_BALANCED)))]
    print_figure("checked_points", ratios.size)
    print_figure("replaced_points", replaced_count)
    print_figure("unbalanced_points", int(off.sum()))
    print_figure("r1_ratio", worst)
    return ratios.size


def temperature_sweep(path):
    """out_a and out_b against temperature, refused when a point is not the circuit's own state.

    The bench writes ptat, the voltage across R1 over VT ln 8, with the outputs. A point outside the
    band of a balanced core, or an output that moves more than STEP_BAND between neighbours, fails.
    """
    plot = last_plot(path)
    temperature = np.real(plot.scale)
    outputs = [np.abs(np.real(vector(plot, name))) for name in ("out_a", "out_b")]
    refuse_unbalanced(path, vector(plot, "ptat"), [f"{value:g} C" for value in temperature])
    for output in outputs:
        steps = np.abs(np.diff(output) / output[:-1])
        if len(steps) and steps.max() > STEP_BAND:
            where = temperature[1:][steps > STEP_BAND].tolist()
            raise MeasureError(f"{path}: an output jumps by {100 * steps.max():.3g} % at {where} C")
    return temperature, outputs


def operating_points(folder):
    """Benches whose only post step is the check of their operating points."""
    print_points(folder)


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
    print_points(folder)


BLOCKS = {
    "xamp": "amp",
    "xcore": "core",
    "xsources": "sources",
    "xoutputs": "outputs",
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
    print_points(folder)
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

    The source, not the pin, is the reference, because at 1.71 V the pin never reaches 1.71 V. Each
    final value must match the operating point at the same code, supply and temperature.
    """
    print_points(folder)
    plot = last_plot(folder / "startup.raw")
    operating = last_plot(folder / "startup_op.raw")
    time = np.real(plot.scale)
    ramp = float(np.real(vector(plot, "v(ramp_seconds)"))[-1])
    supply = float(np.real(vector(plot, "v(final_supply)"))[-1])
    reference = ramp * 1.71 / supply
    print_figure("reference_us", 1e6 * reference)
    settles, finals, offsets = [], [], []
    for name in ("i(va)", "i(vb)"):
        output = np.abs(np.real(vector(plot, name)))
        finals.append(final_value(time, output))
        settles.append(settle_time(time, output, reference, band=0.01, final=finals[-1]))
        # The final value is only a final value if the output held it for a while.
        if time[-1] - (reference + settles[-1]) < HOLD:
            raise MeasureError(f"{name} is still moving {1e6 * HOLD:g} us before the end of the run")
        expected = abs(float(np.real(vector(operating, name))[0]))
        offsets.append(100 * abs(finals[-1] - expected) / expected)
        if offsets[-1] > FINAL_BAND:
            raise MeasureError(f"{name} ends at {1e6 * finals[-1]:.5g} uA, {offsets[-1]:.3g} % from the "
                               f"operating point's {1e6 * expected:.5g} uA (at most {FINAL_BAND:g} %)")
    print_figure("settle_us", 1e6 * max(settles))
    print_figure("final_ua", 1e6 * min(finals))
    print_figure("final_off_pct", max(offsets))
    print_figure("injector_on_us", 1e6 * injector_pulse(time, np.real(vector(plot, "v(xiref.xstartup.inject)"))))


def injector_pulse(time, gate):
    """How long the injector's gate stays above INJECT_LEVEL; it must turn on once and release once.

    More pulses mean that the start-up comparator chatters, which the settle and final rows can't see.
    """
    above = gate > INJECT_LEVEL
    edges = np.flatnonzero(above[1:] != above[:-1])
    if above[0] or len(edges) != 2:
        raise MeasureError(f"the injector's gate crosses {INJECT_LEVEL:g} V {len(edges)} times"
                           f"{' and starts above it' if above[0] else ''}, not once up and once down")
    return float(time[edges[1] + 1] - time[edges[0] + 1])


def final_value(time, output):
    """Time average over the last FINAL_WINDOW of a run.

    Trapezoidal integration leaves a step-to-step ringing of up to 0.3 % peak to peak on the output
    currents of a settled run (ss_cold, 30 us ramp), which the average removes.
    """
    start = time[-1] - FINAL_WINDOW
    if time[0] > start:
        raise MeasureError(f"the run is shorter than the final window of {1e6 * FINAL_WINDOW:g} us")
    window = time >= start
    time, output = time[window], output[window]
    area = np.sum(0.5 * (output[1:] + output[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


MARGINS = {
    "core_a": "xiref.xsources.xma_2",
    "core_a_cascode": "xiref.xsources.xca",
    "core_b": "xiref.xsources.xmb_2",
    "core_b_cascode": "xiref.xsources.xcb",
    "q3": "xiref.xsources.xmq_2",
    "q3_cascode": "xiref.xsources.xcq",
    "mirror_a_base": "xiref.xoutputs.xmabase_2",
    "mirror_a_cascode": "xiref.xoutputs.xmac",
    "mirror_b_base": "xiref.xoutputs.xmbbase_2",
    "mirror_b_cascode": "xiref.xoutputs.xmbc",
    "tail": "xiref.xamp.xnt",
}


def device_value(plot, instance, parameter):
    """A BSIM4 parameter of a kit device, whose inner instance is named after the device type."""
    pattern = re.compile(rf"@m\.{re.escape(instance)}\.m[a-z0-9_]+\[{parameter}\]")
    found = [name for name in plot.variables if pattern.fullmatch(node_name(name))]
    if len(found) != 1:
        raise MeasureError(f"{plot.path}: {len(found)} vectors of {parameter} for {instance}, expected one")
    return np.real(plot.variables[found[0]])


def line(folder):
    """VDS - VDSAT of every source, cascode and the amplifier's tail at both ends of the supply sweep."""
    path = folder / "line.raw"
    print_points(folder, path)
    plot = last_plot(path)
    supply = np.real(vector(plot, "v(vdd)"))
    ends = {"low": int(np.argmin(supply)), "high": int(np.argmax(supply))}
    if ends["low"] == ends["high"]:
        raise MeasureError(f"{path}: the supply does not vary")
    for name, instance in MARGINS.items():
        margin = np.abs(device_value(plot, instance, "vds")) - np.abs(device_value(plot, instance, "vdsat"))
        for end, index in ends.items():
            print_figure(f"margin_{name}_{end}_v", margin[index])


def trim(folder):
    print_points(folder)
    plots = read_raw(folder / "trim.raw")
    codes = [int(round(float(np.real(vector(plot, "code"))[0]))) for plot in plots]
    currents = [abs(float(np.real(vector(plot, "i(va)"))[0])) for plot in plots]
    samples = {float(np.real(vector(plot, "samples"))[0]) for plot in plots}
    if samples == {0.0}:
        figures = trim_figures(codes, currents)
    elif samples == {1.0}:
        figures = carry_figures(codes, currents)
    else:
        raise MeasureError(f"trim.raw: the samples flag reads {sorted(samples)}, not all 0 or all 1")
    print_figure("span_pct", figures.span_pct)
    print_figure("step_max_pct", figures.step_max_pct)
    print_figure("step_max_code", figures.step_code)
    print_figure("code0_ua", 1e6 * currents[codes.index(0)])
    print_figure("last_code_ua", 1e6 * currents[codes.index(max(codes))])


BENCHES = {
    "trimmed": trimmed,
    "noise": noise,
    "startup": startup,
    "trim": trim,
    "line": line,
    "main": operating_points,
    "loop": operating_points,
    "current": operating_points,
    "breakdown": operating_points,
    "sensitivity": operating_points,
}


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
