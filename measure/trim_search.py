import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .figures import code_distance, crossing_time, error_pct
from .post import print_points
from .raw import MeasureError, read_raw, vector

ROOT = Path(__file__).resolve().parents[1]
TARGET = 20e-6
BITS = 7
CODE_PINS = [f"code_out{bit}" for bit in range(BITS)]
LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7
COSIM_IMAGE = Path("build/rtl/iref_trim_cosim.vvp")
KIT_INVERTERS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# SCHEDULE
CLOCK_PERIOD = 5e-6
CLOCK_DELAY = 2.5e-6
EDGE = 5e-9
DRIVER_OHMS = 100
RESET_END = 1e-6
SINK_ON = 5e-6
START_RISE = 20e-6
START_FALL = 30e-6
TEST_END = 195e-6
STOP = 240e-6
AVERAGE = 5e-6
SETTLED = 5e-4 * TARGET
PRINT_STEP = 10e-9
MAX_STEP = 50e-9

# TIME LIMITS
OP_TIMEOUT_S = 300
TRAN_TIMEOUT_S = 1200

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b"
    r"|\berror:"
    r"|mismatched xspice/co-simulator"
    r"|timestep too small"
    r"|simulation interrupted"
    r"|simulation\(s\) aborted"
    r"|could not find"
    r"|unknown subckt"
    r"|can't open|cannot open"
    r"|no such vector",
    re.IGNORECASE,
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# SETTINGS

def setting(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set, run this bench through signoff")
    return value


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{what} not found: {path}")
    return path


def corner_settings(environ):
    settings = {
        "folder": Path(setting(environ, "SIGNOFF_DIR")),
        "header": existing(setting(environ, "SIGNOFF_HEADER"), "SIGNOFF_HEADER"),
        "netlist": existing(setting(environ, "SIGNOFF_NETLIST"), "SIGNOFF_NETLIST"),
        "corner": setting(environ, "SIGNOFF_CORNER"),
        "kit": existing(Path(setting(environ, "PDK_ROOT")) / KIT_INVERTERS, "kit inverters"),
    }
    for key, name in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        text = setting(environ, name)
        try:
            settings[key] = float(text)
        except ValueError:
            raise MeasureError(f"{name} is not a number ({text!r})") from None
    if settings["vdd"] <= 0:
        raise MeasureError(f"SIGNOFF_VDD must be positive ({settings['vdd']:g})")
    if not settings["folder"].is_dir():
        raise MeasureError(f"SIGNOFF_DIR is not a folder: {settings['folder']}")
    return settings


# LOGS AND PRINTED VALUES

def check_log(text, what):
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise MeasureError(f"{what}: ngspice reported an error on line {number}: {line.strip()}")


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def printed_number(values, name, what):
    if name not in values:
        raise MeasureError(f"{what}: no value of {name} was printed")
    try:
        number = float(values[name])
    except ValueError:
        raise MeasureError(f"{what}: {name} is not a number ({values[name]!r})") from None
    if not np.isfinite(number):
        raise MeasureError(f"{what}: {name} is {number}")
    return number


def printed_code(values, name, what):
    number = printed_number(values, name, what)
    if number != round(number) or not 0 <= number < 2**BITS:
        raise MeasureError(f"{what}: {name} is not a {BITS}-bit code ({values[name]})")
    return int(number)


# CODE PINS

def pin_bit(name, voltage, vdd):
    if voltage <= LOW_FRACTION * vdd:
        return 0
    if voltage >= HIGH_FRACTION * vdd:
        return 1
    raise MeasureError(
        f"{name} is at {voltage:.3f} V, between {LOW_FRACTION:g} and {HIGH_FRACTION:g} of "
        f"{vdd:g} V, so the bit is unknown"
    )


def code_from_pins(pins, vdd):
    # The weight of each pin comes from the number in its name, not from its position.
    if sorted(pins) != sorted(CODE_PINS):
        raise MeasureError(f"code pins must be exactly {', '.join(CODE_PINS)}, got {', '.join(pins)}")
    code = 0
    for name, voltage in pins.items():
        code |= pin_bit(name, float(voltage), vdd) << int(name.removeprefix("code_out"))
    return code


# WAVEFORMS

def sample(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(
            f"{instant * 1e6:g} us is outside the transient ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)"
        )
    return float(np.interp(instant, time, signal))


def average(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start * 1e6:g} to {stop * 1e6:g} us is outside the transient "
            f"({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)"
        )
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start * 1e6:g} to {stop * 1e6:g} us holds fewer than 10 samples")
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_signal = np.interp(window_time, time, signal)
    return float(np.trapezoid(window_signal, window_time) / (stop - start))


