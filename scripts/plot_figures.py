#!/usr/bin/env python3
"""Draws the datasheet's PNG curves from the raw files of a sign-off run."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import sys  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import read_raw, vector  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 80


def finish(figure, axes, xlabel, ylabel, title, path, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    if legend:
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def trimmed(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        for side, style in (("low", "-"), ("high", "--")):
            path = spec / "trimmed" / f"{corner}_vdd_1.71_vout_0.2" / f"trimmed_{side}.raw"
            plot = read_raw(path)[-1]
            axes.plot(np.real(plot.scale), 1e6 * np.abs(np.real(vector(plot, "out_a"))), style,
                      label=f"{corner}, trimmed {side}")
    finish(figure, axes, "temperature (C)", "output A (uA)",
           "Output A after a trim at 27 C and 1.8 V, at 1.71 V and 0.2 V", output / "trimmed.png")


def startup(spec, output):
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 6.0), sharex=True)
    for corner in ("ss_cold", "ff_hot"):
        plot = read_raw(spec / "startup" / f"{corner}_ramp_3e-05" / "startup.raw")[-1]
        time = 1e6 * np.real(plot.scale)
        axes[0].plot(time, 1e6 * np.abs(np.real(vector(plot, "i(va)"))), label=corner)
        axes[1].plot(time, np.real(vector(plot, "v(xiref.vg)")), label=f"vg, {corner}")
        axes[1].plot(time, np.real(vector(plot, "v(vdd)")), linestyle=":", label=f"vdd, {corner}")
        axes[2].plot(time, np.real(vector(plot, "v(xiref.xstartup.inject)")), label=corner)
    axes[0].set_ylabel("output A (uA)")
    axes[1].set_ylabel("V")
    axes[2].set_ylabel("injector gate (V)")
    axes[2].set_xlabel("time (us), supply ramp of 30 us")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "startup.png", dpi=DPI)


def supply(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for vout in ("0.2", "1.0"):
        plot = read_raw(spec / "line" / f"ss_cold_vout_{vout}" / "line.raw")[-1]
        supply = np.real(vector(plot, "v(vdd)"))
        for name, style in (("i(va)", "o-"), ("i(vb)", "s--")):
            error = 100 * (np.abs(np.real(vector(plot, name))) / 20e-6 - 1)
            axes.plot(supply, error, style, label=f"output {name[3].upper()}, {vout} V out")
    axes.ticklabel_format(axis="y", useOffset=False)
    finish(figure, axes, "supply at the pin (V)", "output against 20.0 uA (%)",
           "Outputs against supply after a trim at 1.8 V, ss_cold (-40 C)", output / "supply.png")


def noise(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    plot = read_raw(spec / "noise" / "tt" / "noise_spectrum.raw")[-1]
    frequency = np.real(plot.scale)
    axes.loglog(frequency, 1e12 * np.abs(np.real(vector(plot, "onoise_spectrum"))))
    axes.axvline(1e4, color="grey", linestyle=":")
    finish(figure, axes, "frequency (Hz)", "output A noise (pA/rtHz)",
           "Output A current noise into its diode load, tt, after the trim", output / "noise.png", legend=False)


def codes(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        plots = read_raw(spec / "trim" / corner / "trim.raw")
        code = [float(np.real(vector(plot, "code"))[0]) for plot in plots]
        current = [1e6 * abs(float(np.real(vector(plot, "i(va)"))[0])) for plot in plots]
        axes.plot(code, current, ".-", label=corner)
    axes.axhline(20.0, color="grey", linestyle=":")
    finish(figure, axes, "code", "output A (uA)",
           "Output A against the trim code at each corner's supply and temperature", output / "codes.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/iref/spec", help="the spec folder of a signoff run")
    parser.add_argument("output", nargs="?", default="doc/figures")
    args = parser.parse_args()
    spec, output = Path(args.spec), Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    trimmed(spec, output)
    startup(spec, output)
    supply(spec, output)
    noise(spec, output)
    codes(spec, output)


if __name__ == "__main__":
    main()
