import os
import sys

import numpy as np

from .figures import crossing_time, settle_time
from .post import print_points
from .raw import MeasureError, read_raw, vector
from .trim_search import (
    CODE_PINS,
    DRIVER_OHMS,
    EDGE,
    OP_TIMEOUT_S,
    ROOT,
    TARGET,
    TRAN_TIMEOUT_S,
    code_at,
    conditions,
    corner_settings,
    diode_loads,
    include_lines,
    logic_netlist,
    microseconds,
    print_figure,
    printed_code,
    printed_values,
    run_ngspice,
    step_source,
)

RESET_CODE = 0b1000000
TRIM_VDD = 1.8
TRIM_TEMP = 27

# SCHEDULE
RAMP = 30e-6
CLOCK_PERIOD = 5e-6
CLOCK_DELAY = 2.5e-6
RESET_END = 40e-6
LOAD_RISE = 45e-6
LOAD_FALL = 50e-6
STOP = 200e-6
BAND = 0.01
HOLD = 20e-6
MAX_STEP = 100e-9


# DECKS

def part_code_deck(settings):
    # The part's own code, found on operating points at the trim conditions, as the tester stores it
    benches = ROOT / "benches"
    return "\n".join([
        f"iref startup_logic: part's code at {TRIM_VDD:g} V and {TRIM_TEMP:g} C, {settings['corner']}",
        *include_lines(settings, [benches / "held_code.spice", benches / "code_select.spice"]),
        ".param code=64",
        "",
        "* SUPPLY",
        f"Vsupply supply 0 {TRIM_VDD:g}",
        "Rsupply supply vdd 1",
        "Cdecouple vdd 0 100p",
        "",
        "* REFERENCE, NORMAL MODE",
        "xiref vdd 0 load_a load_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0",
        "+ c0 c1 c2 c3 c4 c5 c6 done iref_top",
        f".include {ROOT / 'benches' / 'running_state.inc'}",
        "Rtest test 0 10meg",
        "",
        *diode_loads(),
        "",
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        f".include {ROOT / 'benches' / 'settled_op.inc'}",
        f"option temp = {TRIM_TEMP:g}",
        f"set target = {TARGET:g}",
        f".include {benches / 'best_code.inc'}",
        "echo best_code = $best",
        ".endc",
        ".end",
        "",
    ])


def ramp_deck(settings, logic, code):
    half_period = CLOCK_PERIOD / 2 - EDGE
    code_pins = [
        f"Vcode_in{bit} code_in{bit} 0 {{vdd}}" if code >> bit & 1 else f"Vcode_in{bit} code_in{bit} 0 0"
        for bit in range(len(CODE_PINS))
    ]
    saved = " ".join(
        [f"v({node})" for node in ("vdd", "clk", "rst_n", "load", *CODE_PINS)]
        + [f"v(xiref.{node})" for node in ("round", "steer")]
        + ["i(va)", "i(vb)"]
    )
    return "\n".join([
        f"iref startup_logic: supply ramp with the trim logic, reset, then load of code {code}, "
        f"{conditions(settings)}",
        *include_lines(settings, [logic]),
        "",
        "* SUPPLY RAMP",
        f"Vsupply supply 0 PWL(0 0 {microseconds(RAMP)} {{vdd}})",
        "Rsupply supply vdd 1",
        "Cdecouple vdd 0 100p",
        "",
        "* TESTER PINS",
        "* The clock runs from the start, and rst_n is held low until the supply is up.",
        f"Vclk clk_drive 0 PULSE(0 {{vdd}} {microseconds(CLOCK_DELAY)} {EDGE:g} {EDGE:g} "
        f"{microseconds(half_period)} {microseconds(CLOCK_PERIOD)})",
        f"Rclk clk_drive clk {DRIVER_OHMS}",
        *step_source("rst_n", "rst_n", RESET_END),
        *step_source("load", "load", LOAD_RISE, LOAD_FALL),
        *code_pins,
        "",
        "* REFERENCE, NORMAL MODE",
        "xiref vdd 0 load_a load_b test clk rst_n 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5",
        "+ code_in6 load code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 code_out6 done iref_top",
        "Rtest test 0 10meg",
        "",
        *diode_loads(),
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 10n {microseconds(STOP)} 0 {MAX_STEP:g} uic",
        "write startup_logic.raw",
        ".endc",
        ".end",
        "",
    ])


