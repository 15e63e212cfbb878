import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"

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


@pytest.fixture
def run_folder(tmp_path):
    """A run folder that holds the operating points of a running circuit, as every bench writes."""
    shutil.copy(CASES / "points_balanced.txt", tmp_path / "points.raw")
    return tmp_path


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main([bench])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# STARTUP

def injector_gate(time, pulses):
    """The injector's gate at 0.9 V during each (on, off) pair of instants, else at 0 V."""
    gate = np.zeros_like(time)
    for on, off in pulses:
        gate[(time >= on) & (time < off)] = 0.9
    return gate


def startup_plot(ramp, supply, slow_first, finals=(19e-6, 20e-6), pulses=None):
    reference = ramp * 1.71 / supply
    time = np.linspace(0, reference + 150e-6, 30001)
    fast = finals[1] * (1 - np.exp(-np.clip(time - reference, 0, None) / 5e-6))
    slow = finals[0] * (1 - np.exp(-np.clip(time - reference, 0, None) / 8e-6))
    first, second = (slow, fast) if slow_first else (fast, slow)
    if pulses is None:
        pulses = [(0.5 * reference, reference + 15e-6)]
    return [("Transient Analysis", [
        ("time", "time", time),
        ("i(va)", "current", first),
        ("i(vb)", "current", second),
        ("v(ramp_seconds)", "voltage", np.full_like(time, ramp)),
        ("v(final_supply)", "voltage", np.full_like(time, supply)),
        ("v(xiref.xstartup.inject)", "voltage", injector_gate(time, pulses)),
    ])]


def write_startup(folder, plots, operating):
    """The ramp's raw file and the operating point of out_a and out_b that its finals must match."""
    write_raw(folder / "startup.raw", plots)
    write_raw(folder / "startup_op.raw", [("Operating Point", [
        ("i(va)", "current", [operating[0]]),
        ("i(vb)", "current", [operating[1]]),
    ])])


