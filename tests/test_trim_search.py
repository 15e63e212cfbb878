import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, error_pct  # noqa: E402
from measure import trim_search  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def pins_for(code, high=VDD, low=0.0):
    return {f"code_out{bit}": high if code >> bit & 1 else low for bit in range(7)}


# CODE PINS

@pytest.mark.parametrize("code", [0, 1, 3, 63, 64, 96, 127])
def test_code_from_pins(code):
    assert trim_search.code_from_pins(pins_for(code), VDD) == code


def test_pin_names_set_the_weights():
    lsb_first = pins_for(0b0000011)
    msb_first = dict(reversed(list(lsb_first.items())))
    assert list(msb_first)[0] == "code_out6"
    assert trim_search.code_from_pins(lsb_first, VDD) == 3
    assert trim_search.code_from_pins(msb_first, VDD) == 3
    assert trim_search.code_from_pins(pins_for(0b1100000), VDD) == 96


def test_thresholds_are_inclusive():
    pins = pins_for(0, low=0.3 * VDD)
    pins["code_out4"] = 0.7 * VDD
    assert trim_search.code_from_pins(pins, VDD) == 16


@pytest.mark.parametrize("voltage", [0.31 * VDD, 0.5 * VDD, 0.69 * VDD])
def test_pin_between_thresholds_fails(voltage):
    pins = pins_for(0b1010101)
    pins["code_out2"] = voltage
    with pytest.raises(MeasureError, match="code_out2 .* the bit is unknown"):
        trim_search.code_from_pins(pins, VDD)


@pytest.mark.parametrize("pins", [
    {f"code_out{bit}": 0.0 for bit in range(6)},
    {**{f"code_out{bit}": 0.0 for bit in range(7)}, "code_out7": 0.0},
    {**{f"code_out{bit}": 0.0 for bit in range(1, 7)}, "code0": 0.0},
])
def test_wrong_pin_set_fails(pins):
    with pytest.raises(MeasureError, match="code pins must be exactly"):
        trim_search.code_from_pins(pins, VDD)


# LOGS AND PRINTED VALUES

def test_clean_log_gives_best_code():
    text = (CASES / "trim_search_best_code.log").read_text()
    trim_search.check_log(text, "best_code.log")
    values = trim_search.printed_values(text)
    assert trim_search.printed_code(values, "best_code", "best_code.log") == 31


@pytest.mark.parametrize("name, message", [
    ("trim_search_unknown_subckt.log", "unknown subckt"),
    ("trim_search_cosim_mismatch.log", "mismatched XSPICE/co-simulator"),
])
def test_error_line_fails(name, message):
    text = (CASES / name).read_text()
    with pytest.raises(MeasureError, match=f"ngspice reported an error on line \\d+: .*{message}"):
        trim_search.check_log(text, name)


def test_missing_value_fails():
    values = trim_search.printed_values("best_out_a_ua = 19.97\n")
    with pytest.raises(MeasureError, match="no value of best_code was printed"):
        trim_search.printed_code(values, "best_code", "best_code.log")


@pytest.mark.parametrize("text", ["best_code = 128", "best_code = -1", "best_code = 31.5", "best_code = nan",
                                  "best_code = low"])
def test_bad_code_fails(text):
    values = trim_search.printed_values(text)
    with pytest.raises(MeasureError, match="best_code"):
        trim_search.printed_code(values, "best_code", "best_code.log")


def test_missing_setting_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        trim_search.corner_settings({})


# WAVEFORMS

def waves_for(code=31, done_at=142.5e-6, out_a=19.97e-6, out_b=20.05e-6, pin=None):
    time = np.linspace(0, trim_search.STOP, 4301)

    def step(rise, fall=None):
        high = time >= rise
        if fall is not None:
            high &= time < fall
        return np.where(high, VDD, 0.0)

    waves = {
        "time": time,
        "start": step(trim_search.START_RISE, trim_search.START_FALL),
        "test_mode": step(0.0, trim_search.TEST_END),
        "done": step(done_at) if done_at is not None else np.zeros_like(time),
        "out_a": np.full_like(time, out_a),
        "out_b": np.full_like(time, out_b),
    }
    for name, voltage in pins_for(code).items():
        waves[name] = np.full_like(time, voltage)
    if pin is not None:
        waves["code_out1"] = np.full_like(time, pin)
    return waves


