import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    MeasureError,
    best_code,
    box_ppm,
    carry_codes,
    carry_figures,
    code_distance,
    crossing_time,
    error_pct,
    read_raw,
    settle_time,
    trim_figures,
    vector,
    worst,
)

CASES = ROOT / "tests" / "cases"
NGSPICE_TIMEOUT_S = 120


# NGSPICE RUNS

def run_ngspice(deck, folder, raw=None, ascii_raw=False):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, the raw file tests cannot run")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    command = [executable, "-b"]
    if raw is not None:
        command += ["-r", raw]
    command.append(str(CASES / deck))
    environment = dict(os.environ, SPICE_ASCIIRAWFILE="1") if ascii_raw else None
    try:
        result = subprocess.run(
            command, cwd=folder, env=environment, capture_output=True, text=True,
            timeout=NGSPICE_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice timed out on {deck}")
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return folder


def plot_named(plots, prefix):
    matches = [plot for plot in plots if plot.name.startswith(prefix)]
    assert len(matches) == 1, [plot.name for plot in plots]
    return matches[0]


@pytest.fixture(scope="module")
def divider_run(tmp_path_factory):
    return run_ngspice("divider.cir", tmp_path_factory.mktemp("divider"))


@pytest.fixture(scope="module")
def append_run(tmp_path_factory):
    return run_ngspice("rc_append.cir", tmp_path_factory.mktemp("append"))


# RAW FILES FROM NGSPICE

@pytest.mark.parametrize("name", ["divider_bin.raw", "divider_ascii.raw"])
def test_divider_reads_back_half(divider_run, name):
    plots = read_raw(divider_run / name)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.name == "DC transfer characteristic"
    assert not plot.is_complex
    np.testing.assert_array_equal(plot.scale, np.arange(9) * 0.25)
    np.testing.assert_array_equal(vector(plot, "in"), plot.scale)
    np.testing.assert_allclose(vector(plot, "v(mid)"), plot.scale / 2, rtol=1e-12, atol=0)
    np.testing.assert_allclose(vector(plot, "V1#branch"), -plot.scale / 2000, rtol=1e-12, atol=0)


def test_binary_and_ascii_agree(divider_run):
    binary = read_raw(divider_run / "divider_bin.raw")[0]
    text = read_raw(divider_run / "divider_ascii.raw")[0]
    assert list(binary.variables) == list(text.variables) == ["v(v-sweep)", "v(in)", "v(mid)", "i(v1)"]
    for name in binary.variables:
        np.testing.assert_array_equal(binary.variables[name], text.variables[name])


def test_vector_name_forms(divider_run):
    plot = read_raw(divider_run / "divider_bin.raw")[0]
    current = plot.variables["i(v1)"]
    for name in ("i(v1)", "I(V1)", "v1#branch", "V1#BRANCH"):
        assert vector(plot, name) is current
    for name in ("mid", "MID", "v(mid)", "V( mid )"):
        assert vector(plot, name) is plot.variables["v(mid)"]
    assert vector(plot, "v-sweep") is plot.scale


def test_missing_vector_raises(divider_run):
    plot = read_raw(divider_run / "divider_bin.raw")[0]
    with pytest.raises(MeasureError, match="divider_bin.raw: plot .* has no vector 'out'"):
        vector(plot, "out")
    with pytest.raises(MeasureError):
        vector(plot, "i(mid)")


def test_appended_plots(append_run):
    plots = read_raw(append_run / "rc_append.raw")
    assert [plot.name for plot in plots] == [
        "DC transfer characteristic", "Transient Analysis", "AC Analysis",
    ]
    sweep, transient, ac = plots

    np.testing.assert_allclose(vector(sweep, "mid"), [0, 0.25, 0.5, 0.75, 1.0], rtol=1e-12, atol=1e-15)

    # Pulse edge at 1 us plus half its 1 ns rise, then tau = 500 ohm * 1 nF
    tau = 0.5e-6
    time, node = transient.scale, vector(transient, "v(mid)")
    assert time[0] == 0
    assert crossing_time(time, node, 0.25) == pytest.approx(1e-6 + 0.5e-9 + tau * math.log(2), rel=1e-4)
    assert node[-1] == pytest.approx(0.5 * (1 - math.exp(-(8e-6 - 1e-6) / tau)), rel=1e-4)

    assert ac.is_complex
    frequency = ac.scale
    assert not np.iscomplexobj(frequency)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e7)
    expected = 0.5 / (1 + 2j * np.pi * frequency * tau)
    np.testing.assert_allclose(vector(ac, "mid"), expected, rtol=1e-9)