@pytest.mark.parametrize("slow_first", [False, True])
def test_startup_takes_the_slower_output_from_the_source_instant(run_folder, monkeypatch, capsys, slow_first):
    operating = (19e-6, 20e-6) if slow_first else (20e-6, 19e-6)
    write_startup(run_folder, startup_plot(30e-6, 1.71, slow_first), operating)
    figures = run_post("startup", run_folder, monkeypatch, capsys)
    assert figures["reference_us"] == pytest.approx(30.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(8.0 * math.log(100), rel=0.01)
    assert figures["final_ua"] == pytest.approx(19.0, rel=1e-3)
    assert figures["final_off_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["checked_points"] == 2


def test_startup_reference_scales_with_the_corner_supply(run_folder, monkeypatch, capsys):
    write_startup(run_folder, startup_plot(1e-3, 1.89, False), (20e-6, 19e-6))
    figures = run_post("startup", run_folder, monkeypatch, capsys)
    assert figures["reference_us"] == pytest.approx(1e3 * 1.71 / 1.89, rel=1e-6)


def test_startup_output_that_never_settles_fails(run_folder, monkeypatch, capsys):
    plots = startup_plot(30e-6, 1.71, False)
    vectors = plots[0][1]
    time = vectors[0][2]
    vectors[1] = ("i(va)", "current", 20e-6 * (1 + 0.2 * np.sin(2 * math.pi * time / 10e-6)))
    write_startup(run_folder, plots, (20e-6, 19e-6))
    with pytest.raises(SystemExit) as stop:
        run_post("startup", run_folder, monkeypatch, capsys)
    assert stop.value.code == 1


@pytest.mark.parametrize("off_output", [0, 1])
@pytest.mark.parametrize("offset, passes", [(0.01, False), (0.001, True)])
def test_startup_final_against_the_operating_point(run_folder, monkeypatch, capsys, off_output, offset, passes):
    operating = [20e-6, 20e-6]
    operating[off_output] = 20e-6 / (1 + offset)
    write_startup(run_folder, startup_plot(30e-6, 1.71, False, finals=(20e-6, 20e-6)), operating)
    if passes:
        figures = run_post("startup", run_folder, monkeypatch, capsys)
        assert figures["final_off_pct"] == pytest.approx(100 * offset, rel=1e-3)
    else:
        with pytest.raises(SystemExit) as stop:
            run_post("startup", run_folder, monkeypatch, capsys)
        assert stop.value.code == 1
        assert ("i(va)" if off_output == 0 else "i(vb)") in capsys.readouterr().err


def test_startup_final_is_the_average_of_a_ringing_output(run_folder, monkeypatch, capsys):
    plots = startup_plot(30e-6, 1.71, False, finals=(20e-6, 20e-6))
    vectors = plots[0][1]
    time, output = vectors[0][2], vectors[1][2]
    ringing = np.where(np.arange(time.size) % 2 == 0, 1.003, 0.997)
    vectors[1] = ("i(va)", "current", np.where(time > 100e-6, output * ringing, output))
    write_startup(run_folder, plots, (20e-6, 20e-6))
    figures = run_post("startup", run_folder, monkeypatch, capsys)
    assert figures["final_off_pct"] == pytest.approx(0.0, abs=0.01)


def test_startup_times_the_injector_pulse(run_folder, monkeypatch, capsys):
    write_startup(run_folder, startup_plot(30e-6, 1.71, False, pulses=[(10e-6, 40e-6)]), (20e-6, 19e-6))
    figures = run_post("startup", run_folder, monkeypatch, capsys)
    assert figures["injector_on_us"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("pulses", [[], [(10e-6, 20e-6), (25e-6, 40e-6)], [(0.0, 40e-6)]])
def test_startup_with_a_chattering_or_idle_injector_fails(run_folder, monkeypatch, capsys, pulses):
    write_startup(run_folder, startup_plot(30e-6, 1.71, False, pulses=pulses), (20e-6, 19e-6))
    with pytest.raises(SystemExit) as stop:
        run_post("startup", run_folder, monkeypatch, capsys)
    assert stop.value.code == 1
    assert "injector" in capsys.readouterr().err


def test_startup_without_its_operating_point_fails(run_folder, monkeypatch, capsys):
    write_raw(run_folder / "startup.raw", startup_plot(30e-6, 1.71, False))
    with pytest.raises(SystemExit) as stop:
        run_post("startup", run_folder, monkeypatch, capsys)
    assert stop.value.code == 1


# TRIM

def trim_plots(currents, samples=0.0):
    return [("Operating Point", [("i(va)", "current", [current]), ("code", "voltage", [float(code)]),
                                 ("samples", "voltage", [samples])])
            for code, current in currents]


def test_trim_span_and_largest_step(run_folder, monkeypatch, capsys):
    unit = 0.05e-6
    currents = [(code, 17e-6 + unit * code + (0.02e-6 if code >= 64 else 0.0)) for code in range(128)]
    write_raw(run_folder / "trim.raw", trim_plots(reversed(currents)))
    figures = run_post("trim", run_folder, monkeypatch, capsys)
    low, high = 17e-6, 17e-6 + 127 * unit + 0.02e-6
    centre = (low + high) / 2
    assert figures["span_pct"] == pytest.approx(100 * (high - low) / 2 / centre, rel=1e-4)
    assert figures["step_max_pct"] == pytest.approx(100 * 0.07e-6 / centre, rel=1e-4)
    assert figures["step_max_code"] == 63
    assert figures["last_code_ua"] == pytest.approx(1e6 * high, rel=1e-4)


def test_trim_over_a_sample_takes_the_carries(run_folder, monkeypatch, capsys):
    # Bit 4 is 0.03 uA heavy, so the step from 15 to 16 is 0.08 uA and from 31 to 32 is 0.02 uA
    unit = 0.05e-6
    weights = [unit * 2 ** bit + (0.03e-6 if bit == 4 else 0.0) for bit in range(7)]
    codes = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]
    currents = [(code, 17e-6 + sum(w for bit, w in enumerate(weights) if code >> bit & 1)) for code in codes]
    write_raw(run_folder / "trim.raw", trim_plots(currents, samples=1.0))
    figures = run_post("trim", run_folder, monkeypatch, capsys)
    centre = 17e-6 + sum(weights) / 2
    assert figures["step_max_pct"] == pytest.approx(100 * 0.08e-6 / centre, rel=1e-4)
    assert figures["step_max_code"] == 15


def test_trim_with_a_code_missing_fails(run_folder, monkeypatch, capsys):
    currents = [(code, 17e-6 + 0.05e-6 * code) for code in range(128) if code != 40]
    write_raw(run_folder / "trim.raw", trim_plots(currents))
    with pytest.raises(SystemExit):
        run_post("trim", run_folder, monkeypatch, capsys)


def test_trim_with_mixed_sample_flags_fails(run_folder, monkeypatch, capsys):
    codes = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]
    plots = trim_plots([(code, 17e-6 + 0.05e-6 * code) for code in codes], samples=1.0)
    plots[3] = trim_plots([(3, 17.15e-6)])[0]
    write_raw(run_folder / "trim.raw", plots)
    with pytest.raises(SystemExit):
        run_post("trim", run_folder, monkeypatch, capsys)
    assert "samples flag" in capsys.readouterr().err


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
def test_trimmed_takes_the_worse_output(run_folder, monkeypatch, capsys, swap):
    flat = lambda temperature: np.full_like(temperature, 20.1e-6)
    ptat = lambda temperature: 20e-6 * (1 + 40e-6 * (temperature - 27))
    first, second = (ptat, flat) if swap else (flat, ptat)
    write_raw(run_folder / "trimmed_low.raw", sweep_plot(first, second))
    write_raw(run_folder / "trimmed_high.raw", sweep_plot(flat, flat))
    write_raw(run_folder / "untrimmed.raw", sweep_plot(lambda t: 1.1 * flat(t), flat))
    figures = run_post("trimmed", run_folder, monkeypatch, capsys)
    assert figures["box_ppm"] == pytest.approx(40.0, rel=1e-6)
    worst = 100 * abs(20e-6 * (1 + 40e-6 * (-40 - 27)) - 20e-6) / 20e-6
    assert figures["error_pct"] == pytest.approx(max(0.5, worst), rel=1e-6)
    assert figures["untrimmed_pct"] == pytest.approx(100 * (1.1 * 20.1 - 20) / 20, rel=1e-6)
    sign = 1 if swap else -1
    assert math.copysign(1, figures["b_minus_a_pct"]) == sign


@pytest.mark.parametrize("swap", [False, True])
def test_trimmed_takes_the_worse_trim(run_folder, monkeypatch, capsys, swap):
    low = lambda temperature: np.full_like(temperature, 19.9e-6)
    high = lambda temperature: np.full_like(temperature, 20.3e-6)
    first, second = (high, low) if swap else (low, high)
    write_raw(run_folder / "trimmed_low.raw", sweep_plot(first, first))
    write_raw(run_folder / "trimmed_high.raw", sweep_plot(second, second))
    write_raw(run_folder / "untrimmed.raw", sweep_plot(low, low))
    figures = run_post("trimmed", run_folder, monkeypatch, capsys)
    assert figures["error_pct"] == pytest.approx(1.5, rel=1e-6)
    assert figures["box_ppm"] == pytest.approx(0.0, abs=1e-9)


def write_trimmed(folder, output, ptat):
    for name in ("trimmed_low", "trimmed_high", "untrimmed"):
        write_raw(folder / f"{name}.raw", sweep_plot(output, output, ptat))


def test_trimmed_takes_a_balanced_sweep(run_folder, monkeypatch, capsys):
    write_trimmed(run_folder, lambda t: np.full_like(t, 20.1e-6), lambda t: 1.016 + 0.02 * np.sin(t))
    figures = run_post("trimmed", run_folder, monkeypatch, capsys)
    assert figures["error_pct"] == pytest.approx(0.5, rel=1e-6)


def test_trimmed_refuses_a_point_off_the_balanced_core(run_folder, monkeypatch, capsys):
    write_trimmed(run_folder, lambda t: np.full_like(t, 20.1e-6), lambda t: np.where(t < -39, 1.134, 1.016))
    with pytest.raises(SystemExit) as stop:
        run_post("trimmed", run_folder, monkeypatch, capsys)
    assert stop.value.code == 1


def test_trimmed_refuses_a_jump_between_neighbours(run_folder, monkeypatch, capsys):
    write_trimmed(run_folder, lambda t: np.where(t < -39, 20.46e-6, 19.97e-6), lambda t: np.full_like(t, 1.016))
    with pytest.raises(SystemExit) as stop:
        run_post("trimmed", run_folder, monkeypatch, capsys)
    assert stop.value.code == 1


def test_trimmed_without_the_second_trim_fails(run_folder, monkeypatch, capsys):
    flat = lambda temperature: np.full_like(temperature, 20.1e-6)
    write_raw(run_folder / "trimmed_low.raw", sweep_plot(flat, flat))
    write_raw(run_folder / "untrimmed.raw", sweep_plot(flat, flat))
    with pytest.raises(SystemExit):
        run_post("trimmed", run_folder, monkeypatch, capsys)


def test_trimmed_without_its_raw_file_fails(run_folder, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run_post("trimmed", run_folder, monkeypatch, capsys)


def test_trimmed_with_a_garbled_raw_file_fails(run_folder, monkeypatch, capsys):
    (run_folder / "trimmed_low.raw").write_text("Title: post test\nPlotname: DC\nFlags: real\nNo. Variables: x\n")
    with pytest.raises(SystemExit):
        run_post("trimmed", run_folder, monkeypatch, capsys)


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


def test_noise_sums_each_block_once_and_reports_the_worse_output(run_folder, monkeypatch, capsys):
    write_raw(run_folder / "noise_a.raw", noise_plot(3e-12, 4e-12))
    write_raw(run_folder / "noise_b.raw", noise_plot(6e-12, 8e-12))
    figures = run_post("noise", run_folder, monkeypatch, capsys)
    assert figures["density_pa"] == pytest.approx(10.0, rel=1e-6)
    assert figures["noise_a_amp_pa"] == pytest.approx(3.0, rel=1e-6)
    assert figures["noise_b_core_pa"] == pytest.approx(8.0, rel=1e-6)


def test_noise_without_a_summary_fails(run_folder, monkeypatch, capsys):
    plot = [("Noise Spectral Density Curves", [("frequency", "frequency", [1e4]), ("onoise_spectrum", "voltage", [1e-12])])]
    write_raw(run_folder / "noise_a.raw", plot)
    write_raw(run_folder / "noise_b.raw", plot)
    with pytest.raises(SystemExit):
        run_post("noise", run_folder, monkeypatch, capsys)


# OPERATING POINTS

POINT_BENCHES = ["main", "loop", "current", "breakdown", "sensitivity"]


@pytest.mark.parametrize("bench", POINT_BENCHES)
def test_points_of_a_running_circuit_pass(run_folder, monkeypatch, capsys, bench):
    figures = run_post(bench, run_folder, monkeypatch, capsys)
    assert figures["checked_points"] == 2


@pytest.mark.parametrize("case, words", [
    ("points_above_supply.txt", ["point 2", "xiref.xstartup.inject", "2.83 V"]),
    ("points_below_ground.txt", ["point 1", "xiref.xamp.tail", "-0.15 V"]),
])
@pytest.mark.parametrize("bench", POINT_BENCHES)
def test_points_off_the_running_circuit_are_refused(tmp_path, monkeypatch, capsys, bench, case, words):
    shutil.copy(CASES / case, tmp_path / "points.raw")
    with pytest.raises(SystemExit) as stop:
        run_post(bench, tmp_path, monkeypatch, capsys)
    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert f"measure.post {bench}" in message
    for word in words:
        assert word in message


@pytest.mark.parametrize("bench", POINT_BENCHES)
def test_points_that_a_ramp_leaves_off_balance_are_counted_with_their_ratio(tmp_path, monkeypatch, capsys, bench):
    # The ramp ended where the first solution was: the circuit's own latched state, inside the rails
    shutil.copy(CASES / "points_off_balance.txt", tmp_path / "points.raw")
    shutil.copy(CASES / "points_off_balance.txt", tmp_path / "replaced.raw")
    figures = run_post(bench, tmp_path, monkeypatch, capsys)
    assert figures["checked_points"] == 2
    assert figures["replaced_points"] == 2
    assert figures["unbalanced_points"] == 1
    assert figures["r1_ratio"] == pytest.approx(1.134, abs=1e-3)


@pytest.mark.parametrize("bench", POINT_BENCHES)
def test_points_that_a_ramp_balanced_replace_the_first_solution(tmp_path, monkeypatch, capsys, bench):
    shutil.copy(CASES / "points_balanced.txt", tmp_path / "points.raw")
    shutil.copy(CASES / "points_off_balance.txt", tmp_path / "replaced.raw")
    figures = run_post(bench, tmp_path, monkeypatch, capsys)
    assert figures["checked_points"] == 2
    assert figures["replaced_points"] == 2
    assert figures["unbalanced_points"] == 0
    assert abs(figures["r1_ratio"] - 1.016) <= 0.03


@pytest.mark.parametrize("bench", POINT_BENCHES)
def test_a_first_solution_outside_the_rails_is_refused(tmp_path, monkeypatch, capsys, bench):
    shutil.copy(CASES / "points_balanced.txt", tmp_path / "points.raw")
    shutil.copy(CASES / "points_above_supply.txt", tmp_path / "replaced.raw")
    with pytest.raises(SystemExit) as stop:
        run_post(bench, tmp_path, monkeypatch, capsys)
    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert "replaced.raw" in message and "xiref.xstartup.inject" in message


def sweep_points(supply, node):
    ptat = np.full_like(supply, 1.012)
    return [("DC transfer characteristic", [
        ("v(v-sweep)", "voltage", supply),
        ("v(vdd)", "voltage", supply),
        ("v(xiref.vg)", "voltage", node),
        ("v(ptat)", "voltage", ptat),
    ])]


@pytest.mark.parametrize("descending", [False, True])
def test_points_are_held_to_their_own_supply(tmp_path, monkeypatch, capsys, descending):
    supply = np.array([1.71, 1.80, 1.89])
    order = slice(None, None, -1) if descending else slice(None)
    write_raw(tmp_path / "points.raw", sweep_points(supply[order], np.array([1.75, 1.85, 1.95])[order]))
    assert run_post("main", tmp_path, monkeypatch, capsys)["checked_points"] == 3
    write_raw(tmp_path / "points.raw", sweep_points(supply[order], np.array([1.75, 1.95, 1.95])[order]))
    with pytest.raises(SystemExit):
        run_post("main", tmp_path, monkeypatch, capsys)
    assert "vdd 1.8 V" in capsys.readouterr().err


def test_points_without_ptat_fail(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "points.raw", [("Operating Point", [("v(vdd)", "voltage", [1.8]), ("v(xiref.a)", "voltage", [0.7])])])
    with pytest.raises(SystemExit):
        run_post("main", tmp_path, monkeypatch, capsys)


def test_points_without_the_supply_fail(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "points.raw", [("Operating Point", [("v(xiref.a)", "voltage", [0.7]), ("ptat", "notype", [1.012])])])
    with pytest.raises(SystemExit):
        run_post("main", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("bench", POINT_BENCHES + ["trimmed", "trim", "noise", "startup", "line"])
def test_bench_without_its_points_fails(tmp_path, monkeypatch, capsys, bench):
    with pytest.raises(SystemExit) as stop:
        run_post(bench, tmp_path, monkeypatch, capsys)
    assert stop.value.code == 1


# LINE

def line_plot(descending, drop=None):
    """A supply sweep with every margin device at VDSAT 0.2 V and VDS 0.25 V plus 0.1 V per volt above 1.71 V."""
    supply = np.array([1.71, 1.80, 1.89])
    if descending:
        supply = supply[::-1]
    vectors = [
        ("v(v-sweep)", "voltage", supply),
        ("v(vdd)", "voltage", supply),
        ("v(xiref.a)", "voltage", np.full_like(supply, 0.7)),
        ("v(ptat)", "voltage", np.full_like(supply, 1.012)),
    ]
    for index, instance in enumerate(post.MARGINS.values()):
        if instance == drop:
            continue
        device = "msky130_fd_pr__nfet_01v8" if instance.endswith("xnt") else "msky130_fd_pr__pfet_01v8_lvt"
        vds = 0.25 + 0.01 * index + 0.1 * (supply - 1.71) / 0.18
        vectors.append((f"v(@m.{instance}.{device}[vds])", "voltage", vds))
        vectors.append((f"v(@m.{instance}.{device}[vdsat])", "voltage", np.full_like(supply, 0.2)))
    return [("DC transfer characteristic", vectors)]


@pytest.mark.parametrize("descending", [False, True])
def test_line_margins_at_both_ends_of_the_supply(run_folder, monkeypatch, capsys, descending):
    write_raw(run_folder / "line.raw", line_plot(descending))
    figures = run_post("line", run_folder, monkeypatch, capsys)
    assert figures["checked_points"] == 5
    assert figures["margin_core_a_low_v"] == pytest.approx(0.05, rel=1e-6)
    assert figures["margin_core_a_high_v"] == pytest.approx(0.15, rel=1e-6)
    assert figures["margin_tail_low_v"] == pytest.approx(0.05 + 0.01 * (len(post.MARGINS) - 1), rel=1e-6)
    assert figures["margin_mirror_b_cascode_high_v"] == pytest.approx(0.15 + 0.09, rel=1e-6)


def test_line_without_a_margin_device_fails(run_folder, monkeypatch, capsys):
    write_raw(run_folder / "line.raw", line_plot(False, drop="xiref.xamp.xnt"))
    with pytest.raises(SystemExit):
        run_post("line", run_folder, monkeypatch, capsys)


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit):
        post.main(["nokit"])
