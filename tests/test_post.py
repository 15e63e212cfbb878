import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import post  # noqa: E402


# ASCII RAW FILES

def write_raw(path, plots, append=False):
    """plots: list of (plotname, [(name, type, values)]), all vectors of one plot the same length."""
    with open(path, "a" if append else "w") as handle:
        for plotname, vectors in plots:
            points = len(vectors[0][2])
            handle.write("Title: post test\nDate: none\n")
            handle.write(f"Plotname: {plotname}\nFlags: real\n")
            handle.write(f"No. Variables: {len(vectors)}\nNo. Points: {points}\nVariables:\n")
            for index, (name, kind, _) in enumerate(vectors):
                handle.write(f"\t{index}\t{name}\t{kind}\n")
            handle.write("Values:\n")
            for point in range(points):
                handle.write(f" {point}")
                for _, _, values in vectors:
                    handle.write(f"\t{values[point]:.15e}\n")
                handle.write("\n")


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main([bench])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# STARTUP

def startup_plot(ramp, supply, slow_first):
    reference = ramp * 1.71 / supply
    time = np.linspace(0, reference + 150e-6, 30001)
    fast = 20e-6 * (1 - np.exp(-np.clip(time - reference, 0, None) / 5e-6))
    slow = 19e-6 * (1 - np.exp(-np.clip(time - reference, 0, None) / 8e-6))
    first, second = (slow, fast) if slow_first else (fast, slow)
    return [("Transient Analysis", [
        ("time", "time", time),
        ("i(va)", "current", first),
        ("i(vb)", "current", second),
        ("v(ramp_seconds)", "voltage", np.full_like(time, ramp)),
        ("v(final_supply)", "voltage", np.full_like(time, supply)),
    ])]


@pytest.mark.parametrize("slow_first", [False, True])
def test_startup_takes_the_slower_output_from_the_source_instant(tmp_path, monkeypatch, capsys, slow_first):
    write_raw(tmp_path / "startup.raw", startup_plot(30e-6, 1.71, slow_first))
    figures = run_post("startup", tmp_path, monkeypatch, capsys)
    assert figures["reference_us"] == pytest.approx(30.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(8.0 * math.log(100), rel=0.01)
    assert figures["final_ua"] == pytest.approx(19.0, rel=1e-3)


def test_startup_reference_scales_with_the_corner_supply(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "startup.raw", startup_plot(1e-3, 1.89, False))
    figures = run_post("startup", tmp_path, monkeypatch, capsys)
    assert figures["reference_us"] == pytest.approx(1e3 * 1.71 / 1.89, rel=1e-6)


def test_startup_output_that_never_settles_fails(tmp_path, monkeypatch, capsys):
    plots = startup_plot(30e-6, 1.71, False)
    vectors = plots[0][1]
    time = vectors[0][2]
    vectors[1] = ("i(va)", "current", 20e-6 * (1 + 0.2 * np.sin(2 * math.pi * time / 10e-6)))
    write_raw(tmp_path / "startup.raw", plots)
    with pytest.raises(SystemExit) as stop:
        run_post("startup", tmp_path, monkeypatch, capsys)
    assert stop.value.code == 1


# TRIM

def trim_plots(currents):
    return [("Operating Point", [("i(va)", "current", [current]), ("code", "voltage", [float(code)])])
            for code, current in currents]


def test_trim_span_and_largest_step(tmp_path, monkeypatch, capsys):
    unit = 0.1e-6
    currents = [(code, 17e-6 + unit * code + (0.02e-6 if code >= 32 else 0.0)) for code in range(64)]
    write_raw(tmp_path / "trim.raw", trim_plots(reversed(currents)))
    figures = run_post("trim", tmp_path, monkeypatch, capsys)
    low, high = 17e-6, 17e-6 + 63 * unit + 0.02e-6
    centre = (low + high) / 2
    assert figures["span_pct"] == pytest.approx(100 * (high - low) / 2 / centre, rel=1e-6)
    assert figures["step_max_pct"] == pytest.approx(100 * 0.12e-6 / centre, rel=1e-6)
    assert figures["step_max_code"] == 31


def test_trim_with_a_code_missing_fails(tmp_path, monkeypatch, capsys):
    currents = [(code, 17e-6 + 0.1e-6 * code) for code in range(64) if code != 40]
    write_raw(tmp_path / "trim.raw", trim_plots(currents))
    with pytest.raises(SystemExit):
        run_post("trim", tmp_path, monkeypatch, capsys)


# TRIMMED

def sweep_plot(first, second, ptat=lambda temperature: np.full_like(temperature, 1.016)):
    """Outputs over temperature as the trimmed bench writes them, with the R1 voltage over VT ln 8."""
    temperature = np.linspace(-40, 85, 6)
    return [("temperature points", [
        ("temp", "temperature", temperature),
        ("out_a", "current", first(temperature)),
        ("out_b", "current", second(temperature)),
        ("ptat", "voltage", ptat(temperature)),
    ])]


@pytest.mark.parametrize("swap", [False, True])
def test_trimmed_takes_the_worse_output(tmp_path, monkeypatch, capsys, swap):
    flat = lambda temperature: np.full_like(temperature, 20.1e-6)
    ptat = lambda temperature: 20e-6 * (1 + 40e-6 * (temperature - 27))
    first, second = (ptat, flat) if swap else (flat, ptat)
    write_raw(tmp_path / "trimmed_low.raw", sweep_plot(first, second))
    write_raw(tmp_path / "trimmed_high.raw", sweep_plot(flat, flat))
    write_raw(tmp_path / "untrimmed.raw", sweep_plot(lambda t: 1.1 * flat(t), flat))
    figures = run_post("trimmed", tmp_path, monkeypatch, capsys)
    assert figures["box_ppm"] == pytest.approx(40.0, rel=1e-6)
    worst = 100 * abs(20e-6 * (1 + 40e-6 * (-40 - 27)) - 20e-6) / 20e-6
    assert figures["error_pct"] == pytest.approx(max(0.5, worst), rel=1e-6)
    assert figures["untrimmed_pct"] == pytest.approx(100 * (1.1 * 20.1 - 20) / 20, rel=1e-6)
    sign = 1 if swap else -1
    assert math.copysign(1, figures["b_minus_a_pct"]) == sign


@pytest.mark.parametrize("swap", [False, True])
def test_trimmed_takes_the_worse_trim(tmp_path, monkeypatch, capsys, swap):
    low = lambda temperature: np.full_like(temperature, 19.9e-6)
    high = lambda temperature: np.full_like(temperature, 20.3e-6)
    first, second = (high, low) if swap else (low, high)
    write_raw(tmp_path / "trimmed_low.raw", sweep_plot(first, first))
    write_raw(tmp_path / "trimmed_high.raw", sweep_plot(second, second))
    write_raw(tmp_path / "untrimmed.raw", sweep_plot(low, low))
    figures = run_post("trimmed", tmp_path, monkeypatch, capsys)
    assert figures["error_pct"] == pytest.approx(1.5, rel=1e-6)
    assert figures["box_ppm"] == pytest.approx(0.0, abs=1e-9)


def write_trimmed(folder, output, ptat):
    for name in ("trimmed_low", "trimmed_high", "untrimmed"):
        write_raw(folder / f"{name}.raw", sweep_plot(output, output, ptat))


def test_trimmed_takes_a_balanced_sweep(tmp_path, monkeypatch, capsys):
    write_trimmed(tmp_path, lambda t: np.full_like(t, 20.1e-6), lambda t: 1.016 + 0.02 * np.sin(t))
    figures = run_post("trimmed", tmp_path, monkeypatch, capsys)
    assert figures["error_pct"] == pytest.approx(0.5, rel=1e-6)


def test_trimmed_refuses_a_point_off_the_balanced_core(tmp_path, monkeypatch, capsys):
    write_trimmed(tmp_path, lambda t: np.full_like(t, 20.1e-6), lambda t: np.where(t < -39, 1.134, 1.016))
    with pytest.raises(SystemExit) as stop:
        run_post("trimmed", tmp_path, monkeypatch, capsys)
    assert stop.value.code == 1


def test_trimmed_refuses_a_jump_between_neighbours(tmp_path, monkeypatch, capsys):
    write_trimmed(tmp_path, lambda t: np.where(t < -39, 20.46e-6, 19.97e-6), lambda t: np.full_like(t, 1.016))
    with pytest.raises(SystemExit) as stop:
        run_post("trimmed", tmp_path, monkeypatch, capsys)
    assert stop.value.code == 1


def test_trimmed_without_the_second_trim_fails(tmp_path, monkeypatch, capsys):
    flat = lambda temperature: np.full_like(temperature, 20.1e-6)
    write_raw(tmp_path / "trimmed_low.raw", sweep_plot(flat, flat))
    write_raw(tmp_path / "untrimmed.raw", sweep_plot(flat, flat))
    with pytest.raises(SystemExit):
        run_post("trimmed", tmp_path, monkeypatch, capsys)


def test_trimmed_without_its_raw_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run_post("trimmed", tmp_path, monkeypatch, capsys)


def test_trimmed_with_a_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "trimmed_low.raw").write_text("Title: post test\nPlotname: DC\nFlags: real\nNo. Variables: x\n")
    with pytest.raises(SystemExit):
        run_post("trimmed", tmp_path, monkeypatch, capsys)