# WAVEFORMS

def read_waves(path):
    plots = [plot for plot in read_raw(path) if plot.name.lower().startswith("transient")]
    if len(plots) != 1:
        raise MeasureError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    waves = {"time": np.real(plot.scale)}
    for node in ("vdd", "clk", "rst_n", "load", *CODE_PINS):
        waves[node] = np.real(vector(plot, f"v({node})"))
    waves["out_a"] = np.abs(np.real(vector(plot, "i(va)")))
    waves["out_b"] = np.abs(np.real(vector(plot, "i(vb)")))
    if waves["time"].size < 2:
        raise MeasureError(f"{path}: the transient has fewer than two points")
    return waves


def load_result(waves, vdd, code):
    time = waves["time"]
    middle = vdd / 2
    try:
        release = crossing_time(time, waves["rst_n"], middle, rising=True)
        load = crossing_time(time, waves["load"], middle, rising=True, after=release)
        taken = crossing_time(time, waves["clk"], middle, rising=True, after=load)
    except MeasureError as error:
        raise MeasureError(f"no reset release, load and clock edge in that order: {error}") from None

    held = code_at(waves, release, vdd)
    if held != RESET_CODE:
        raise MeasureError(f"the code at reset release is {held}, not the reset code {RESET_CODE}")
    loaded = code_at(waves, time[-1], vdd)
    if loaded != code:
        raise MeasureError(f"the code after the load is {loaded}, not the part's code {code}")

    result = {"release": release, "taken": taken, "code": loaded}
    for name in ("out_a", "out_b"):
        output = waves[name]
        settle = settle_time(time, output, taken, band=BAND)
        # The final value is only a final value if the output held it for a while.
        if time[-1] - (taken + settle) < HOLD:
            raise MeasureError(f"{name} is still moving {1e6 * HOLD:g} us before the end of the run")
        result[f"settle_{name}"] = settle
        result[f"final_{name}"] = float(output[-1])
        result[f"before_{name}"] = float(np.interp(taken, time, output))
    return result


def main():
    settings = corner_settings(os.environ)
    folder = settings["folder"]
    vdd = settings["vdd"]

    output = run_ngspice(folder, "part_code.sp", part_code_deck(settings), OP_TIMEOUT_S)
    code = printed_code(printed_values(output), "best_code", "part_code.log")
    print_points(folder)

    logic = logic_netlist(folder)
    run_ngspice(folder, "ramp.sp", ramp_deck(settings, logic, code), TRAN_TIMEOUT_S)
    result = load_result(read_waves(folder / "startup_logic.raw"), vdd, code)

    print_figure("settle_us", 1e6 * max(result["settle_out_a"], result["settle_out_b"]))
    print_figure("settle_a_us", 1e6 * result["settle_out_a"])
    print_figure("settle_b_us", 1e6 * result["settle_out_b"])
    print_figure("final_a_ua", 1e6 * result["final_out_a"])
    print_figure("final_b_ua", 1e6 * result["final_out_b"])
    print_figure("before_a_ua", 1e6 * result["before_out_a"])
    print_figure("before_b_ua", 1e6 * result["before_out_b"])
    print_figure("code_loaded", result["code"])
    print_figure("release_us", 1e6 * result["release"])
    print_figure("load_us", 1e6 * result["taken"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"startup_logic: {error}", file=sys.stderr)
        raise SystemExit(1)
