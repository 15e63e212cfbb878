import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from .raw import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "iref_trim.sdc"
TIMING_SCRIPT = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
CORES = 2

# TIME LIMITS
FLOW_TIMEOUT_S = 1200
TIMING_TIMEOUT_S = 300
QUERY_TIMEOUT_S = 60

DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
TIMING_LINE = re.compile(r"^timing\s+(\w+)\s+(\S+)\s*$", re.MULTILINE)
TIMING_FIGURES = ("constraints_clean", "unannotated_nets", "setup_slack_ns", "hold_slack_ns")
ROUTE_METRICS = {
    "drc": "detailedroute__route__drc_errors",
    "antenna": "detailedroute__antenna__violating__nets",
}


# REPORTS

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{what} not found: {path}")
    return path.read_text()


def drc_count(text):
    entries = len(DRC_ENTRY.findall(text))
    lines = [line for line in text.splitlines() if line.strip()]
    if entries == 0 and lines:
        raise MeasureError("route DRC report has text but no violation entry")
    if lines and not DRC_ENTRY.match(lines[0]):
        raise MeasureError(f"route DRC report does not start with a violation: {lines[0]!r}")
    return entries


def route_metrics(text):
    # The router writes the antenna count again after each repair. json keeps the last, which is
    # the final check.
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasureError("route metrics are not a JSON object")
    counts = {}
    for name, key in ROUTE_METRICS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasureError(f"route metrics: {key} is missing or not a count ({value!r})")
        counts[name] = value
    return counts


def violations(drc_report, metrics_text):
    reported = drc_count(drc_report)
    counts = route_metrics(metrics_text)
    if reported != counts["drc"]:
        raise MeasureError(
            f"route DRC report lists {reported} violations, its metrics {counts['drc']}"
        )
    return counts["drc"] + counts["antenna"]


def timing_figures(text, corner):
    found = {}
    for name, value in TIMING_LINE.findall(text):
        if name not in TIMING_FIGURES:
            raise MeasureError(f"{corner} timing: unknown figure {name}")
        if name in found:
            raise MeasureError(f"{corner} timing: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{corner} timing: {name} is not a number ({value!r})") from None
        if number != number or abs(number) == float("inf"):
            raise MeasureError(f"{corner} timing: {name} is {value}")
        found[name] = number
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{corner} timing: no {', '.join(missing)}")
    if found["constraints_clean"] != 1:
        raise MeasureError(f"{corner} timing: check_setup found unclocked or unconstrained pins")
    if found["unannotated_nets"] != 0:
        raise MeasureError(f"{corner} timing: {found['unannotated_nets']:.0f} nets have no parasitics")
    return {"setup_slack_ns": found["setup_slack_ns"], "hold_slack_ns": found["hold_slack_ns"]}


def worst_slacks(by_corner):
    if set(by_corner) != set(CORNERS):
        raise MeasureError(f"timing needs exactly the corners {', '.join(CORNERS)}")
    worst = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(by_corner, key=lambda key: by_corner[key][name])
        worst[name] = (by_corner[corner][name], corner)
    return worst


# TOOLS

def run_logged(command, folder, log, timeout, environ):
    # A new session lets a time-out stop make and every tool it started.
    with open(log, "w") as handle:
        process = subprocess.Popen(
            command, cwd=folder, env=environ, stdout=handle, stderr=subprocess.STDOUT,
            start_new_session=True,
        )
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError(f"{Path(command[0]).name} timed out after {timeout} s, see {log}") from None
    if status != 0:
        raise MeasureError(f"{' '.join(command[:3])} exited with {status}, see {log}")
    return Path(log).read_text()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def flow_environment():
    environ = dict(os.environ)
    flow_home = environ.get("FLOW_HOME", "").strip()
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME does not hold the OpenROAD flow: {flow_home!r}")
    # Yosys's abc hangs on a long TMPDIR.
    environ["TMPDIR"] = "/tmp"
    environ["NUM_CORES"] = str(CORES)
    return environ, Path(flow_home) / "Makefile"


def make_command(makefile, work, *targets):
    return [
        tool("make"), "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"NUM_CORES={CORES}", *targets,
    ]


def flow_variable(makefile, work, name, environ):
    try:
        result = subprocess.run(
            make_command(makefile, work, f"print-{name}"), cwd=work, env=environ,
            capture_output=True, text=True, timeout=QUERY_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise MeasureError(f"make print-{name} timed out after {QUERY_TIMEOUT_S} s") from None
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or match is None or not match.group(1).strip():
        raise MeasureError(f"the flow does not set {name}")
    return match.group(1).split()


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow")
    parser.add_argument("--out", help="run folder, $SIGNOFF_DIR by default; the flow works in its orfs folder")
    args = parser.parse_args(argv)

    if args.out:
        folder = Path(args.out).resolve()
    elif os.environ.get("SIGNOFF_DIR", "").strip():
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise MeasureError("give --out or run this bench through signoff")
    inside = folder == ROOT or ROOT in folder.parents
    if inside and ROOT / "build" not in (folder, *folder.parents):
        raise MeasureError(f"the run folder must lie outside the source tree or under build/: {folder}")
    work = folder / "orfs"
    for path in (CONFIG, CONSTRAINTS, TIMING_SCRIPT):
        read_text(path, "flow input")

    # A stale result would let make skip a step, so every run starts empty.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environ, makefile = flow_environment()
    started = time.monotonic()

    # FLOW
    run_logged(make_command(makefile, work, "finish"), work, work / "flow.log", FLOW_TIMEOUT_S, environ)
    results = Path(flow_variable(makefile, work, "RESULTS_DIR", environ)[0])
    reports = Path(flow_variable(makefile, work, "REPORTS_DIR", environ)[0])
    logs = Path(flow_variable(makefile, work, "LOG_DIR", environ)[0])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise MeasureError(f"flow result not found: {results / name}")
    count = violations(
        read_text(reports / "5_route_drc.rpt", "route DRC report"),
        read_text(logs / "5_2_route.json", "route metrics"),
    )
    flow_seconds = time.monotonic() - started

    # TIMING
    by_corner = {}
    for corner in CORNERS:
        libraries = flow_variable(makefile, work, f"{corner.upper()}_LIB_FILES", environ)
        if len(libraries) != 1:
            raise MeasureError(f"{corner} corner: expected one Liberty file, found {libraries}")
        timing_environ = dict(environ)
        timing_environ.update({
            "TIMING_LIB": libraries[0],
            "TIMING_ODB": str(results / "6_final.odb"),
            "TIMING_SDC": str(CONSTRAINTS),
            "TIMING_SPEF": str(results / "6_final.spef"),
        })
        command = [tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)]
        text = run_logged(command, work, work / f"timing_{corner}.log", TIMING_TIMEOUT_S, timing_environ)
        by_corner[corner] = timing_figures(text, corner)
        print(f"{corner}: {Path(libraries[0]).name}, setup {by_corner[corner]['setup_slack_ns']:.4f} ns, "
              f"hold {by_corner[corner]['hold_slack_ns']:.4f} ns", file=sys.stderr)
    worst = worst_slacks(by_corner)

    print(f"flow {flow_seconds:.0f} s, timing {time.monotonic() - started - flow_seconds:.0f} s, "
          f"setup worst at {worst['setup_slack_ns'][1]}, hold worst at {worst['hold_slack_ns'][1]}",
          file=sys.stderr)
    print(f"violations = {count}")
    print(f"setup_slack_ns = {worst['setup_slack_ns'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns'][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        raise SystemExit(1)