# NOISE

def noise_plot(amplifier, core):
    vectors = [
        ("frequency", "frequency", [1e4]),
        ("onoise_spectrum", "voltage", [math.hypot(amplifier, core)]),
        ("onoise.m.xiref.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt", "voltage", [amplifier]),
        ("onoise.m.xiref.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf", "voltage", [0.9 * amplifier]),
        ("onoise.m.xiref.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt.id", "voltage", [0.4 * amplifier]),
        ("onoise_r.xiref.xcore.xr1_1.rbody", "voltage", [core]),
        ("onoise_r.xiref.xcore.xr1_1.rbody_thermal", "voltage", [core]),
    ]
    return [("Noise Spectral Density Curves", vectors)]


def test_noise_sums_each_block_once_and_reports_the_worse_output(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise_a.raw", noise_plot(3e-12, 4e-12))
    write_raw(tmp_path / "noise_b.raw", noise_plot(6e-12, 8e-12))
    figures = run_post("noise", tmp_path, monkeypatch, capsys)
    assert figures["density_pa"] == pytest.approx(10.0, rel=1e-6)
    assert figures["noise_a_amp_pa"] == pytest.approx(3.0, rel=1e-6)
    assert figures["noise_b_core_pa"] == pytest.approx(8.0, rel=1e-6)


def test_noise_without_a_summary_fails(tmp_path, monkeypatch, capsys):
    plot = [("Noise Spectral Density Curves", [("frequency", "frequency", [1e4]), ("onoise_spectrum", "voltage", [1e-12])])]
    write_raw(tmp_path / "noise_a.raw", plot)
    write_raw(tmp_path / "noise_b.raw", plot)
    with pytest.raises(SystemExit):
        run_post("noise", tmp_path, monkeypatch, capsys)


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit):
        post.main(["nokit"])
