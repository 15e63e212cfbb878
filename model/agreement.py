"""Fits the model to block simulations at one corner and holds it against the whole circuit."""
import json
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure.post import print_points
from measure.raw import MeasureError
from measure.trim_search import corner_settings, setting

from . import blocks, mismatch, noise
from .core import TOP_CODE, Core, Ratios
from .devices import BaseShare, Pnp, Segment

TARGET = 20e-6
OUTPUT = 0.6        # V on both outputs, the comparator's threshold, where the trim is made
VG_LOW = 1.3        # V below vdd, the sweep's ends, wider than vg moves over the corners
VG_HIGH = 0.45
VG_STEP = 0.01      # V; the ratios read within 1 ppm of what a 2.5 mV step gives


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def nodes_of(core, temperatures):
    points = {temperature: core.solve(temperature) for temperature in temperatures}
    return points, {t: (p["va"], p["vb"], p["vc"]) for t, p in points.items()}


def sweep_sources(settings, folder, nodes, copies, probes):
    """Sources and outputs over the whole of vg's range at every temperature, with the shifted copies."""
    vdd = settings["vdd"]
    return blocks.sources(settings, folder, nodes, vdd - VG_LOW, vdd - VG_HIGH, VG_STEP, copies, probes,
                          mismatch.SHIFT)


def amplifier_offsets(settings, folder, core, points, devices):
    """The offset between nodes a and b that the amplifier keeps with vg at the running point, and its
    change per volt of each device's delvto."""
    nodes = {t: (p["va"], p["vb"], p["vc"]) for t, p in points.items()}
    vg = {t: core.ratios.vg(t, p["source"]) for t, p in points.items()}
    runs = blocks.amplifier(settings, folder, nodes, vg, [(d.name, d.model) for d in devices],
                            mismatch.AMPLIFIER_SHIFT)
    offsets, slopes = [], {device.name: {} for device in devices}
    for temperature in blocks.TEMPERATURES:
        nominal = node_offset(runs[temperature][None], f"{temperature} C")
        offsets.append(nominal)
        for device in devices:
            shifted = node_offset(runs[temperature][device.name], f"{temperature} C, {device.name} shifted")
            slopes[device.name][temperature] = (shifted - nominal) / mismatch.AMPLIFIER_SHIFT
    return np.array(offsets), slopes


def node_offset(difference, where):
    """Node a less node b from the amplifier's input difference; inp is node b and inn node a."""
    if not abs(difference) < blocks.OFFSET_LIMIT:
        raise MeasureError(f"amplifier at {where}: {1e3 * difference:.3f} mV between its inputs, so it does not "
                           f"balance within {1e3 * blocks.OFFSET_LIMIT:g} mV")
    return -difference


def nearest_code(core, celsius):
    errors = [abs(core.outputs(celsius, code, OUTPUT)[0] - TARGET) for code in range(TOP_CODE + 1)]
    return int(np.argmin(errors))


def characterise(settings, folder):
    """Every block simulation and fit; returns the fitted core, the matched devices' draws and
    sensitivities, and what the fits left over."""
    currents, celsius, veb, base = blocks.pnp(settings, folder)
    pnp, pnp_residual = Pnp.fit(currents, celsius, veb)
    base_share = BaseShare.table(currents, celsius, base)

    temperatures, single, double = blocks.segment(settings, folder)
    segment, segment_residual = Segment.fit(temperatures, single, double)

    circuits = mismatch.subcircuits(settings["netlist"])
    coefficients = mismatch.kit_coefficients(settings["header"])
    thresholds = mismatch.ThresholdDraws(settings["header"])
    sources = mismatch.matched_sources(circuits)
    outputs = mismatch.matched_outputs(circuits)
    mismatch.check_matched(sources, outputs)
    amplifier = mismatch.amplifier_devices(circuits)
    copies, probes = mismatch.copies_and_probes(sources, outputs)

    first = Core(pnp, segment, Ratios.ideal(blocks.TEMPERATURES))
    _, nodes = nodes_of(first, blocks.TEMPERATURES)
    runs = sweep_sources(settings, folder, nodes, copies, probes)
    ratios = Ratios(np.array(blocks.TEMPERATURES, dtype=float), {t: table for t, (table, _) in runs.items()})

    second = Core(pnp, segment, ratios)
    points, _ = nodes_of(second, blocks.TEMPERATURES)
    offsets, offset_slopes = amplifier_offsets(settings, folder, second, points, amplifier)
    core = Core(pnp, segment, ratios, CubicSpline(np.array(blocks.TEMPERATURES, dtype=float), offsets), base_share)

    running = {t: core.solve(t)["source"] for t in blocks.TEMPERATURES}
    slopes = {**mismatch.source_sensitivities("iref_sources", sources, runs, running),
              **mismatch.source_sensitivities("iref_outputs", outputs, runs, running),
              **offset_slopes}
    devices = []
    for element, index, device in ([(m.element, m.index, m.device) for m in sources + outputs]
                                   + [("offset", 0, d) for d in amplifier]):
        devices.append({"element": element, "index": index, "name": device.name, "model": device.model,
                        "area_um2": device.area, "sigma": thresholds.sigma(device),
                        "sensitivity": [float(slopes[device.name][t]) for t in blocks.TEMPERATURES]})
    fit = {
        "pnp_residual_uv": float(1e6 * np.max(np.abs(pnp_residual))),
        "segment_residual_ppm": float(1e6 * np.max(np.abs(segment_residual / single))),
        "offsets_uv": [float(1e6 * value) for value in offsets],
        "source_gm_over_id": [float(gate_slope(runs[t][0], "a", running[t])) for t in blocks.TEMPERATURES],
    }
    return core, {"coefficients": coefficients, "devices": devices}, fit


