import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import startup_logic  # noqa: E402

VDD = 1.8
TAKEN = 47.5e-6
TAU = 1e-6


def step(time, rise, fall=None):
    high = time >= rise
    if fall is not None:
        high &= time < fall
    return np.where(high, VDD, 0.0)


def ramp_waves(code=118, held=0b1000000, before=17.66e-6, final=20.0e-6, drift=0.0):
    time = np.arange(0.0, startup_logic.STOP + 1e-9, 50e-9)
    waves = {
        "time": time,
        "vdd": VDD * np.clip(time / startup_logic.RAMP, 0.0, 1.0),
        "clk": np.where((time - startup_logic.CLOCK_DELAY) % startup_logic.CLOCK_PERIOD
                        < startup_logic.CLOCK_PERIOD / 2, VDD, 0.0),
        "rst_n": step(time, startup_logic.RESET_END),
        "load": step(time, startup_logic.LOAD_RISE, startup_logic.LOAD_FALL),
    }
    waves["clk"][time < startup_logic.CLOCK_DELAY] = 0.0
    for bit in range(7):
        waves[f"code_out{bit}"] = np.where(time < TAKEN, held >> bit & 1, code >> bit & 1) * waves["vdd"]
    settled = final + (before - final) * np.exp(-np.clip(time - TAKEN, 0.0, None) / TAU)
    output = np.where(time < TAKEN, before, settled) + drift * time
    waves["out_a"] = output
    waves["out_b"] = output.copy()
    return waves


def test_settle_from_the_load_edge():
    result = startup_logic.load_result(ramp_waves(), VDD, 118)
    assert result["taken"] == pytest.approx(TAKEN, abs=60e-9)
    expected = TAU * np.log((20.0 - 17.66) / (0.01 * 20.0))
    assert result["settle_out_a"] == pytest.approx(expected, abs=0.1e-6)
    assert result["settle_out_b"] == pytest.approx(expected, abs=0.1e-6)
    assert result["final_out_a"] == pytest.approx(20.0e-6, rel=1e-6)
    assert result["before_out_a"] == pytest.approx(17.66e-6, rel=1e-2)


def test_output_already_in_band_settles_at_once():
    result = startup_logic.load_result(ramp_waves(code=66, before=19.94e-6), VDD, 66)
    assert result["settle_out_a"] == 0.0


def test_code_other_than_reset_code_at_release_fails():
    with pytest.raises(MeasureError, match="not the reset code 64"):
        startup_logic.load_result(ramp_waves(held=0), VDD, 118)


def test_code_not_loaded_fails():
    with pytest.raises(MeasureError, match="not the part's code 117"):
        startup_logic.load_result(ramp_waves(code=118), VDD, 117)


def test_output_still_moving_fails():
    with pytest.raises(MeasureError, match="out_a is still moving"):
        startup_logic.load_result(ramp_waves(drift=2e-2), VDD, 118)


def test_missing_load_fails():
    waves = ramp_waves()
    waves["load"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no reset release, load and clock edge"):
        startup_logic.load_result(waves, VDD, 118)


def deck_settings(tmp_path):
    return {
        "folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
        "corner": "ss_cold", "kit": tmp_path / "kit.spice", "vdd": 1.71, "temp": -40.0,
    }


def test_ramp_deck_loads_the_code_after_reset(tmp_path):
    deck = startup_logic.ramp_deck(deck_settings(tmp_path), tmp_path / "iref_trim_logic.spice", 0b1110101)
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("tran")] == [
        f"tran 10n 200u 0 {startup_logic.MAX_STEP:g} uic"]
    assert "Vcode_in0 code_in0 0 {vdd}" in lines
    assert "Vcode_in1 code_in1 0 0" in lines
    assert "Vcode_in5 code_in5 0 {vdd}" in lines
    assert "Vcode_in6 code_in6 0 {vdd}" in lines
    assert "Vsupply supply 0 PWL(0 0 30u {vdd})" in lines
    assert "set num_threads=1" in lines
    assert f".include {tmp_path / 'iref_trim_logic.spice'}" in lines


def test_part_code_deck_trims_at_27_c_and_1v8(tmp_path):
    deck = startup_logic.part_code_deck(deck_settings(tmp_path))
    lines = deck.splitlines()
    assert "Vsupply supply 0 1.8" in lines
    assert "option temp = 27" in lines
    assert "set num_threads=1" in lines
    assert not [line for line in lines if line.split()[:1] == ["tran"]]
