#!/usr/bin/env python3
"""Each mirror device's share of output B against output A, from the runs of the breakdown bench.

Every sample prints the threshold of each mirror device in both mirrors. Output B against A is
fitted, over the samples, to the differences of those thresholds between the two mirrors, and a
device's share is its fitted sensitivity times the spread of its own draw between the mirrors.
"""
import argparse
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_run(path):
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def sample_number(path):
    return int(re.search(r"sample_(\d+)", str(path)).group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the bench's folder of runs, for example build/signoff/iref/spec/breakdown")
    parser.add_argument("--runs", default="*sample_*", help="the sample folders to read, for example '*group_0.0*'")
    parser.add_argument("--first", type=int, default=20, help="also print the spread of samples 1 to this")
    args = parser.parse_args()
    logs = sorted(args.folder.glob(f"{args.runs}/run.log"), key=sample_number)
    if len(logs) < 3:
        raise SystemExit(f"{args.folder}: {len(logs)} sample runs, too few to fit")
    runs = [read_run(path) for path in logs]
    devices = sorted(name[len("vth_a_"):] for name in runs[0] if name.startswith("vth_a_"))
    if not devices:
        raise SystemExit(f"{logs[0]}: no thresholds printed")
    missing = [str(path) for path, run in zip(logs, runs)
               if "b_minus_a_pct" not in run or any(f"vth_{side}_{device}" not in run
                                                    for side in "ab" for device in devices)]
    if missing:
        raise SystemExit(f"figures missing in {', '.join(missing)}")
    b_minus_a = np.array([run["b_minus_a_pct"] for run in runs])
    draws = np.array([[run[f"vth_b_{device}"] - run[f"vth_a_{device}"] for device in devices] for run in runs])
    first = np.array([sample_number(path) <= args.first for path in logs])

    # FIT
    design = np.column_stack([draws, np.ones(len(runs))])
    fit, *_ = np.linalg.lstsq(design, b_minus_a, rcond=None)
    residual = b_minus_a - design @ fit

    print(f"samples = {len(runs)}")
    print(f"b_minus_a_sigma_pct = {b_minus_a.std(ddof=1):.4f}")
    print(f"b_minus_a_sigma_first_pct = {b_minus_a[first].std(ddof=1):.4f}")
    print(f"fit_residual_sigma_pct = {residual.std(ddof=1):.4f}")
    print(f"{'device':16} {'mV (1 sigma)':>12} {'%/mV':>8} {'share %':>8} {'A to B correlation':>18}")
    for index, device in enumerate(devices):
        side_a = np.array([run[f"vth_a_{device}"] for run in runs])
        side_b = np.array([run[f"vth_b_{device}"] for run in runs])
        spread = draws[:, index].std(ddof=1)
        print(f"{device:16} {1e3 * spread / np.sqrt(2):12.3f} {fit[index] / 1e3:8.4f} "
              f"{abs(fit[index]) * spread:8.4f} {np.corrcoef(side_a, side_b)[0, 1]:18.2f}")


if __name__ == "__main__":
    main()