@pytest.mark.parametrize("ascii_raw", [False, True])
def test_batch_raw_file(tmp_path, ascii_raw):
    run_ngspice("rc_batch.cir", tmp_path, raw="batch.raw", ascii_raw=ascii_raw)
    plots = read_raw(tmp_path / "batch.raw")
    assert len(plots) == 2
    ac = plot_named(plots, "AC Analysis")
    transient = plot_named(plots, "Transient Analysis")

    # Batch output leaves the imaginary part of the frequency scale as garbage
    frequency = ac.scale
    assert frequency.dtype == np.float64
    expected = 0.5 / (1 + 2j * np.pi * frequency * 0.5e-6)
    np.testing.assert_allclose(vector(ac, "mid"), expected, rtol=1e-9)
    np.testing.assert_allclose(vector(ac, "in"), np.ones(frequency.size), rtol=1e-12)
    assert transient.scale_name == "time"
    assert vector(transient, "mid")[-1] == pytest.approx(0.5, rel=1e-4)


# DAMAGED RAW FILES

def test_missing_file_raises(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(MeasureError, match="absent.raw.*not found"):
        read_raw(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty.raw.*empty"):
        read_raw(path)


def test_garbled_header_raises(divider_run, tmp_path):
    # divider_bin.raw from divider.cir with its "No. Variables: 4" line XORed byte by byte with 0x5a
    data = (divider_run / "divider_bin.raw").read_bytes()
    line = b"No. Variables: 4"
    assert data.count(line) == 1
    path = tmp_path / "divider_garbled.raw"
    path.write_bytes(data.replace(line, bytes(byte ^ 0x5A for byte in line)))
    with pytest.raises(MeasureError, match="divider_garbled.raw: line 6: unknown header line"):
        read_raw(path)


def test_truncated_binary_raises(divider_run, tmp_path):
    # divider_bin.raw from divider.cir with its last 40 bytes cut
    path = tmp_path / "divider_truncated.raw"
    path.write_bytes((divider_run / "divider_bin.raw").read_bytes()[:-40])
    with pytest.raises(MeasureError, match="divider_truncated.raw: truncated.*9 points"):
        read_raw(path)


def test_truncated_ascii_raises(divider_run, tmp_path):
    # divider_ascii.raw from divider.cir with its last 12 lines cut, inside point 6
    lines = (divider_run / "divider_ascii.raw").read_text().splitlines(keepends=True)
    path = tmp_path / "divider_ascii_truncated.raw"
    path.write_text("".join(lines[:-12]))
    with pytest.raises(MeasureError, match="divider_ascii_truncated.raw: truncated.*holds 6"):
        read_raw(path)


def test_bad_number_raises(divider_run, tmp_path):
    text = (divider_run / "divider_ascii.raw").read_text()
    assert "\t1.250000000000000e-01\n" in text
    path = tmp_path / "bad_number.raw"
    path.write_text(text.replace("\t1.250000000000000e-01\n", "\t1.25000000000000O0e-01\n", 1))
    with pytest.raises(MeasureError, match="bad_number.raw.*cannot parse '1.25000000000000O0e-01'"):
        read_raw(path)


def test_short_plot_header_raises(divider_run, tmp_path):
    text = (divider_run / "divider_ascii.raw").read_text()
    path = tmp_path / "no_points.raw"
    path.write_text(text.replace("No. Points: 9\n", ""))
    with pytest.raises(MeasureError, match="no_points.raw.*no 'No. Points' line"):
        read_raw(path)


def test_extra_point_raises(divider_run, tmp_path):
    text = (divider_run / "divider_ascii.raw").read_text()
    path = tmp_path / "extra_point.raw"
    path.write_text(text + " 9\t2.25\n\t2.25\n\t1.125\n\t-1.125e-03\n")
    with pytest.raises(MeasureError, match="extra_point.raw.*unknown header line"):
        read_raw(path)


def test_zero_points_raise(divider_run, tmp_path):
    # both files from divider.cir with "No. Points: 9" set to 0 and the values cut, as an interrupted run leaves them
    binary = (divider_run / "divider_bin.raw").read_bytes()
    text = (divider_run / "divider_ascii.raw").read_text()
    (tmp_path / "zero_bin.raw").write_bytes(binary[:binary.index(b"Binary:\n") + 8].replace(b"No. Points: 9", b"No. Points: 0"))
    (tmp_path / "zero_ascii.raw").write_text(text[:text.index("Values:\n") + 8].replace("No. Points: 9", "No. Points: 0"))
    for name in ("zero_bin.raw", "zero_ascii.raw"):
        with pytest.raises(MeasureError, match=f"{name}: line 8: .* declares no points"):
            read_raw(tmp_path / name)


# Damage cut or added to divider_bin.raw, each of which spicelib 1.6.4 reads without an error
DAMAGE = [
    ("second_plot_cut", lambda data: data + data[:data.index(b"Binary:")], "truncated, plot .* ends before its data"),
    ("header_after_last_plot", lambda data: data + b"Title: x\nDate: y\n", "truncated, the header from line 14"),
    ("bytes_after_data", lambda data: data + bytes(16), "line 14: unknown header line"),
    ("points_understated", lambda data: data.replace(b"No. Points: 9", b"No. Points: 8"), "line 14: .*garbled header"),
    ("variable_missing", lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"), "line 13: bad variable line 'Binary:'"),
    ("variable_index", lambda data: data.replace(b"\t3\ti(v1)", b"\t7\ti(v1)"), "line 12: bad variable line"),
    ("date_garbled", lambda data: data.replace(b"Date:", b"D\xe1te:"), "line 2: .*garbled header"),
    ("flags_garbled", lambda data: data.replace(b"Flags: real", b"Flags: rXal"), "line 5: unknown flag 'rxal'"),
]


@pytest.mark.parametrize("name, damage, message", DAMAGE, ids=[case[0] for case in DAMAGE])
def test_damaged_file_raises(divider_run, tmp_path, name, damage, message):
    path = tmp_path / f"{name}.raw"
    path.write_bytes(damage((divider_run / "divider_bin.raw").read_bytes()))
    with pytest.raises(MeasureError, match=f"{name}.raw: {message}"):
        read_raw(path)


# BOX TEMPERATURE COEFFICIENT

TEMPERATURE = np.linspace(-40.0, 85.0, 126)


def test_box_ppm_ptat_ramp():
    # I = I0 (1 + a (T - 27)): max - min = I0 a 125, the 27 C current is I0, so the box is a * 1e6
    current = 20e-6 * (1 + 2.5e-4 * (TEMPERATURE - 27))
    assert box_ppm(TEMPERATURE, current) == pytest.approx(250.0, rel=1e-9)


def test_box_ppm_interpolates_27c():
    coarse = np.linspace(-40.0, 85.0, 26)
    assert 27.0 not in coarse
    current = 20e-6 * (1 + 2.5e-4 * (coarse - 27))
    assert box_ppm(coarse, current) == pytest.approx(250.0, rel=1e-9)
    assert box_ppm(coarse[::-1], current[::-1]) == pytest.approx(250.0, rel=1e-9)


def test_box_ppm_sign_and_reference():
    current = 20e-6 * (1 + 2.5e-4 * (TEMPERATURE - 27))
    assert box_ppm(TEMPERATURE, -current) == pytest.approx(250.0, rel=1e-9)
    # Box of 20e-6 * 2.5e-4 * 125 = 625 nA over 125 C against 25 uA
    assert box_ppm(TEMPERATURE, current, reference=25e-6) == pytest.approx(200.0, rel=1e-9)


def test_box_ppm_parabola_vertex_inside():
    # I = I0 (1 - b (T - 20)^2) with b = 1e-5: max I0 at 20 C, min at 85 C (65 C away),
    # the 27 C current is I0 (1 - 49e-5), so the box is 0.04225 / (0.99951 * 125) * 1e6
    current = 20e-6 * (1 - 1e-5 * (TEMPERATURE - 20) ** 2)
    assert box_ppm(TEMPERATURE, current) == pytest.approx(0.04225 / (0.99951 * 125) * 1e6, rel=1e-9)


def test_box_ppm_parabola_vertex_at_end():
    # Vertex at -40 C: max I0 there, min I0 (1 - 0.15625) at 85 C, 27 C current I0 (1 - 0.04489)
    current = 20e-6 * (1 - 1e-5 * (TEMPERATURE + 40) ** 2)
    assert box_ppm(TEMPERATURE, current) == pytest.approx(0.15625 / (0.95511 * 125) * 1e6, rel=1e-9)


def test_box_ppm_refuses_bad_input():
    current = np.full(TEMPERATURE.size, 20e-6)
    with pytest.raises(MeasureError, match="outside the data"):
        box_ppm(np.linspace(30.0, 85.0, 12), np.full(12, 20e-6))
    with pytest.raises(MeasureError, match="NaN"):
        box_ppm(TEMPERATURE, np.where(TEMPERATURE == 0, np.nan, current))
    with pytest.raises(MeasureError, match="lengths differ"):
        box_ppm(TEMPERATURE, current[1:])
    with pytest.raises(MeasureError, match="empty"):
        box_ppm([], [])
    with pytest.raises(MeasureError, match="ambiguous"):
        box_ppm(np.concatenate((TEMPERATURE, TEMPERATURE)), np.concatenate((current, current * 1.01)))
    with pytest.raises(MeasureError, match="zero"):
        box_ppm(TEMPERATURE, current, reference=0.0)


# ERRORS AND WORST CASE

def test_worst_picks_signed_value():
    assert worst([1, 2, -3]) == (2, -3.0)
    assert worst([-3, 2, 1]) == (0, -3.0)
    assert worst([1, -3, 2.5], key=lambda value: value) == (2, 2.5)
    assert worst([2.5, -3, 1], key=lambda value: value) == (0, 2.5)


def test_worst_ties_take_first():
    assert worst([3, -3]) == (0, 3.0)
    assert worst([-3, 3]) == (0, -3.0)


def test_worst_refuses_nan_and_empty():
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])
    with pytest.raises(MeasureError):
        worst([])


def test_error_pct_both_sides():
    assert error_pct([19.8, 20.5, 19.6], 20.0) == (pytest.approx(2.5, rel=1e-12), 1)
    assert error_pct([20.4, 19.5, 20.2], 20.0) == (pytest.approx(2.5, rel=1e-12), 1)
    assert error_pct([19.5, 20.2, 20.6], 20.0) == (pytest.approx(3.0, rel=1e-12), 2)
    assert error_pct([20.6, 20.2, 19.5], 20.0) == (pytest.approx(3.0, rel=1e-12), 0)


def test_error_pct_refuses_bad_input():
    with pytest.raises(MeasureError, match="zero"):
        error_pct([1.0, 2.0], 0.0)
    with pytest.raises(MeasureError, match="NaN"):
        error_pct([20.0, np.nan], 20.0)
    with pytest.raises(MeasureError, match="empty"):
        error_pct([], 20.0)


# CROSSING TIME

RAMP_TIME = np.arange(11.0)


def test_crossing_on_ramp():
    assert crossing_time(RAMP_TIME, 0.1 * RAMP_TIME, 0.35) == pytest.approx(3.5, rel=1e-12)
    assert crossing_time(RAMP_TIME, 0.1 * RAMP_TIME, 0.35, after=3.2) == pytest.approx(3.5, rel=1e-12)
    with pytest.raises(MeasureError, match="never crosses"):
        crossing_time(RAMP_TIME, 0.1 * RAMP_TIME, 0.35, after=3.6)


def test_falling_edge_asked_as_rising():
    falling = 1 - 0.1 * RAMP_TIME
    with pytest.raises(MeasureError, match="never crosses 0.35 rising"):
        crossing_time(RAMP_TIME, falling, 0.35)
    assert crossing_time(RAMP_TIME, falling, 0.35, rising=False) == pytest.approx(6.5, rel=1e-12)


def test_crossing_picks_the_asked_edge():
    time = np.arange(6.0)
    pulse = np.array([0, 0, 1, 1, 0, 0.0])
    assert crossing_time(time, pulse, 0.25) == pytest.approx(1.25, rel=1e-12)
    assert crossing_time(time, pulse, 0.25, rising=False) == pytest.approx(3.75, rel=1e-12)
    with pytest.raises(MeasureError):
        crossing_time(time, pulse, 0.25, after=2.0)


def test_crossing_never_triggers():
    with pytest.raises(MeasureError, match="never crosses"):
        crossing_time(RAMP_TIME, np.full(RAMP_TIME.size, 0.2), 0.5)
    with pytest.raises(MeasureError, match="never crosses"):
        crossing_time(RAMP_TIME, np.full(RAMP_TIME.size, 0.2), 0.5, rising=False)


# SETTLING TIME

def test_settle_first_order():
    tau = 2e-6
    time = np.linspace(0, 12 * tau, 24001)
    rise = 1 - np.exp(-time / tau)
    assert settle_time(time, rise, 0.0, final=1.0) == pytest.approx(tau * math.log(100), rel=0.01)
    assert settle_time(time, rise, 0.0) == pytest.approx(tau * math.log(100), rel=0.01)
    assert settle_time(time, rise, 0.0, band=0.001) == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settle_from_delayed_step():
    tau, delay = 1e-6, 3e-6
    time = np.linspace(0, 15e-6, 15001)
    step = np.where(time < delay, 0.0, 1 - np.exp(-(time - delay) / tau))
    assert settle_time(time, step, delay, final=1.0) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_falling_from_above():
    tau = 1e-6
    time = np.linspace(0, 10e-6, 10001)
    fall = 1 + np.exp(-time / tau)
    assert settle_time(time, fall, 0.0, final=1.0) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_never_settles():
    time = np.linspace(0, 10.0, 1001)
    with pytest.raises(MeasureError, match="still outside"):
        settle_time(time, 0.09 * time, 0.0, final=1.0)
    ringing = 1 + 0.5 * np.sin(2 * np.pi * time + 0.3)
    with pytest.raises(MeasureError):
        settle_time(time, ringing, 0.0)


def test_settle_refuses_bad_input():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError, match="outside the data"):
        settle_time(time, np.ones(11), 2.0)
    with pytest.raises(MeasureError, match="positive"):
        settle_time(time, -np.ones(11), 0.0)
    with pytest.raises(MeasureError, match="positive"):
        settle_time(time, np.ones(11), 0.0, final=0.0)
    with pytest.raises(MeasureError, match="lengths differ"):
        settle_time(time, np.ones(10), 0.0)


