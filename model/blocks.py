"""Block simulations that give the model its parameters, and the whole circuit it is held against."""
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure.raw import MeasureError, read_raw, vector
from measure.trim_search import check_log

from .core import CORE

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
KIT_INVERTERS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
UNIT_PNP = CORE.UNIT_PNP
TIMEOUT_S = 600

TEMPERATURES = (-40, -15, 10, 27, 35, 60, 85)
PNP_CURRENTS = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6, 30e-6)  # per unit, around Q2's 0.3 and Q3's 10 uA
SEGMENT_W = CORE.SEGMENT_W
SEGMENT_L = CORE.SEGMENT_L
SEGMENT_CURRENT = 5e-6
OFFSET_SPAN = 2e-4  # V between the amplifier's inputs, each side of zero
OUTPUTS = (0.2, 0.6, 1.0)
CODES = (0, 63)


# RUNS

def run(folder, name, lines, raw=None):
    """Writes a deck, runs ngspice in folder, fails on any error that its log reports and reads the
    raw file that the deck writes (NAME.raw unless raw names another)."""
    raw = folder / f"{raw or name}.raw"
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasureError("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    raw.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run([executable, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice timed out after {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    check_log(result.stdout + result.stderr, f"{name}.log")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return read_raw(raw)


def includes(settings, *extra):
    return [f".include {path}" for path in (settings["header"], settings["netlist"], *extra)]


def control(body):
    return [
        ".control",
        "set num_threads=1",
        *body,
        ".endc",
        ".end",
    ]


def write_point(name):
    return [
        "if $?appendwrite",
        f"  write {name}.raw",
        "else",
        "  set appendwrite",
        f"  write {name}.raw",
        "  unset appendwrite",
        "end",
    ]


def temperature_loop(body, name, temperatures=TEMPERATURES):
    return [
        f"foreach temperature {' '.join(str(t) for t in temperatures)}",
        "  option temp = $temperature",
        *("  " + line for line in body),
        *("  " + line for line in write_point(name)),
        "end",
    ]


def by_temperature(plots, temperatures=TEMPERATURES):
    if len(plots) != len(temperatures):
        raise MeasureError(f"expected {len(temperatures)} plots, one a temperature, found {len(plots)}")
    return dict(zip(temperatures, plots))


def value(plot, name):
    return np.real(vector(plot, name))


# PNP UNIT

def pnp(settings, folder):
    """VEB of one unit at every current and temperature, each unit fed from an ideal current."""
    lines = [f"model pnp: VEB of one {UNIT_PNP} unit against emitter current", *includes(settings)]
    for index, current in enumerate(PNP_CURRENTS):
        lines += [f"XQ{index} 0 0 e{index} {UNIT_PNP}", f"I{index} 0 e{index} {current:g}"]
    lines += control(temperature_loop(["op"], "pnp"))
    plots = by_temperature(run(folder, "pnp", lines))
    currents, celsius, veb = [], [], []
    for temperature, plot in plots.items():
        for index, current in enumerate(PNP_CURRENTS):
            currents.append(current)
            celsius.append(temperature)
            veb.append(float(value(plot, f"v(e{index})")[0]))
    return np.array(currents), np.array(celsius), np.array(veb)


# RESISTOR SEGMENT

def segment(settings, folder):
    """One segment and one twice as long, each fed from an ideal current, against temperature."""
    lines = [
        "model segment: one res_high_po segment and one twice as long",
        *includes(settings),
        f"XR1 r1 0 0 sky130_fd_pr__res_high_po w={SEGMENT_W} l={SEGMENT_L}",
        f"XR2 r2 0 0 sky130_fd_pr__res_high_po w={SEGMENT_W} l={2 * SEGMENT_L}",
        f"I1 0 r1 {SEGMENT_CURRENT:g}",
        f"I2 0 r2 {SEGMENT_CURRENT:g}",
        *control(temperature_loop(["op"], "segment")),
    ]
    plots = by_temperature(run(folder, "segment", lines))
    celsius = np.array(list(plots))
    single = np.array([float(value(plot, "v(r1)")[0]) for plot in plots.values()]) / SEGMENT_CURRENT
    double = np.array([float(value(plot, "v(r2)")[0]) for plot in plots.values()]) / SEGMENT_CURRENT
    return celsius, single, double


# SOURCES AND MIRRORS

def code_pins(code):
    """A mirror's switch gates for a code: a set bit pulls its gate low, as the kit inverters do."""
    return " ".join("0" if code >> bit & 1 else "vdd" for bit in range(6))


def sources(settings, folder, nodes, low, high, step):
    """Every source on vg against vg from low to high, at each temperature, with the core nodes held
    where nodes (temperature to va, vb, vc) puts them and each mirror at codes 0 and 63 into each
    output voltage."""
    lines = [
        "model sources: core sources, Q3 bias and mirrors against vg",
        *includes(settings),
        "Vsupply vdd 0 {vdd}",
        "Vg vg 0 0.9",
        "xbias vdd 0 vg vcas iref_cascode_bias",
        "xsources vdd 0 vg vcas na nb nc iref_sources",
        "Va na 0 0.7",
        "Vb nb 0 0.7",
        "Vc nc 0 0.7",
    ]
    for output in OUTPUTS:
        for code in CODES:
            tag = f"{code}_{int(round(output * 10))}"
            lines += [
                f"xmirror{tag} vdd 0 vg vcas {code_pins(code)} 0 0 out{tag} test{tag} iref_mirror",
                f"Vout{tag} out{tag} 0 {output:g}",
                f"Vtest{tag} test{tag} 0 {output:g}",
            ]
    body = []
    for temperature in TEMPERATURES:
        va, vb, vc = nodes[temperature]
        body += [
            f"option temp = {temperature}",
            f"alter va dc = {va:.9g}",
            f"alter vb dc = {vb:.9g}",
            f"alter vc dc = {vc:.9g}",
            f"dc vg {low:.6f} {high:.6f} {step:.6f}",
            *write_point("sources"),
        ]
    lines += control(body)
    plots = by_temperature(run(folder, "sources", lines))
    tables = {}
    for temperature, plot in plots.items():
        table = {
            "vg": value(plot, "v(vg)") if "v(vg)" in plot.variables else np.real(plot.scale),
            "a": np.abs(value(plot, "i(va)")),
            "b": np.abs(value(plot, "i(vb)")),
            "c": np.abs(value(plot, "i(vc)")),
        }
        for output in OUTPUTS:
            for code in CODES:
                tag = f"{code}_{int(round(output * 10))}"
                table[f"out{tag}"] = np.abs(value(plot, f"i(vout{tag})"))
        tables[temperature] = table
    return tables


# AMPLIFIER

def amplifier(settings, folder, nodes, vg_points):
    """The amplifier's current into vg against the voltage between its inputs, with vg held at the
    running point and the inputs at the core's nodes. Its zero is the offset that the loop keeps."""
    lines = [
        "model amplifier: current into vg against the input difference",
        *includes(settings),
        "Vsupply vdd 0 {vdd}",
        "Vg vg 0 0.9",
        "xbias vdd 0 vg vcas iref_cascode_bias",
        "xamp vdd 0 inp inn vg vg vcas iref_amp",
        "Vinn inn 0 0.7",
        "Vdiff inp inn 0",
    ]
    body = []
    for temperature in TEMPERATURES:
        va, vb, _ = nodes[temperature]
        body += [
            f"option temp = {temperature}",
            f"alter vinn dc = {va:.9g}",
            f"alter vg dc = {vg_points[temperature]:.9g}",
            f"dc vdiff {-OFFSET_SPAN:g} {OFFSET_SPAN:g} {OFFSET_SPAN / 50:g}",
            *write_point("amplifier"),
        ]
    lines += control(body)
    plots = by_temperature(run(folder, "amplifier", lines))
    return {temperature: (np.real(plot.scale), value(plot, "i(vg)")) for temperature, plot in plots.items()}


# WHOLE CIRCUIT

def whole_circuit(settings, folder, code, output):
    """Both outputs of the whole circuit at one code and output voltage, one operating point a
    temperature, each checked as the sign-off benches check theirs."""
    kit = Path(settings["pdk_root"]) / KIT_INVERTERS
    lines = [
        f"model circuit: both outputs at code {code}, {output:g} V, against temperature",
        *includes(settings, ROOT / "ip" / "iref_top.spice", BENCHES / "held_code.spice",
                  BENCHES / "code_select.spice", kit),
        f".param code={code}",
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 1",
        "Cdecouple vdd 0 100p",
        "xiref vdd 0 out_a out_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 0",
        "+ c0 c1 c2 c3 c4 c5 done iref_top",
        "Rtest test 0 10meg",
        f"Va out_a 0 {output:g}",
        f"Vb out_b 0 {output:g}",
        f".include {BENCHES / 'running_state.inc'}",
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        f".include {BENCHES / 'settled_op.inc'}",
        f"foreach temperature {' '.join(str(t) for t in TEMPERATURES)}",
        "  option temp = $temperature",
        f"  .include {BENCHES / 'checked_op.inc'}",
        "end",
        ".endc",
        ".end",
    ]
    return by_temperature(run(folder, "circuit", lines, raw="points"))


# NOISE AT 10 KHZ

def sense(name, source):
    """.noise takes a voltage, so a current is read as volts across a noiseless 1 ohm transresistance."""
    return f"Hsense_{name} sense_{name} 0 {source} 1"


def noise_run(output, source):
    """One .noise run; its spectral densities go to noise_OUTPUT.raw."""
    return [f"noise v(sense_{output}) {source} lin 1 10k 10k 1",
            f"write noise_{output}.raw onoise_spectrum inoise_spectrum"]


def noise(settings, folder, celsius, point, vg, code):
    """Noise densities at 10 kHz of the blocks on vg, each with vg held: the current of core sources
    A and B, the Q3 bias and output A at the code, and the amplifier's input-referred voltage."""
    lines = [
        "model noise: blocks on vg with vg held, and the amplifier alone",
        *includes(settings),
        "Vsupply vdd 0 {vdd}",
        f"Vg vg 0 dc {vg:.9g} ac 1",
        "xbias vdd 0 vg vcas iref_cascode_bias",
        "xsources vdd 0 vg vcas na nb nc iref_sources",
        f"Va na 0 {point['va']:.9g}",
        f"Vb nb 0 {point['vb']:.9g}",
        f"Vc nc 0 {point['vc']:.9g}",
        f"xmirror vdd 0 vg vcas {code_pins(code)} 0 0 out test iref_mirror",
        "Vout out 0 0.6",
        "Vtest test 0 0.6",
        *(sense(name, f"V{name}") for name in ("a", "b", "c", "out")),
        "",
        "* AMPLIFIER, ITS OUTPUT AND BIAS HELD AT VG",
        f"Vamp_g amp_g 0 {vg:.9g}",
        "xbias_amp vdd 0 amp_g amp_cas iref_cascode_bias",
        "xamp vdd 0 amp_p amp_n amp_g amp_g amp_cas iref_amp",
        f"Vamp_n amp_n 0 {point['va']:.9g}",
        f"Vamp_diff amp_p amp_n dc {point['va'] - point['vb']:.9g} ac 1",
        sense("amp", "Vamp_g"),
        ".control",
        "set num_threads=1",
        f"option temp = {celsius:g}",
        "op",
        *(line for name in ("a", "b", "c", "out") for line in noise_run(name, "vg")),
        *noise_run("amp", "vamp_diff"),
        ".endc",
        ".end",
    ]
    for name in ("a", "b", "c", "out"):
        (folder / f"noise_{name}.raw").unlink(missing_ok=True)
    plot = run(folder, "noise", lines, raw="noise_amp")[-1]
    densities = {"amplifier": float(np.abs(value(plot, "inoise_spectrum"))[0])}
    for name in ("a", "b", "c", "out"):
        plot = read_raw(folder / f"noise_{name}.raw")[-1]
        densities[name] = float(np.abs(value(plot, "onoise_spectrum"))[0])
    return densities
