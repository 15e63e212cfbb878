import json
import shutil

import numpy as np
import pytest

from measure.raw import MeasureError
from model import blocks, dies, mismatch, noise
from model.agreement import gate_slope, node_offset
from model.core import ROUND, TOP_CODE, Core, Die, R1_SEGMENTS, R2_SEGMENTS, Ratios
from model.devices import BaseShare, Pnp, Segment, thermal_voltage

TEMPERATURES = (-40, -15, 10, 27, 35, 60, 85)
KNOWN_PNP = Pnp(5e-18, 1.01, 5.6, 1.11, 6.0, 3e-4, -3e-3)
KNOWN_SEGMENT = Segment(2300.0, 5.1e-4, 1.2e-6, 115.0, 2e-5)


# DEVICE FITS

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


def test_base_share_reads_its_table_between_points():
    currents = np.tile([1e-7, 1e-6, 1e-5], 2)
    celsius = np.repeat([-40.0, 85.0], 3)
    base = currents * np.array([0.07, 0.065, 0.06, 0.05, 0.045, 0.04])
    share = BaseShare.table(currents, celsius, base)
    assert share.share(1e-6, -40.0) == pytest.approx(0.065)
    assert share.share(np.sqrt(1e-6 * 1e-5), 22.5) == pytest.approx(0.0525)
    with pytest.raises(ValueError):
        BaseShare.table(currents[:-1], celsius[:-1], base[:-1])


# CORE AND OUTPUTS

def flat_ratios(q3_ratio):
    current = np.geomspace(1e-6, 100e-6, 9)
    table = {"a": current, "b": current, "c": q3_ratio * current, "vg": np.linspace(1.0, 0.8, 9)}
    for tag in (2, 6, 10):
        for side in ("out", "bout"):
            table[f"{side}0_{tag}"] = 1.5 * current
            table[f"{side}{TOP_CODE}_{tag}"] = 2.1 * current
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
    low = core.outputs(27.0, 64, 0.6, Die(offset=-1e-4))[0]
    high = core.outputs(27.0, 64, 0.6, Die(offset=1e-4))[0]
    nominal = core.outputs(27.0, 64, 0.6)[0]
    assert high < nominal < low
    gain = (low - high) / nominal / 0.2 * 100
    assert 1 < gain < 10


def test_outputs_are_linear_in_the_code_with_bit_0_half_a_unit_and_a_quarter_rounding_finger():
    core = Core(KNOWN_PNP, KNOWN_SEGMENT, flat_ratios(4.4))
    point = core.solve(27.0)
    output = {code: core.mirror_outputs(point, 27.0, code, 0.6)[0] for code in (0, 1, 2, 64, TOP_CODE)}
    step = output[1] - output[0]
    unit = output[2] - output[0]
    assert step == pytest.approx(unit / 2, rel=1e-9)
    assert output[64] - output[0] == pytest.approx(32 * unit, rel=1e-9)
    assert output[TOP_CODE] - output[0] == pytest.approx(TOP_CODE * step, rel=1e-9)
    assert output[0] == pytest.approx(1.5 * point["source"], rel=1e-9)
    assert output[TOP_CODE] == pytest.approx(2.1 * point["source"], rel=1e-9)

    searching_a, searching_b = core.mirror_outputs(point, 27.0, 0, 0.6, round_a=False)
    assert output[0] - searching_a == pytest.approx(unit / 4, rel=1e-9)
    assert searching_b == pytest.approx(output[0], rel=1e-12)


def test_a_finger_error_moves_its_own_bit():
    core = Core(KNOWN_PNP, KNOWN_SEGMENT, flat_ratios(4.4))
    point = core.solve(27.0)
    nominal = core.mirror_outputs(point, 27.0, 64, 0.6)
    step = (core.mirror_outputs(point, 27.0, 1, 0.6)[0] - core.mirror_outputs(point, 27.0, 0, 0.6)[0])
    errors = np.zeros(ROUND + 1)
    errors[1 + 6] = 0.01
    moved = core.mirror_outputs(point, 27.0, 64, 0.6, Die(mirror_a=errors))
    assert moved[0] - nominal[0] == pytest.approx(0.01 * 64 * step, rel=1e-9)
    assert moved[1] == pytest.approx(nominal[1], rel=1e-12)
    assert core.mirror_outputs(point, 27.0, 63, 0.6, Die(mirror_a=errors))[0] == pytest.approx(
        core.mirror_outputs(point, 27.0, 63, 0.6)[0], rel=1e-12)


def test_q2_noise_from_e2_is_the_r1_source_less_node_b():
    # a source across R1 from b to e2 is one from b to ground and one from ground into e2
    core = Core(KNOWN_PNP, KNOWN_SEGMENT, flat_ratios(4.4))
    gain = noise.transfers(core, 27.0, 64, 0.6)
    assert gain["r1"] == pytest.approx(gain["e2"] - gain["b"], rel=1e-4)
    assert abs(gain["e2"]) > 0.1 * abs(gain["r1"])


# SEARCH