# TRIM

def linear_dac():
    codes = np.arange(64)
    currents = 16e-6 + 0.1e-6 * codes
    currents[codes >= 40] += 0.3e-6
    return codes, currents


def test_trim_figures_shuffled():
    # Range 16.0 to 22.6 uA, centre 19.3 uA: half range 3.3 uA, planted step 0.4 uA between codes 39 and 40
    codes, currents = linear_dac()
    order = np.random.default_rng(7).permutation(codes.size)
    figures = trim_figures(codes[order], currents[order])
    assert figures.span_pct == pytest.approx(3.3 / 19.3 * 100, rel=1e-9)
    assert figures.step_max_pct == pytest.approx(0.4 / 19.3 * 100, rel=1e-9)
    assert figures.step_code == 39


def test_trim_figures_descending_dac():
    codes, currents = linear_dac()
    figures = trim_figures(codes, currents[::-1].copy())
    assert figures.span_pct == pytest.approx(3.3 / 19.3 * 100, rel=1e-9)
    assert figures.step_max_pct == pytest.approx(0.4 / 19.3 * 100, rel=1e-9)
    assert figures.step_code == 23


def test_trim_figures_missing_code():
    codes, currents = linear_dac()
    keep = codes != 17
    with pytest.raises(MeasureError, match="code 17 is missing"):
        trim_figures(codes[keep], currents[keep])
    with pytest.raises(MeasureError, match="code 0 is missing"):
        trim_figures(codes[1:], currents[1:])
    with pytest.raises(MeasureError, match="start at 0"):
        trim_figures(codes - 1, currents)
    with pytest.raises(MeasureError, match="more than once"):
        trim_figures(np.append(codes, 5), np.append(currents, 16.5e-6))
    with pytest.raises(MeasureError, match="integers"):
        trim_figures(codes + 0.5, currents)


