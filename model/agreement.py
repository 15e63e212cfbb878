"""Fits the model to block simulations at one corner and holds it against the whole circuit."""
import json
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure.post import print_points
from measure.raw import MeasureError
from measure.trim_search import corner_settings, setting

from . import blocks, noise
from .core import Core, Ratios
from .devices import Pnp, Segment

TARGET = 20e-6
OUTPUT = 0.6        # V on both outputs, the comparator's threshold, where the trim is made
VG_LOW = 1.3        # V below vdd, the sweep's ends, wider than vg moves over the corners
VG_HIGH = 0.45
VG_STEP = 0.0025


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def nodes_of(core, temperatures):
    points = {temperature: core.solve(temperature) for temperature in temperatures}
    return points, {t: (p["va"], p["vb"], p["vc"]) for t, p in points.items()}


def sweep_sources(settings, folder, nodes):
    """Sources and mirrors over the whole of vg's range at every temperature."""
    vdd = settings["vdd"]
    tables = blocks.sources(settings, folder, nodes, vdd - VG_LOW, vdd - VG_HIGH, VG_STEP)
    return Ratios(np.array(blocks.TEMPERATURES, dtype=float), tables)


def amplifier_offsets(settings, folder, core, points):
    """The offset between nodes a and b that the amplifier keeps with vg at the running point."""
    nodes = {t: (p["va"], p["vb"], p["vc"]) for t, p in points.items()}
    vg = {t: core.ratios.vg(t, p["source"]) for t, p in points.items()}
    curves = blocks.amplifier(settings, folder, nodes, vg)
    return np.array([offset_at_zero(*curves[temperature], temperature) for temperature in blocks.TEMPERATURES])


def offset_at_zero(difference, current, temperature):
    """a - b where the amplifier's output current crosses zero; inp is node b and inn node a."""
    if not (current.min() < 0 < current.max()):
        raise MeasureError(f"amplifier at {temperature} C: its output current keeps one sign over "
                           f"+-{blocks.OFFSET_SPAN * 1e3:g} mV, so the offset is outside the sweep")
    order = np.argsort(current)
    return -float(np.interp(0.0, current[order], difference[order]))


def nearest_code(core, celsius):
    errors = [abs(core.outputs(celsius, code, OUTPUT)[0] - TARGET) for code in range(64)]
    return int(np.argmin(errors))


def characterise(settings, folder):
    """Every block simulation and fit; returns the fitted core and what the fits left over."""
    currents, celsius, veb = blocks.pnp(settings, folder)
    pnp, pnp_residual = Pnp.fit(currents, celsius, veb)

    temperatures, single, double = blocks.segment(settings, folder)
    segment, segment_residual = Segment.fit(temperatures, single, double)

    first = Core(pnp, segment, Ratios.ideal(blocks.TEMPERATURES))
    _, nodes = nodes_of(first, blocks.TEMPERATURES)
    ratios = sweep_sources(settings, folder, nodes)

    second = Core(pnp, segment, ratios)
    points, _ = nodes_of(second, blocks.TEMPERATURES)
    offsets = amplifier_offsets(settings, folder, second, points)
    core = Core(pnp, segment, ratios, CubicSpline(np.array(blocks.TEMPERATURES, dtype=float), offsets))
    fit = {
        "pnp_residual_uv": float(1e6 * np.max(np.abs(pnp_residual))),
        "segment_residual_ppm": float(1e6 * np.max(np.abs(segment_residual / single))),
        "offsets_uv": [float(1e6 * value) for value in offsets],
    }
    return core, fit


def parameters(core, fit, settings):
    return {
        "corner": settings["corner"],
        "process": settings["process"],
        "vdd": settings["vdd"],
        "pnp": vars(core.pnp),
        "segment": vars(core.segment),
        "temperatures": list(blocks.TEMPERATURES),
        "offsets": [float(core.offset(t)) for t in blocks.TEMPERATURES],
        "ratios": {str(t): {name: [float(x) for x in values] for name, values in table.items()}
                   for t, table in core.ratios.tables.items()},
        "fit": fit,
    }


def main():
    settings = corner_settings(os.environ)
    settings["pdk_root"] = setting(os.environ, "PDK_ROOT")
    settings["process"] = setting(os.environ, "SIGNOFF_PROCESS")
    folder = settings["folder"]

    core, fit = characterise(settings, folder)
    (folder / "model.json").write_text(json.dumps(parameters(core, fit, settings), indent=1))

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


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        raise SystemExit(1)