class LinearCore:
    """Output A rises by one step a code from a base, to test the search alone."""

    def __init__(self, base, step):
        self.base, self.step = base, step

    def solve(self, celsius, die=None):
        return {}

    def mirror_outputs(self, point, celsius, code, output, die=None, round_a=True):
        value = self.base + self.step * (code + (0.5 if round_a else 0.0))
        return value, self.base + self.step * (code + 0.5)


@pytest.mark.parametrize("offset_steps", [0.1, 0.4, 0.6, 0.9])
@pytest.mark.parametrize("middle", [3, 64, 121])
def test_search_ends_on_the_nearest_code(middle, offset_steps):
    step = 0.05e-6
    base = 20e-6 - step * (middle + 0.5 + offset_steps)
    code = dies.search(LinearCore(base, step), None, 20e-6)
    outputs = [abs(base + step * (c + 0.5) - 20e-6) for c in range(TOP_CODE + 1)]
    assert code == int(np.argmin(outputs))


def test_search_stops_at_both_ends():
    assert dies.search(LinearCore(25e-6, 0.05e-6), None, 20e-6) == 0
    assert dies.search(LinearCore(10e-6, 0.05e-6), None, 20e-6) == TOP_CODE


# AMPLIFIER OFFSET

def test_node_offset_is_node_a_less_node_b():
    assert node_offset(3e-5, "27 C") == pytest.approx(-3e-5)


def test_amplifier_that_does_not_balance_fails():
    with pytest.raises(MeasureError):
        node_offset(2 * blocks.OFFSET_LIMIT, "27 C")
    with pytest.raises(MeasureError):
        node_offset(float("nan"), "27 C")


# THRESHOLD DRAWS

# A BSIM4 PMOS whose mobility does not depend on the threshold, inside a subcircuit named as the kit
# names its own, so that a shift of delvto on every strip is exactly a shift of the gate.
KIT_LIKE = """
.model pbsim pmos level=54 version=4.5 ua=0 ub=0 uc=0 ud=0
.subckt kitp d g s b w=1 l=1 mult=1
Mkitp d g s b pbsim w={w*1e-6} l={l*1e-6}
.ends
.subckt iref_sources vdd vg a
XMA_1 ma_1 vg vdd vdd kitp w=2 l=4
XMA_2 a vg ma_1 vdd kitp w=2 l=4
XMA_PART_1 ma_part vg vdd vdd kitp w=2 l=40
XMA_PART_2 a vg ma_part vdd kitp w=2 l=40
.ends
"""


