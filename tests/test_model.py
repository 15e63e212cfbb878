import numpy as np
import pytest

from model import dies
from model.core import Core, Die, Ratios, R1_SEGMENTS, R2_SEGMENTS
from model.devices import Pnp, Segment, thermal_voltage

TEMPERATURES = (-40, -15, 10, 27, 35, 60, 85)
KNOWN_PNP = Pnp(5e-18, 1.01, 5.6, 1.11, 6.0, 3e-4, -3e-3)
KNOWN_SEGMENT = Segment(2300.0, 5.1e-4, 1.2e-6, 115.0, 2e-5)


def test_pnp_fit_recovers_known_parameters():
    currents = np.tile([0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6, 30e-6], len(TEMPERATURES))
    celsius = np.repeat(TEMPERATURES, 6).astype(float)
    fitted, residual = Pnp.fit(currents, celsius, KNOWN_PNP.veb(currents, celsius))
    assert np.max(np.abs(residual)) < 1e-7
    assert fitted.xti == pytest.approx(KNOWN_PNP.xti, rel=1e-3)
    assert fitted.gap == pytest.approx(KNOWN_PNP.gap, rel=1e-4)


def test_pnp_veb_falls_about_2_mv_a_degree():
    slope = (KNOWN_PNP.veb(2e-6, 85.0) - KNOWN_PNP.veb(2e-6, -40.0)) / 125
    assert -2.3e-3 < slope < -1.5e-3


def test_segment_fit_splits_body_and_head():
    celsius = np.array(TEMPERATURES, dtype=float)
    single = KNOWN_SEGMENT.resistance(celsius)
    body = single - KNOWN_SEGMENT.head * (1 + KNOWN_SEGMENT.head_tc1 * (celsius - 27))
    fitted, residual = Segment.fit(celsius, single, single + body)
    assert fitted.body == pytest.approx(KNOWN_SEGMENT.body, rel=1e-9)
    assert fitted.head == pytest.approx(KNOWN_SEGMENT.head, rel=1e-9)
    assert fitted.tc1 == pytest.approx(KNOWN_SEGMENT.tc1, rel=1e-6)
    assert np.max(np.abs(residual)) < 1e-6


def flat_ratios(q3_ratio):
    current = np.geomspace(1e-6, 100e-6, 9)
    table = {"a": current, "b": current, "c": q3_ratio * current, "vg": np.linspace(1.0, 0.8, 9)}
    for tag in (2, 6, 10):
        table[f"out0_{tag}"] = 1.5 * current
        table[f"out63_{tag}"] = 2.13 * current
    return Ratios(np.array(TEMPERATURES, dtype=float), {t: table for t in TEMPERATURES})


def test_core_without_curvature_leg_is_the_banba_sum():
    core = Core(KNOWN_PNP, KNOWN_SEGMENT, flat_ratios(1e-9))
    point = core.solve(27.0, Die(r3a=1e6, r3b=1e6))
    segment = KNOWN_SEGMENT.resistance(27.0)
    ptat = point["vb"] - point["ve2"]
    expected = point["va"] / (R2_SEGMENTS * segment) + ptat / (R1_SEGMENTS * segment)
    assert point["source"] == pytest.approx(expected, rel=1e-4)
    ideal_ptat = thermal_voltage(27.0) * np.log(8) * KNOWN_PNP.ideality
    assert ptat == pytest.approx(ideal_ptat, rel=0.05)


def test_node_a_above_node_b_lowers_the_output():
    core = Core(KNOWN_PNP, KNOWN_SEGMENT, flat_ratios(4.4))
    low = core.outputs(27.0, 32, 0.6, Die(offset=-1e-4))[0]
    high = core.outputs(27.0, 32, 0.6, Die(offset=1e-4))[0]
    nominal = core.outputs(27.0, 32, 0.6)[0]
    assert high < nominal < low
    gain = (low - high) / nominal / 0.2 * 100
    assert 1 < gain < 10


def test_outputs_are_linear_in_the_code_with_half_a_unit():
    core = Core(KNOWN_PNP, KNOWN_SEGMENT, flat_ratios(4.4))
    point = core.solve(27.0)
    codes = [core.mirror_outputs(point, 27.0, code, 0.6)[0] for code in (0, 1, 63)]
    unit = codes[1] - codes[0]
    assert codes[2] - codes[0] == pytest.approx(63 * unit, rel=1e-9)
    without_half = core.mirror_outputs(point, 27.0, 0, 0.6, half_a=False)[0]
    assert codes[0] - without_half == pytest.approx(unit / 2, rel=1e-9)


class LinearCore:
    """Output A rises by one step a code from a base, to test the search alone."""

    def __init__(self, base, step):
        self.base, self.step = base, step

    def solve(self, celsius, die=None):
        return {}

    def mirror_outputs(self, point, celsius, code, output, die=None, half_a=True):
        value = self.base + self.step * (code + (0.5 if half_a else 0.0))
        return value, value


@pytest.mark.parametrize("offset_steps", [0.1, 0.4, 0.6, 0.9])
def test_search_ends_on_the_nearest_code(offset_steps):
    step = 0.1e-6
    base = 20e-6 - step * (20.5 + offset_steps)
    code = dies.search(LinearCore(base, step), None, 20e-6)
    outputs = [abs(base + step * (c + 0.5) - 20e-6) for c in range(64)]
    assert code == int(np.argmin(outputs))


def test_search_stops_at_both_ends():
    assert dies.search(LinearCore(25e-6, 0.1e-6), None, 20e-6) == 0
    assert dies.search(LinearCore(10e-6, 0.1e-6), None, 20e-6) == 63


def test_amplifier_offset_is_read_at_the_zero_of_its_current():
    from model.agreement import offset_at_zero
    difference = np.linspace(-2e-4, 2e-4, 41)
    assert offset_at_zero(difference, 5e-3 * (difference - 3e-5), 27) == pytest.approx(-3e-5, abs=1e-9)
    assert offset_at_zero(difference, -5e-3 * (difference + 3e-5), 27) == pytest.approx(3e-5, abs=1e-9)


def test_amplifier_offset_outside_the_sweep_fails():
    from measure.raw import MeasureError
    from model.agreement import offset_at_zero
    difference = np.linspace(-2e-4, 2e-4, 41)
    with pytest.raises(MeasureError):
        offset_at_zero(difference, 5e-3 * (difference + 5e-4), 27)