def binary_dac(bits=7):
    """Each bit k a weight of 2^k steps of 0.05 uA, but bit 5 is 0.3 uA heavy, so the step from 31 to 32
    is 0.35 uA, and every code c whose lower five bits are all ones steps by the same amount."""
    codes = np.arange(2 ** bits)
    weights = 0.05e-6 * 2.0 ** np.arange(bits)
    weights[5] += 0.3e-6
    currents = 16e-6 + np.array([sum(weights[k] for k in range(bits) if code >> k & 1) for code in codes])
    return codes, currents


def test_carry_codes():
    assert carry_codes(3) == [0, 1, 2, 3, 4, 7]
    assert carry_codes(7) == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]


def test_carry_figures_agree_with_every_code():
    # 0.05 uA a step, 0.35 uA at 31 to 32 (and at 95 to 96, the same kind): range 16.0 to 22.65 uA
    codes, currents = binary_dac()
    every = trim_figures(codes, currents)
    keep = np.isin(codes, carry_codes(7))
    order = np.random.default_rng(3).permutation(int(keep.sum()))
    carries = carry_figures(codes[keep][order], currents[keep][order])
    assert carries.span_pct == pytest.approx(every.span_pct, rel=1e-12)
    assert carries.step_max_pct == pytest.approx(0.35 / 19.325 * 100, rel=1e-9)
    assert carries.step_max_pct == pytest.approx(every.step_max_pct, rel=1e-12)
    assert carries.step_code == 31


