import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))

import draw_core  # noqa: E402
import make_core  # noqa: E402
from wiring import Network  # noqa: E402


@pytest.fixture(scope="module")
def core():
    return draw_core.Core().draw()


@pytest.fixture(scope="module")
def figures(core):
    return core.paths()


# WIRING NETWORK

def test_strap_and_cuts_known_answer():
    network = Network()
    network.strap("met3", "x", "y", 10.0, 2.0)  # 5 squares
    network.cuts("via2", "y", "z", 4)
    network.body("z", "w", 1000.0, "R")
    drop = network.drop({"x": 1.0}, {"w": 1.0}, {"R"}, "x", "w")
    assert drop == pytest.approx(5 * 0.047 + 3.41 / 4, rel=1e-9)


def test_parallel_strings_halve_their_wiring():
    network = Network()
    for name in ("A", "B"):
        network.strap("met1", "top", ("head", name), 8.0, 1.0)  # 1 ohm each
        network.body(("head", name), ("foot", name), 5000.0, name)
        network.strap("met2", ("foot", name), "bottom", 16.0, 1.0)  # 2 ohm each
    assert network.drop({"top": 1.0}, {"bottom": 1.0}, {"A", "B"}, "top", "bottom") == pytest.approx(1.5, rel=1e-6)


def test_shared_return_counts_both_currents():
    network = Network()
    for name in ("A", "B"):
        network.body(name, ("foot", name), 1000.0, name)
        network.strap("met1", ("foot", name), "joint", 0.0 + 8.0, 1.0)  # 1 ohm each
    network.strap("met1", "joint", "ground", 8.0, 1.0)  # 1 ohm, carries both
    figure = network.drop({"A": 1.0, "B": 1.0}, {"ground": 2.0}, {"A", "B"}, "A", "ground")
    assert figure == pytest.approx(3.0, rel=1e-6)


def test_sink_average_known_answer():
    network = Network()
    network.strap("met2", "feed", "near", 8.0, 1.0)  # 1 ohm
    network.strap("met2", "near", "far", 16.0, 1.0)  # 2 ohm
    sinks = {"near": 0.5, "far": 0.5}
    # half the current stops after 1 ohm, half goes on through 2 more at half the current: 1 and 2
    assert network.drop({"feed": 1.0}, sinks, set(), "feed", sinks) == pytest.approx(1.5, rel=1e-9)


def test_open_path_fails():
    network = Network()
    network.strap("met1", "x", "y", 1.0, 1.0)
    network.strap("met1", "z", "w", 1.0, 1.0)
    with pytest.raises(ValueError, match="not connected"):
        network.drop({"x": 1.0}, {"w": 1.0}, set(), "x", "w")


def test_unknown_point_fails():
    network = Network()
    network.strap("met1", "x", "y", 1.0, 1.0)
    with pytest.raises(ValueError, match="not connected"):
        network.drop({"x": 1.0}, {"nowhere": 1.0}, set(), "x", "nowhere")


def test_garbled_geometry_fails():
    network = Network()
    with pytest.raises(ValueError):
        network.strap("met1", "x", "y", 1.0, 0.0)
    with pytest.raises(ValueError):
        network.cuts("via1", "x", "y", 0)
    with pytest.raises(KeyError):
        network.strap("met9", "x", "y", 1.0, 1.0)


# RULE CHECK

def test_violations_catch_each_limit_and_mismatch_in_both_orders():
    good = {name: limit / 2 for name, limit in draw_core.LIMITS.items()}
    assert draw_core.violations(good) == []
    for name, limit in draw_core.LIMITS.items():
        assert any(line.startswith(name) for line in draw_core.violations({**good, name: limit * 1.01}))
    for (first, second), limit in draw_core.MATCH.items():
        for high, low in ((first, second), (second, first)):
            figures = {**good, high: good[low] + 1.5 * limit}
            assert any("differ" in line for line in draw_core.violations(figures))


def test_missing_or_garbled_figure_fails():
    good = {name: limit / 2 for name, limit in draw_core.LIMITS.items()}
    assert draw_core.violations({k: v for k, v in good.items() if k != "R1 loop"})
    assert draw_core.violations({**good, "R3A": float("nan")})


# DRAWN CORE

def test_every_path_within_its_rule(figures):
    assert draw_core.violations(figures) == [], figures


def test_devices_as_in_the_netlist(core):
    roles = list(core.units.values())
    assert roles.count("q1") == make_core.Q1_UNITS
    assert roles.count("q2") == 8 * make_core.Q1_UNITS
    assert roles.count("q3") == make_core.Q3_UNITS
    names = list(core.places.values())
    expected = {"R1A": make_core.R1_SERIES, "R1B": make_core.R1_SERIES, "R2A": make_core.R2, "R2B": make_core.R2,
                "R3A": make_core.R3, "R3B": make_core.R3}
    assert make_core.R1_PARALLEL == 2
    for name, count in expected.items():
        assert names.count(name) == count
    assert names[0] is None and names[-1] is None


def test_q1_and_q2_share_a_centroid(core):
    centroids = core.centroids()
    assert centroids["q1"] == pytest.approx(centroids["q2"], abs=1e-9)
    assert centroids["q3"] == pytest.approx(centroids["q1"], abs=1e-9)


def test_resistor_pairs_share_a_centroid(core):
    centroids = core.centroids()
    for first, second in (("R2A", "R2B"), ("R1A", "R1B"), ("R3A", "R3B")):
        assert centroids[first][0] == pytest.approx(centroids[second][0], abs=1e-9), (first, second)
    for name in ("R1A", "R3A"):
        assert centroids[name][0] == pytest.approx(centroids["R2A"][0], abs=1e-9)


def test_q3_has_dummies_outside(core):
    for row, column in draw_core.Q3_SITES:
        outside = 0 if column < draw_core.COLUMNS / 2 else draw_core.COLUMNS - 1
        assert column != outside
        assert core.units[row, outside] == "dummy"
        assert all(core.units[row, k] == "dummy" for k in range(min(column, outside), max(column, outside) + 1)
                   if k != column)


def test_ports_where_the_amplifier_senses(core):
    assert set(core.ports) == {"a", "b", "c", "ta", "vss"}
    centroids = core.centroids()
    _, a_x, a_y = core.ports["a"]
    assert (a_x, a_y) == pytest.approx(centroids["q1"], abs=1e-9)
    _, b_x, _ = core.ports["b"]
    r1 = [core.x_of(place) for place, name in core.places.items() if name in ("R1A", "R1B")]
    assert b_x == pytest.approx(sum(r1) / len(r1), abs=1e-9)


def test_a_moved_segment_breaks_the_centroid():
    moved = draw_core.Core().draw()
    first = next(place for place, name in moved.places.items() if name == "R1A")
    second = next(place for place, name in moved.places.items() if name == "R3A")
    moved.places[first], moved.places[second] = "R3A", "R1A"
    centroids = moved.centroids()
    assert centroids["R1A"][0] != pytest.approx(centroids["R1B"][0], abs=1e-6)


def test_a_thin_column_breaks_the_rule(monkeypatch):
    monkeypatch.setattr(draw_core, "A_COLUMN", 0.5)
    broken = draw_core.violations(draw_core.Core().draw().paths())
    assert any(line.startswith("R3A:") for line in broken)
    assert any(line.startswith("R3A and R3B") for line in broken)