def test_strip_sensitivities_add_up_to_the_gate_slope(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the threshold shift cannot be measured")
    (tmp_path / "kit.spice").write_text(KIT_LIKE)
    circuits = mismatch.subcircuits(tmp_path / "kit.spice")
    matched = mismatch.matched_sources(circuits)
    assert sorted((m.chain, m.strip) for m in matched) == [("A", 1), ("A", 2), ("A_PART", 1), ("A_PART", 2)]
    copies, probes = mismatch.copies_and_probes(matched, [])

    lines = ["threshold shift", ".include kit.spice", "Vdd vdd 0 1.8", "Vg vg 0 0.9",
             "xsources vdd vg a iref_sources", "Va a 0 0.6"]
    body = ["save i(va) " + " ".join(f"{blocks.device_path(i, d, m)}[id]" for i, ds in probes.items() for d, m in ds)]
    for index, (instance, (_, devices)) in enumerate(copies.items()):
        lines += [f"{instance} vdd vg a{index} iref_sources", f"Va{index} a{index} 0 0.6"]
        body += blocks.shift_lines(instance, devices, mismatch.SHIFT)
    body += ["dc vg 0.8 1.0 0.005", "write shift.raw"]
    plot = blocks.run(tmp_path, "shift", lines + blocks.control(body))[-1]
    table = {"vg": np.real(plot.scale), "a": np.abs(blocks.value(plot, "i(va)"))}
    drains = {(instance, device): np.abs(blocks.value(plot, f"i({blocks.device_path(instance, device, model)}[id])"))
              for instance, devices in probes.items() for device, model in devices}
    current = float(np.sqrt(table["a"].min() * table["a"].max()))
    slopes = mismatch.source_sensitivities("iref_sources", matched, {27.0: (table, drains)}, {27.0: current})

    # a PMOS carries more current as delvto rises, and the drain strip takes most of it
    assert all(slope[27.0] > 0 for slope in slopes.values())
    assert slopes["XMA_2"][27.0] > slopes["XMA_1"][27.0]
    assert slopes["XMA_PART_2"][27.0] < 0.2 * slopes["XMA_2"][27.0]
    total = sum(slope[27.0] for slope in slopes.values())
    assert total == pytest.approx(gate_slope(table, "a", current), rel=0.01)


def kit_files(folder, delvto="{sw_mm_vth0_kitp*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
                                 "*(0.01*8/l+0.99)+sw_vth0_kitp}", constants=True):
    (folder / "models_global.spice").write_text(
        ".param\n+ sw_mm_vth0_kitp = 1.0e-02 ;  a FET\n"
        + ("+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02\n+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02\n"
           "+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.537e-02\n"
           "+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02\n" if constants else ""))
    (folder / "models_fet.spice").write_text(
        f".subckt  kitp  d g s b  mult=1\n.param  l = 1 w = 1 nf = 1\n+ swx_nrds = {{361*nf/w+1489}}\n"
        f"Mkitp d g s b kitp_model l = {{l}} w = {{w}}\n+ delvto = {delvto}\n.model kitp_model.1 pmos\n.ends\n")
    (folder / "models_bjt.spice").write_text(
        ".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1\n"
        ".param  mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*AGAUSS(0,1.0,1)}\n"
        "+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*AGAUSS(0,1.0,1)}\n.ends\n")
    header = folder / "header.spice"
    header.write_text(".param mismatch_factor=1\n" + "".join(
        f".include {folder / name}\n" for name in ("models_global.spice", "models_fet.spice", "models_bjt.spice")))
    return header


def test_threshold_draw_follows_the_kit_expression(tmp_path):
    draws = mismatch.ThresholdDraws(kit_files(tmp_path))
    device = mismatch.Device("XM1", ["d", "g", "s", "b"], "kitp", {"w": 2.0, "l": 8.0, "mult": 4.0})
    assert draws.sigma(device) == pytest.approx(1e-2 / np.sqrt(64.0), rel=1e-12)
    coefficients = mismatch.kit_coefficients(tmp_path / "header.spice")
    assert coefficients["pnp_is"] == pytest.approx(0.13 * 1.662e-2)
    assert coefficients["res_head"] == pytest.approx(6.3e-2)


@pytest.mark.parametrize("delvto", ["{sw_mm_vth0_kitp*unknown_name/sqrt(l*w*mult)}",
                                    "{sw_mm_vth0_kitp*AGAUSS(0,1.0,1)/sqrt(l*w*mult)**2}",
                                    "{__import__('os')}"])
def test_unreadable_kit_expression_fails(tmp_path, delvto):
    draws = mismatch.ThresholdDraws(kit_files(tmp_path, delvto=delvto))
    with pytest.raises(MeasureError):
        draws.sigma(mismatch.Device("XM1", ["d", "g", "s", "b"], "kitp", {"w": 2.0, "l": 8.0}))


def test_missing_kit_constants_fail(tmp_path):
    header = kit_files(tmp_path, constants=False)
    with pytest.raises(MeasureError):
        mismatch.kit_coefficients(header)
    (tmp_path / "models_global.spice").unlink()
    with pytest.raises(MeasureError):
        mismatch.ThresholdDraws(header)


def test_netlist_without_a_finger_fails(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT_LIKE)
    circuits = mismatch.subcircuits(tmp_path / "kit.spice")
    circuits["iref_outputs"] = []
    with pytest.raises(MeasureError):
        mismatch.check_matched(mismatch.matched_sources(circuits), mismatch.matched_outputs(circuits))


# YIELD INPUTS

def parameters(folder, devices=None):
    ratios = flat_ratios(4.4)
    data = {
        "corner": "tt",
        "pnp": vars(KNOWN_PNP),
        "pnp_base": {"temperatures": [-40.0, 85.0], "currents": [1e-7, 3e-5], "shares": [[0.07, 0.06], [0.05, 0.04]]},
        "segment": vars(KNOWN_SEGMENT),
        "temperatures": list(TEMPERATURES),
        "offsets": [0.0] * len(TEMPERATURES),
        "ratios": {str(t): {name: list(values) for name, values in table.items()} for t, table in ratios.tables.items()},
        "mismatch": {
            "coefficients": {"res_body": 2.06e-2, "res_head": 6.3e-2, "pnp_is": 2.2e-3, "pnp_bf": 2.5e-2},
            "devices": devices if devices is not None else [
                {"element": element, "index": index, "name": f"X{element}{index}", "sigma": 1e-3,
                 "sensitivity": [3.4] * len(TEMPERATURES)}
                for element, index in [("offset", 0), ("source_a", 0), ("source_b", 0), ("q3_bias", 0)]
                + [(f"mirror_{side}", index) for side in "ab" for index in range(ROUND + 1)]],
        },
    }
    path = folder / "model.json"
    path.write_text(json.dumps(data))
    return path, data


def test_a_source_a_draw_moves_every_other_source_against_it(tmp_path):
    path, _ = parameters(tmp_path)
    _, (core, draws) = dies.load(path)
    threshold = np.zeros(len(draws.names))
    threshold[draws.names.index("Xsource_a0")] = 1e-3
    die = draws.die((threshold, {}), 27.0)
    assert die.source_b == pytest.approx(1 / 1.0034 - 1)
    assert np.allclose(die.mirror_a, 1 / 1.0034 - 1)
    assert die.offset == 0.0


def test_garbled_or_missing_parameters_fail(tmp_path):
    with pytest.raises(ValueError):
        dies.load(tmp_path / "absent.json")
    path, data = parameters(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError):
        dies.load(path)
    del data["mismatch"]["devices"][5]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        dies.load(path)
    path, _ = parameters(tmp_path, devices=[])
    with pytest.raises(ValueError):
        dies.load(path)