def test_carry_figures_descending_and_heavy_bit_0():
    codes, currents = binary_dac()
    currents = currents[::-1].copy()
    currents[1] = currents[0] - 0.6e-6
    keep = np.isin(codes, carry_codes(7))
    assert carry_figures(codes[keep], currents[keep]).step_code == 0


def test_carry_figures_refuses_other_codes():
    codes, currents = binary_dac()
    keep = np.isin(codes, carry_codes(7))
    with pytest.raises(MeasureError, match="code 15 is missing"):
        carry_figures(codes[keep & (codes != 15)], currents[keep & (codes != 15)])
    with pytest.raises(MeasureError, match="code 5 is not a carry"):
        carry_figures(codes[keep | (codes == 5)], currents[keep | (codes == 5)])
    with pytest.raises(MeasureError, match="the last code, 64, is not"):
        carry_figures(codes[keep & (codes != 127)], currents[keep & (codes != 127)])
    with pytest.raises(MeasureError, match="more than once"):
        carry_figures(np.append(codes[keep], 7), np.append(currents[keep], 17e-6))


def test_best_code():
    codes, currents = linear_dac()
    assert best_code(codes, currents, 18.04e-6) == 20
    assert best_code(codes, currents, 18.06e-6) == 21
    assert best_code(codes, currents, 20.0e-6) == 39
    assert best_code([1, 0], [2.0, 1.0], 1.5) == 0
    assert best_code([0, 1, 2], [1.0, 2.0, 3.0], 2.5) == 1


def test_code_distance():
    assert code_distance(5, 3) == 2
    assert code_distance(3, 5) == 2
    assert code_distance(np.int64(7), 7) == 0
    with pytest.raises(MeasureError):
        code_distance(2.5, 3)
    with pytest.raises(MeasureError):
        code_distance(True, 3)
