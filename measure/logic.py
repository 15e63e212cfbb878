import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .raw import MeasureError

DESIGN = Path("rtl/iref_trim.sv")
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600
COUNT_LINE = re.compile(r"^logic\.(\w+) = (\d+)$")


@dataclass(frozen=True)
class Testbench:
    top: str
    files: tuple
    counts: tuple  # names that the testbench prints as logic.NAME = N
    ran: str  # the count that must not be zero


TESTBENCHES = (
    Testbench("iref_trim_tb", ("benches/iref_trim_reference.sv", "benches/iref_trim_tb.sv"),
              ("checks", "failures"), "checks"),
    Testbench("iref_trim_reset_tb", ("benches/iref_trim_reset_tb.sv",),
              ("reset_samples", "unknown_outputs"), "reset_samples"),
)


# COUNTS

def parse_counts(text, names, what):
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("logic."):
            continue
        match = COUNT_LINE.match(line)
        if match is None:
            raise MeasureError(f"{what}: line {number} is not a count: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in names:
            raise MeasureError(f"{what}: line {number} gives an unknown count {name}")
        if name in counts:
            raise MeasureError(f"{what}: {name} is printed twice")
        counts[name] = value
    missing = [name for name in names if name not in counts]
    if missing:
        raise MeasureError(f"{what}: no count of {', '.join(missing)} was printed")
    return counts


def check_ran(counts, name, what):
    if counts[name] <= 0:
        raise MeasureError(f"{what}: {name} is {counts[name]}, so the testbench checked nothing")


# RUNS

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def run(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} timed out after {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{what}.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"{what} exited with {result.returncode}:\n{output.strip()}")
    return result


def compile_testbench(root, folder, testbench, timeout=COMPILE_TIMEOUT_S):
    sources = [root / DESIGN, *(root / name for name in testbench.files)]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source} not found")
    image = folder / f"{testbench.top}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", testbench.top, "-o", str(image), *map(str, sources)]
    result = run(command, folder, timeout, f"{testbench.top}.compile")

    # Icarus says "sorry" for a construct that it does not support and may still build an image.
    output = result.stdout + result.stderr
    if "sorry:" in output:
        raise MeasureError(f"{testbench.top}: iverilog does not support part of it:\n{output.strip()}")
    if not image.is_file():
        raise MeasureError(f"{testbench.top}: iverilog wrote no image")
    return image


def run_testbench(root, folder, testbench, timeout=RUN_TIMEOUT_S):
    image = compile_testbench(root, folder, testbench)
    result = run([tool("vvp"), "-n", str(image)], folder, timeout, testbench.top)
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "unknown")):
            print(line, file=sys.stderr)
    counts = parse_counts(result.stdout, testbench.counts, testbench.top)
    check_ran(counts, testbench.ran, testbench.top)
    return counts


def main():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, run this bench through signoff")
    folder = Path(folder).absolute()
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR is not a folder: {folder}")

    # signoff starts the bench in the project's root, which is a patched copy under a fault.
    root = Path.cwd()
    counts = {}
    for testbench in TESTBENCHES:
        counts.update(run_testbench(root, folder, testbench))
    for name in ("failures", "checks", "unknown_outputs", "reset_samples"):
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        raise SystemExit(1)
