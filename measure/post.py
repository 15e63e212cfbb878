"""Figures that .meas can't make, computed from what a bench wrote in its run folder."""
import os
import sys
from pathlib import Path

import numpy as np

from .figures import box_ppm, error_pct, settle_time, trim_figures, worst
from .raw import MeasureError, read_raw, vector

TARGET = 20e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def last_plot(path):
    return read_raw(path)[-1]


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def temperature_sweep(path):
    plot = last_plot(path)
    temperature = plot.scale
    outputs = [np.abs(vector(plot, "i(va)")), np.abs(vector(plot, "i(vb)"))]
    return np.real(temperature), [np.real(output) for output in outputs]


def trimmed(folder):
    temperature, outputs = temperature_sweep(folder / "trimmed.raw")
    print_figure("error_pct", max(error_pct(output, TARGET)[0] for output in outputs))
    print_figure("box_ppm", max(box_ppm(temperature, output) for output in outputs))
    difference = 100 * (outputs[1] - outputs[0]) / outputs[0]
    print_figure("b_minus_a_pct", worst(difference)[1])
    _, untrimmed = temperature_sweep(folder / "untrimmed.raw")
    print_figure("untrimmed_pct", max(error_pct(output, TARGET)[0] for output in untrimmed))


BENCHES = {"trimmed": trimmed}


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
