#!/usr/bin/env python3
"""Temperature shape of the core alone, for choosing R1, R2, R3 and the Q3 ratio.

The core is fed by current-controlled sources that stand for the amplifier and the cascoded
sources, so this is a design sweep of the core, not a bench of the IP. The point it picks must then
be confirmed on the whole circuit with the trimmed bench.
"""
import argparse
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import make_core
import make_sources

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = [-40, -25, -10, 5, 20, 27, 40, 55, 70, 85]


def deck(core, ratio):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    steps = "\n".join(
        f"option temp={temperature}\ndc iset 5u 40u 0.02u\nlet d = v(a)-v(b)\n"
        f"meas dc zero when d=0 cross=last\necho RESULT {temperature} $&zero"
        for temperature in TEMPERATURES
    )
    return f"""* core sweep
.lib {library} tt
.include {core}
vdd vdd 0 1.8
xcore a b ta c 0 iref_core
iset 0 n1 dc 20u
vsense n1 0 0
fa vdd a vsense 1
fb vdd b vsense 1
fq vdd c vsense {ratio}
.control
{steps}
.endc
.end
"""


def point(r1_series, r2, r3, ratio, mode, q1_units=make_core.Q1_UNITS, q3_units=make_core.Q3_UNITS,
          r1_parallel=make_core.R1_PARALLEL):
    with tempfile.TemporaryDirectory(prefix="curvature_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        core = folder / "core.spice"
        subprocess.run(["python3", str(ROOT / "scripts/make_core.py"), str(core), "--r1-series", str(r1_series),
                        "--r2", str(r2), "--r3", str(r3), "--q1-units", str(q1_units),
                        "--q3-units", str(q3_units), "--r1-parallel", str(r1_parallel)], check=True)
        text = core.read_text()
        if mode == "a":
            text = re.sub(r"(?m)^XR3B.*\n", "", text)
        core.write_text(text)
        (folder / "sweep.sp").write_text(deck(core, ratio))
        output = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True).stdout
    currents = np.array([float(line.split()[2]) for line in output.splitlines() if line.startswith("RESULT")])
    if len(currents) != len(TEMPERATURES):
        raise SystemExit(f"ngspice gave {len(currents)} of {len(TEMPERATURES)} points for {r1_series} {r2} {r3} {ratio} {mode}")
    temperature = np.array(TEMPERATURES, dtype=float)
    shape = currents / currents[TEMPERATURES.index(27)]
    residual = shape - np.polyval(np.polyfit(temperature, shape, 1), temperature)
    box = (shape.max() - shape.min()) / 125 * 1e6
    return currents[TEMPERATURES.index(27)], box, (residual.max() - residual.min()) / 125 * 1e6


def main():
    parser = argparse.ArgumentParser()
    present_ratio = round(make_sources.Q3_STACKS / (make_sources.CORE_STACKS + make_sources.CORE_PART), 2)
    parser.add_argument("--r1-series", type=int, nargs="+", default=[make_core.R1_SERIES])
    parser.add_argument("--r2", type=int, nargs="+", default=[make_core.R2])
    parser.add_argument("--r3", type=int, nargs="+", default=[make_core.R3])
    parser.add_argument("--ratio", type=float, nargs="+", default=[present_ratio])
    parser.add_argument("--mode", choices=["both", "a"], default="both", help="R3 to both nodes or to node a alone")
    parser.add_argument("--q1-units", type=int, default=make_core.Q1_UNITS)
    parser.add_argument("--q3-units", type=int, default=make_core.Q3_UNITS)
    parser.add_argument("--r1-parallel", type=int, default=make_core.R1_PARALLEL)
    args = parser.parse_args()
    grid = [(r1, r2, r3, ratio) for r1 in args.r1_series for r2 in args.r2 for r3 in args.r3 for ratio in args.ratio]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda item: point(*item, args.mode, args.q1_units, args.q3_units, args.r1_parallel), grid))
    print(f"{'R1':>3} {'R2':>3} {'R3':>3} {'Q3 ratio':>8} {'I27 uA':>7} {'box ppm/C':>9} {'after tilt':>10}")
    for (r1, r2, r3, ratio), (current, box, detrended) in zip(grid, results):
        print(f"{r1:3d} {r2:3d} {r3:3d} {ratio:8.2f} {1e6 * current:7.2f} {box:9.1f} {detrended:10.1f}")


if __name__ == "__main__":
    main()