def test_search_result():
    result = trim_search.search_result(waves_for(), VDD)
    assert result["code_found"] == 31
    assert result["search_us"] == pytest.approx(122.5, abs=0.1)
    assert result["out_a"] == pytest.approx(19.97e-6)
    assert result["out_b"] == pytest.approx(20.05e-6)
    worst, index = error_pct([result["out_a"], result["out_b"]], trim_search.TARGET)
    assert worst == pytest.approx(0.25)
    assert index == 1


def test_done_never_rising_fails():
    with pytest.raises(MeasureError, match="done never rose"):
        trim_search.search_result(waves_for(done_at=None), VDD)


def test_done_after_test_mode_fails():
    with pytest.raises(MeasureError, match="after test mode ended"):
        trim_search.search_result(waves_for(done_at=trim_search.TEST_END + 5e-6), VDD)


def test_unknown_bit_at_the_end_fails():
    with pytest.raises(MeasureError, match="code_out1 .* unknown"):
        trim_search.search_result(waves_for(pin=0.5 * VDD), VDD)


def test_moving_output_fails():
    waves = waves_for()
    waves["out_b"] = 20e-6 + 5e-9 * (waves["time"] * 1e6 - 200)
    with pytest.raises(MeasureError, match="out_b is still moving"):
        trim_search.search_result(waves, VDD)


def test_average_outside_the_data_fails():
    time = np.linspace(0, 1e-6, 101)
    assert trim_search.average(time, np.full_like(time, 2.0), 0.2e-6, 0.8e-6) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="outside the transient"):
        trim_search.average(time, time, 0.5e-6, 1.5e-6)


def test_trial_lines_mark_an_unknown_decision():
    row = {"bit": 0, "code": 31, "out_a_ua": 19.93, "pin_release_v": 0.661, "pin_latch_v": 0.654}
    lines = trim_search.trial_lines([{**row, "decision_v": 0.0}, {**row, "decision_v": 0.9}], VDD)
    assert lines[1].endswith("  0")
    assert lines[2].endswith("unknown (0.900 V)")


# DECKS

def deck_settings(tmp_path):
    return {
        "folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
        "corner": "tt", "kit": tmp_path / "kit.spice", "vdd": VDD, "temp": 27.0,
    }


ANALYSES = ("op", "tran", "dc", "ac", "noise", "tf", "pz", "sens")


def analyses(deck):
    words = [line.split()[0].lower() for line in deck.splitlines() if line.strip()]
    return [word for word in words if word.lstrip(".") in ANALYSES]


def test_search_deck_runs_one_transient(tmp_path):
    deck = trim_search.search_deck(deck_settings(tmp_path), tmp_path / "iref_trim_logic.spice")
    assert analyses(deck) == ["tran"]
    assert "set num_threads=1" in deck
    assert f".include {tmp_path / 'iref_trim_logic.spice'}" in deck


def test_best_code_deck_holds_the_code(tmp_path):
    deck = trim_search.best_code_deck(deck_settings(tmp_path))
    for name in ("held_code.spice", "code_select.spice", "best_code.inc"):
        assert f".include {ROOT / 'benches' / name}" in deck
    assert "set num_threads=1" in deck
    assert "tran" not in analyses(deck)


def test_logic_netlist_names_a_relative_image(tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "ip").mkdir(parents=True)
    (project / "build" / "rtl").mkdir(parents=True)
    image = project / "build" / "rtl" / "iref_trim_cosim.vvp"
    image.write_text("image\n")
    source = (ROOT / "ip" / "iref_trim_logic.spice").read_text()
    (project / "ip" / "iref_trim_logic.spice").write_text(source)
    monkeypatch.setattr(trim_search, "ROOT", project)
    run = tmp_path / "Run"
    run.mkdir()

    logic = trim_search.logic_netlist(run)
    text = logic.read_text()
    assert "$ROOT" not in text
    assert 'sim_args=["./build/rtl/iref_trim_cosim.vvp"]' in text
    assert (run / "build" / "rtl" / "iref_trim_cosim.vvp").resolve() == image.resolve()


def test_logic_netlist_without_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_search, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="trim logic image .* not found"):
        trim_search.logic_netlist(tmp_path)


# SAMPLING EDGES

LOGIC_DELAY = 3e-9
FIRST_TRIAL = 22.5e-6
BIT_PERIOD = 4 * trim_search.CLOCK_PERIOD
ANSWERS = [0, 1, 1, 1, 1, 0, 1]