def code_at(waves, instant, vdd):
    return code_from_pins({name: sample(waves["time"], waves[name], instant) for name in CODE_PINS}, vdd)


def search_result(waves, vdd):
    time = waves["time"]
    middle = vdd / 2
    try:
        start = crossing_time(time, waves["start"], middle, rising=True)
    except MeasureError:
        raise MeasureError("start never rose") from None
    if sample(time, waves["done"], start) >= LOW_FRACTION * vdd:
        raise MeasureError("done is already high when start rises")
    try:
        done = crossing_time(time, waves["done"], middle, rising=True, after=start)
    except MeasureError:
        raise MeasureError(f"done never rose after start ({start * 1e6:.3f} us)") from None
    try:
        test_end = crossing_time(time, waves["test_mode"], middle, rising=False, after=start)
    except MeasureError:
        raise MeasureError("test_mode never fell after start") from None
    if done >= test_end:
        raise MeasureError(f"done rose at {done * 1e6:.3f} us, after test mode ended")
    if pin_bit("done", sample(time, waves["done"], time[-1]), vdd) != 1:
        raise MeasureError("done is low at the end of the transient")

    end = float(time[-1])
    outputs = []
    for name in ("out_a", "out_b"):
        last = average(time, waves[name], end - AVERAGE, end)
        before = average(time, waves[name], end - 2 * AVERAGE, end - AVERAGE)
        if abs(last - before) > SETTLED:
            raise MeasureError(
                f"{name} is still moving at the end ({1e6 * before:.4f} then {1e6 * last:.4f} uA "
                f"over the last two {AVERAGE * 1e6:g} us)"
            )
        outputs.append(last)
    return {
        "code_found": code_at(waves, end, vdd),
        "search_us": (done - start) * 1e6,
        "out_a": outputs[0],
        "out_b": outputs[1],
    }