def gate_slope(table, column, current):
    """d ln I / d vg of one source at source A's current, from the sources run."""
    slope = np.abs(np.gradient(np.log(table[column]), table["vg"]))
    return mismatch.at_current(table, slope, current)


def draw_summary(draws, temperature=27.0):
    """Each element's change for the same shift of every strip's delvto (1/V) and its spread (1 sigma,
    relative) at one temperature; for the amplifier's offset, V/V and V."""
    column = list(blocks.TEMPERATURES).index(temperature)
    summary = {}
    for device in draws["devices"]:
        key = (device["element"], device["index"])
        slope, spread = summary.get(key, (0.0, 0.0))
        summary[key] = (slope + device["sensitivity"][column],
                        spread + (device["sensitivity"][column] * device["sigma"]) ** 2)
    return {key: (slope, np.sqrt(spread)) for key, (slope, spread) in summary.items()}


def parameters(core, draws, fit, settings):
    return {
        "corner": settings["corner"],
        "process": settings["process"],
        "vdd": settings["vdd"],
        "pnp": vars(core.pnp),
        "pnp_base": {"temperatures": core.base.temperatures.tolist(), "currents": core.base.currents.tolist(),
                     "shares": core.base.shares.tolist()},
        "segment": vars(core.segment),
        "temperatures": list(blocks.TEMPERATURES),
        "offsets": [float(core.offset(t)) for t in blocks.TEMPERATURES],
        "ratios": {str(t): {name: [float(x) for x in values] for name, values in table.items()}
                   for t, table in core.ratios.tables.items()},
        "mismatch": draws,
        "fit": fit,
    }


def main():
    settings = corner_settings(os.environ)
    settings["pdk_root"] = setting(os.environ, "PDK_ROOT")
    settings["process"] = setting(os.environ, "SIGNOFF_PROCESS")
    folder = settings["folder"]

    core, draws, fit = characterise(settings, folder)
    (folder / "model.json").write_text(json.dumps(parameters(core, draws, fit, settings), indent=1))

    code = nearest_code(core, 27.0)
    circuit = blocks.whole_circuit(settings, folder, code, OUTPUT)
    print_points(folder)

    worst = 0.0
    for temperature in blocks.TEMPERATURES:
        model_a, model_b, _ = core.outputs(temperature, code, OUTPUT)
        plot = circuit[temperature]
        circuit_a = abs(float(np.real(blocks.vector(plot, "i(va)"))[0]))
        circuit_b = abs(float(np.real(blocks.vector(plot, "i(vb)"))[0]))
        differences = [100 * (model_a / circuit_a - 1), 100 * (model_b / circuit_b - 1)]
        worst = max(worst, *map(abs, differences))
        print(f"{temperature:4d} C  circuit {1e6 * circuit_a:.5f} {1e6 * circuit_b:.5f} uA  model "
              f"{1e6 * model_a:.5f} {1e6 * model_b:.5f} uA  {differences[0]:+.4f} {differences[1]:+.4f} %",
              file=sys.stderr)

    # noise at the corner's own temperature, at the code nearest 20 uA there
    temperature = settings["temp"]
    noise_code = nearest_code(core, temperature)
    point = core.solve(temperature)
    densities = blocks.noise(settings, folder, temperature, point, core.ratios.vg(temperature, point["source"]),
                             noise_code)
    contributions, density = noise.output_noise(core, temperature, noise_code, OUTPUT, densities)
    print("noise at 10 kHz (pA/rtHz): " + ", ".join(f"{name} {1e12 * value:.2f}"
                                                      for name, value in contributions.items()), file=sys.stderr)

    print_figure("agreement_pct", worst)
    print_figure("noise_pa", 1e12 * density)
    print_figure("node_gain_pct_per_mv", -1e-3 * 100 * noise.transfers(core, temperature, noise_code, OUTPUT)["offset"]
                 / core.outputs(temperature, noise_code, OUTPUT)[0])
    print_figure("code", code)
    print_figure("pnp_fit_uv", fit["pnp_residual_uv"])
    print_figure("segment_fit_ppm", fit["segment_residual_ppm"])
    print_figure("offset_27c_uv", float(1e6 * core.offset(27.0)))

    # threshold draws at 27 C: change for 1 mV on every strip of a source, and spreads
    summary = draw_summary(draws)
    column = list(blocks.TEMPERATURES).index(27)
    for device in draws["devices"]:
        if device["element"] == "offset":
            slope = f"{device['sensitivity'][column]:+.4f} mV/mV"
        else:
            slope = f"{0.1 * device['sensitivity'][column]:+.4f} %/mV"
        print(f"{device['element']:9s} {device['index']} {device['name']:16s} sigma {1e3 * device['sigma']:.3f} mV  "
              f"{slope}", file=sys.stderr)
    print_figure("source_draw_pct_per_mv", 0.1 * summary["source_a", 0][0])
    print_figure("source_gate_pct_per_mv", 0.1 * fit["source_gm_over_id"][list(blocks.TEMPERATURES).index(27)])
    print_figure("source_sigma_pct", 100 * summary["source_a", 0][1])
    print_figure("base_draw_pct_per_mv", 0.1 * summary["mirror_a", 0][0])
    print_figure("base_sigma_pct", 100 * summary["mirror_a", 0][1])
    print_figure("unit_draw_pct_per_mv", 0.1 * summary["mirror_a", 7][0])
    print_figure("bit0_draw_pct_per_mv", 0.1 * summary["mirror_a", 1][0])
    print_figure("round_draw_pct_per_mv", 0.1 * summary["mirror_a", 8][0])
    print_figure("offset_sigma_uv", 1e6 * summary["offset", 0][1])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        raise SystemExit(1)