def digital(time, changes, initial=0.0):
    points = [(0.0, initial)]
    level = initial
    for instant, new in changes:
        points += [(instant, level), (instant + trim_search.EDGE, new)]
        level = new
    points.append((time[-1], level))
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


def search_waves(live_bit=None):
    # Clock and phase outputs as the logic drives them, the latch closing half a clock before
    # each sampling edge. The live bit's decision is still swinging through mid-rail at its edge.
    time = np.arange(0.0, 180e-6, 2.5e-9)
    period = trim_search.CLOCK_PERIOD
    clock = []
    for cycle in range(36):
        rise = trim_search.CLOCK_DELAY + cycle * period
        clock += [(rise, VDD), (rise + period / 2, 0.0)]
    reset, latch, decision = [], [], []
    level = 0.0
    for index, answer in enumerate(ANSWERS):
        trial = FIRST_TRIAL + index * BIT_PERIOD + LOGIC_DELAY
        reset += [(trial + 2 * period, 0.0), (trial + 4 * period, VDD)]
        latch += [(trial + 3 * period, VDD), (trial + 3.5 * period, 0.0)]
        if index == live_bit:
            decision += [(trial + 4 * period - 1e-6, level)]
        else:
            decision += [(trial + 3 * period + 0.5e-6, level)]
        level = VDD * answer
        decision[-1] = (decision[-1][0], level)
    waves = {
        "time": time,
        "clk": digital(time, clock),
        "start": digital(time, [(trim_search.START_RISE, VDD), (trim_search.START_FALL, 0.0)]),
        "reset": digital(time, reset, initial=VDD),
        "latch": digital(time, latch),
        "decision": digital(time, decision),
    }
    if live_bit is not None:
        edge = FIRST_TRIAL + (live_bit + 1) * BIT_PERIOD
        ramp = (time > edge - 1e-6) & (time < edge + 1e-6)
        low = VDD * ANSWERS[live_bit - 1] if live_bit else 0.0
        waves["decision"][ramp] = low + (VDD * ANSWERS[live_bit] - low) * (time[ramp] - edge + 1e-6) / 2e-6
    return waves


def test_sampling_edges_are_the_edges_that_raise_reset():
    phases = trim_search.search_phases(search_waves(), VDD)
    assert [phase["bit"] for phase in phases] == [6, 5, 4, 3, 2, 1, 0]
    for index, phase in enumerate(phases):
        edge = FIRST_TRIAL + (index + 1) * BIT_PERIOD + trim_search.EDGE / 2
        assert phase["sampled"] == pytest.approx(edge, abs=1e-9)
        assert phase["sampled"] - phase["latch_fall"] == pytest.approx(trim_search.CLOCK_PERIOD / 2, abs=10e-9)


def test_clean_decisions_pass():
    levels = trim_search.check_decisions(search_waves(), VDD)
    assert levels == pytest.approx([VDD * answer for answer in ANSWERS], abs=1e-6)


@pytest.mark.parametrize("bit_index", [1, 6])
def test_decision_crossing_mid_rail_at_a_sampling_edge_fails(bit_index):
    waves = search_waves(live_bit=bit_index)
    bit = 6 - bit_index
    with pytest.raises(MeasureError, match=f"decision at the sampling edge of bit {bit} .* unknown"):
        trim_search.check_decisions(waves, VDD)


@pytest.mark.parametrize("name", ["decision", "clk", "latch"])
def test_missing_trace_fails(name):
    waves = search_waves()
    del waves[name]
    with pytest.raises(MeasureError, match=f"hold no {name}"):
        trim_search.check_decisions(waves, VDD)


@pytest.mark.parametrize("garble", ["short", "nan", "text"])
def test_garbled_decision_fails(garble):
    waves = search_waves()
    if garble == "short":
        waves["decision"] = waves["decision"][:-10]
    elif garble == "nan":
        waves["decision"][100] = np.nan
    else:
        waves["decision"] = ["low"] * waves["time"].size
    with pytest.raises(MeasureError, match="decision"):
        trim_search.check_decisions(waves, VDD)


def test_search_without_latch_pulses_fails():
    waves = search_waves()
    waves["latch"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no reset and latch pulse for bit 6"):
        trim_search.check_decisions(waves, VDD)