def trace(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveforms hold no {name}")
    try:
        values = np.asarray(waves[name], dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a series of real numbers") from None
    if values.ndim != 1 or values.size != np.size(waves["time"]):
        raise MeasureError(f"{name} has {values.size} samples, the time axis {np.size(waves['time'])}")
    if not np.isfinite(values).all():
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def rising_edges(time, signal, level, after, before):
    left, right = signal[:-1], signal[1:]
    crossed = np.flatnonzero((left < level) & (right >= level))
    fraction = (level - left[crossed]) / (right[crossed] - left[crossed])
    instants = time[crossed] + fraction * (time[crossed + 1] - time[crossed])
    return instants[(instants > after) & (instants <= before)]


def search_phases(waves, vdd):
    # The logic samples decision on the clock edge that raises reset again after a latch pulse.
    time = trace(waves, "time")
    clock, reset, latch = (trace(waves, name) for name in ("clk", "reset", "latch"))
    middle = vdd / 2
    try:
        start = crossing_time(time, trace(waves, "start"), middle, rising=True)
    except MeasureError:
        raise MeasureError("start never rose") from None
    phases = []
    after = start
    for bit in reversed(range(BITS)):
        try:
            release = crossing_time(time, reset, middle, rising=False, after=after)
            latch_rise = crossing_time(time, latch, middle, rising=True, after=release)
            latch_fall = crossing_time(time, latch, middle, rising=False, after=latch_rise)
            reset_rise = crossing_time(time, reset, middle, rising=True, after=latch_rise)
        except MeasureError as error:
            raise MeasureError(f"no reset and latch pulse for bit {bit}: {error}") from None
        edges = rising_edges(time, clock, middle, latch_rise, reset_rise)
        if edges.size == 0:
            raise MeasureError(f"no clock edge between the latch and the reset of bit {bit}")
        phases.append({
            "bit": bit,
            "release": release,
            "latch_rise": latch_rise,
            "latch_fall": latch_fall,
            "sampled": float(edges[-1]),
        })
        after = reset_rise
    return phases


def check_decisions(waves, vdd):
    time = trace(waves, "time")
    decision = trace(waves, "decision")
    levels = []
    for phase in search_phases(waves, vdd):
        level = sample(time, decision, phase["sampled"])
        name = f"decision at the sampling edge of bit {phase['bit']} ({phase['sampled'] * 1e6:.3f} us)"
        pin_bit(name, level, vdd)
        levels.append(level)
    return levels


def search_trials(waves, vdd):
    # Bit by bit, from the latch pulses of the search, for the record
    time = waves["time"]
    rows = []
    for phase in search_phases(waves, vdd):
        rows.append({
            "bit": phase["bit"],
            "code": code_at(waves, phase["latch_rise"], vdd),
            "out_a_ua": 1e6 * average(time, waves["test_current"], phase["release"], phase["latch_fall"]),
            "pin_release_v": sample(time, waves["test"], phase["release"]),
            "pin_latch_v": sample(time, waves["test"], phase["latch_fall"]),
            "decision_v": sample(time, waves["decision"], phase["sampled"]),
        })
    return rows


def trial_lines(rows, vdd):
    lines = ["bit  trial code  out_a (uA)  pin at release (V)  pin at latch (V)  decision"]
    for row in rows:
        level = row["decision_v"]
        if level <= LOW_FRACTION * vdd:
            decision = "0"
        elif level >= HIGH_FRACTION * vdd:
            decision = "1"
        else:
            decision = f"unknown ({level:.3f} V)"
        lines.append(
            f"{row['bit']:>3}  {row['code']:>10}  {row['out_a_ua']:>10.4f}  "
            f"{row['pin_release_v']:>18.4f}  {row['pin_latch_v']:>16.4f}  {decision}"
        )
    return lines


# DECKS

def include_lines(settings, extra):
    paths = [settings["header"], settings["netlist"], ROOT / "ip" / "iref_top.spice", *extra, settings["kit"]]
    return [f".include {path}" for path in paths]


def diode_loads():
    return [
        "* DIODE LOADS",
        "Va load_a diode_a 0",
        "Vb load_b diode_b 0",
        "XDA diode_a diode_a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "XDB diode_b diode_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
    ]


def supply():
    return [
        "* SUPPLY",
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 1",
        "Cdecouple vdd 0 100p",
    ]


def conditions(settings):
    return f"{settings['corner']}, {settings['vdd']:g} V, {settings['temp']:g} C"


def best_code_deck(settings):
    benches = ROOT / "benches"
    return "\n".join([
        f"iref trim_search: best code on operating points, {conditions(settings)}",
        *include_lines(settings, [benches / "held_code.spice", benches / "code_select.spice"]),
        ".param code=64",
        "",
        *supply(),
        "",
        "* REFERENCE, NORMAL MODE",
        "xiref vdd 0 load_a load_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0",
        "+ c0 c1 c2 c3 c4 c5 c6 done iref_top",
        f".include {ROOT / 'benches' / 'running_state.inc'}",
        "",
        "* TESTER, SINK OFF",
        "Rtester test 0 1g",
        "Ctester test 0 100p",
        "",
        *diode_loads(),
        "",
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        f".include {ROOT / 'benches' / 'settled_op.inc'}",
        f"set target = {TARGET:g}",
        f".include {benches / 'best_code.inc'}",
        f".include {benches / 'checked_op.inc'}",
        "let best_out_a_ua = 1e6 * i(va)",
        "echo best_code = $best",
        "echo best_out_a_ua = $&best_out_a_ua",
        ".endc",
        ".end",
        "",
    ])


def microseconds(seconds):
    return f"{seconds * 1e6:.6g}u"


def step_source(name, node, low_until, high_until=None):
    rise = microseconds(low_until + EDGE)
    points = f"0 0 {microseconds(low_until)} 0 {rise} {{vdd}}"
    if high_until is not None:
        points += f" {microseconds(high_until)} {{vdd}} {microseconds(high_until + EDGE)} 0"
    return [f"V{name} {name}_drive 0 PWL({points})", f"R{name} {name}_drive {node} {DRIVER_OHMS}"]


def search_deck(settings, logic):
    half_period = CLOCK_PERIOD / 2 - EDGE
    saved = " ".join(
        [f"v({node})" for node in ("clk", "rst_n", "test_mode", "start", "test", *CODE_PINS, "done")]
        + [f"v(xiref.{node})" for node in ("reset", "latch", "steer", "round", "decision")]
        + ["i(va)", "i(vb)", "i(vtest)"]
    )
    current = f"{TARGET * 1e6:g}u"
    sink = (
        f"0 0 {microseconds(SINK_ON)} 0 {microseconds(SINK_ON + 1e-6)} {current} "
        f"{microseconds(TEST_END)} {current} {microseconds(TEST_END + 1e-6)} 0"
    )
    return "\n".join([
        f"iref trim_search: on-chip search with the trim logic, {conditions(settings)}",
        *include_lines(settings, [logic]),
        "",
        *supply(),
        "",
        "* CLOCK AND PIN DRIVERS",
        f"Vclk clk_drive 0 PULSE(0 {{vdd}} {microseconds(CLOCK_DELAY)} {EDGE:g} {EDGE:g} "
        f"{microseconds(half_period)} {microseconds(CLOCK_PERIOD)})",
        f"Rclk clk_drive clk {DRIVER_OHMS}",
        *step_source("rst_n", "rst_n", RESET_END),
        f"Vtest_mode test_mode_drive 0 PWL(0 {{vdd}} {microseconds(TEST_END)} {{vdd}} "
        f"{microseconds(TEST_END + EDGE)} 0)",
        f"Rtest_mode test_mode_drive test_mode {DRIVER_OHMS}",
        *step_source("start", "start", START_RISE, START_FALL),
        "",
        "* REFERENCE",
        "xiref vdd 0 load_a load_b test clk rst_n test_mode start 0 0 0 0 0 0 0 0",
        "+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 code_out6 done iref_top",
        "",
        "* TESTER",
        "* The sink is on only while output A is steered to the pin, so that the pin is never pulled",
        "* below ground in normal mode.",
        "Vtest test tester 0",
        f"Isink tester 0 PWL({sink})",
        "Rtester tester 0 1g",
        "Ctester tester 0 100p",
        "",
        *diode_loads(),
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        f".include {ROOT / 'benches' / 'settled_op.inc'}",
        f"save {saved}",
        f"tran {PRINT_STEP:g} {microseconds(STOP)} 0 {MAX_STEP:g}",
        "write trim_search.raw",
        ".endc",
        ".end",
        "",
    ])


def logic_netlist(folder):
    # ngspice lowers the case of the d_cosim path, so the image is linked into the run folder and
    # named by a relative path.
    image = existing(ROOT / COSIM_IMAGE, "trim logic image (build it with iverilog first)")
    link = folder / COSIM_IMAGE
    link.parent.mkdir(parents=True, exist_ok=True)
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)

    text = existing(ROOT / "ip" / "iref_trim_logic.spice", "trim logic netlist").read_text()
    if "$ROOT" not in text:
        raise MeasureError("ip/iref_trim_logic.spice does not name its image under $ROOT")
    logic = folder / "iref_trim_logic.spice"
    logic.write_text(text.replace("$ROOT", "."))
    return logic


# RUNS

def run_ngspice(folder, deck_name, text, timeout):
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasureError("ngspice is not on PATH")
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(
            [executable, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck_name}: ngspice timed out after {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    check_log(output, log.name)
    if result.returncode != 0:
        raise MeasureError(f"{deck_name}: ngspice exited with {result.returncode}, see {log}")
    return output


def read_waves(path):
    plots = [plot for plot in read_raw(path) if plot.name.lower().startswith("transient")]
    if len(plots) != 1:
        raise MeasureError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    waves = {"time": np.real(plot.scale)}
    names = {node: f"v({node})" for node in ("clk", "start", "test_mode", "test", *CODE_PINS, "done")}
    names.update({node: f"v(xiref.{node})" for node in ("reset", "latch", "decision")})
    names.update({"out_a": "i(va)", "out_b": "i(vb)", "test_current": "i(vtest)"})
    for key, name in names.items():
        waves[key] = np.real(vector(plot, name))
    if waves["time"].size < 2:
        raise MeasureError(f"{path}: the transient has fewer than two points")
    return waves


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    settings = corner_settings(os.environ)
    folder = settings["folder"]
    vdd = settings["vdd"]

    output = run_ngspice(folder, "best_code.sp", best_code_deck(settings), OP_TIMEOUT_S)
    best = printed_code(printed_values(output), "best_code", "best_code.log")
    print_points(folder)

    logic = logic_netlist(folder)
    run_ngspice(folder, "search.sp", search_deck(settings, logic), TRAN_TIMEOUT_S)
    waves = read_waves(folder / "trim_search.raw")

    trials = trial_lines(search_trials(waves, vdd), vdd)
    (folder / "search_trials.txt").write_text("\n".join(trials) + "\n")
    for line in trials:
        print(line, file=sys.stderr)
    check_decisions(waves, vdd)
    result = search_result(waves, vdd)

    worst_pct, _ = error_pct([result["out_a"], result["out_b"]], TARGET)

    print_figure("code_distance", code_distance(result["code_found"], best))
    print_figure("error_pct", worst_pct)
    print_figure("code_found", result["code_found"])
    print_figure("best_code", best)
    print_figure("search_us", result["search_us"])
    print_figure("out_a_ua", 1e6 * result["out_a"])
    print_figure("out_b_ua", 1e6 * result["out_b"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        raise SystemExit(1)
