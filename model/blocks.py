"""Block simulations that give the model its parameters, and the whole circuit it is held against."""
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure.raw import MeasureError, read_raw, vector
from measure.trim_search import check_log

from .core import BITS, CORE, TOP_CODE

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
FEEDBACK = 1e5      # ohm from the amplifier's output current to its input difference, against its 0.36 S
OFFSET_LIMIT = 5e-3  # V; an input difference beyond it is no offset of a working amplifier
OUTPUTS = (0.2, 0.6, 1.0)
CODES = (0, TOP_CODE)
SHIFTED_OUTPUT = 0.6  # V on the outputs of the shifted copies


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
    """VEB and base current of one unit at every current and temperature, each unit fed from an ideal
    current."""
    lines = [f"model pnp: VEB of one {UNIT_PNP} unit against emitter current", *includes(settings)]
    bases = []
    for index, current in enumerate(PNP_CURRENTS):
        lines += [f"XQ{index} 0 0 e{index} {UNIT_PNP}", f"I{index} 0 e{index} {current:g}"]
        bases.append(f"@q.xq{index}.q{UNIT_PNP}[ib]".lower())
    body = [f"save {' '.join(f'v(e{index})' for index in range(len(PNP_CURRENTS)))} {' '.join(bases)}"]
    lines += control(body + temperature_loop(["op"], "pnp"))
    plots = by_temperature(run(folder, "pnp", lines))
    currents, celsius, veb, base = [], [], [], []
    for temperature, plot in plots.items():
        for index, current in enumerate(PNP_CURRENTS):
            currents.append(current)
            celsius.append(temperature)
            veb.append(float(value(plot, f"v(e{index})")[0]))
            base.append(abs(float(value(plot, f"i({bases[index]})")[0])))
    return np.array(currents), np.array(celsius), np.array(veb), np.array(base)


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
    """The outputs' switch gates for a code: a set bit pulls its gate low, as the kit inverters do."""
    return " ".join("0" if code >> bit & 1 else "vdd" for bit in range(BITS))


def outputs_line(name, code, out_a, out_b, test):
    """Both outputs at a code in normal mode: rounding finger on, output A steered to out_a."""
    return f"{name} vdd 0 vg vcas {code_pins(code)} 0 0 {out_a} {out_b} {test} iref_outputs"


def device_path(instance, device, model):
    return f"@m.{instance}.{device}.m{model}".lower()


def shift_lines(instance, devices, shift):
    """Adds shift to the delvto of each kit device (name, model) in instance, on top of what the
    corner put there."""
    lines = []
    for device, model in devices:
        path = device_path(instance, device, model)
        lines += [f"let shifted = {path}[delvto] + {shift:g}", f"alter {path}[delvto] = shifted"]
    return lines


def sources(settings, folder, nodes, low, high, step, copies, probes, shift):
    """Every source on vg against vg from low to high, at each temperature, with the core nodes held
    where nodes (temperature to va, vb, vc) puts them and both outputs at codes 0 and 127 into each
    output voltage.

    copies maps a copy's instance name to its block (iref_sources or iref_outputs) and the devices
    (name, model) whose delvto the copy shifts by shift. probes maps an instance to the devices whose
    drain currents are saved; the shifted copies run at code 127 into SHIFTED_OUTPUT.
    """
    lines = [
        "model sources: core sources, Q3 bias and outputs against vg",
        *includes(settings),
        "Vsupply vdd 0 {vdd}",
        "Vg vg 0 0.9",
        "xbias vdd 0 vg vcas iref_cascode_bias",
        "xsources vdd 0 vg vcas na nb nc iref_sources",
        "Va na 0 0.7",
        "Vb nb 0 0.7",
        "Vc nc 0 0.7",
    ]
    saved = ["i(va)", "i(vb)", "i(vc)"]
    for output in OUTPUTS:
        for code in CODES:
            tag = f"{code}_{int(round(output * 10))}"
            lines += [
                outputs_line(f"xoutputs{tag}", code, f"outa{tag}", f"outb{tag}", f"test{tag}"),
                f"Vouta{tag} outa{tag} 0 {output:g}",
                f"Voutb{tag} outb{tag} 0 {output:g}",
                f"Vtest{tag} test{tag} 0 {output:g}",
            ]
            saved += [f"i(vouta{tag})", f"i(voutb{tag})"]

    lines += ["", "* COPIES WITH SHIFTED THRESHOLDS", "Ea ea 0 na 0 1", "Eb eb 0 nb 0 1", "Ec ec 0 nc 0 1"]
    for instance, (block, _) in copies.items():
        if block == "iref_sources":
            lines += [f"{instance} vdd 0 vg vcas ea eb ec iref_sources"]
        else:
            lines += [outputs_line(instance, TOP_CODE, "held", "held", "held")]
    lines += [f"Vheld held 0 {SHIFTED_OUTPUT:g}"]
    for instance, devices in probes.items():
        saved += [f"{device_path(instance, device, model)}[id]" for device, model in devices]

    body = [f"save {' '.join(saved)}"]
    for instance, (_, devices) in copies.items():
        body += shift_lines(instance, devices, shift)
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
            "vg": np.real(plot.scale),
            "a": np.abs(value(plot, "i(va)")),
            "b": np.abs(value(plot, "i(vb)")),
            "c": np.abs(value(plot, "i(vc)")),
        }
        for output in OUTPUTS:
            for code in CODES:
                tag = f"{code}_{int(round(output * 10))}"
                table[f"out{tag}"] = np.abs(value(plot, f"i(vouta{tag})"))
                table[f"bout{tag}"] = np.abs(value(plot, f"i(voutb{tag})"))
        drains = {}
        for instance, devices in probes.items():
            for device, model in devices:
                # ngspice writes a saved device current as i(@m...[id])
                drains[instance, device] = np.abs(value(plot, f"i({device_path(instance, device, model)}[id])"))
        tables[temperature] = (table, drains)
    return tables


# AMPLIFIER

def amplifier(settings, folder, nodes, vg_points, devices, shift):
    """The offset that the loop keeps: the voltage between the amplifier's inputs at which its current
    into vg is zero, with vg held at the running point and node a's input at the core's node. A
    transresistance from the output current back to the inputs finds it in one operating point.

    Each device (name, model) of devices also gets a copy of the amplifier with that device's delvto
    shifted by shift, its output held at vg by a copy of vg's voltage. Returns, a temperature, the
    input difference (inp - inn) of the amplifier (key None) and of each copy.
    """
    lines = [
        "model amplifier: input difference at zero current into vg",
        *includes(settings),
        "Vsupply vdd 0 {vdd}",
        "Vg vg 0 0.9",
        "xbias vdd 0 vg vcas iref_cascode_bias",
        "Vinn inn 0 0.7",
        "xamp vdd 0 inp inn vg vg vcas iref_amp",
        f"Hdiff inp inn Vg {-FEEDBACK:g}",
        "",
        "* COPIES WITH SHIFTED THRESHOLDS",
        "Eheld held 0 vg 0 1",
    ]
    saved = ["v(inp)", "v(inn)"]
    for device, _ in devices:
        name = device.lower()
        lines += [
            f"xamp_{name} vdd 0 inp_{name} inn out_{name} vg vcas iref_amp",
            f"Vsense_{name} out_{name} held 0",
            f"Hdiff_{name} inp_{name} inn Vsense_{name} {-FEEDBACK:g}",
        ]
        saved.append(f"v(inp_{name})")
    body = [f"save {' '.join(saved)}"]
    for device, model in devices:
        body += shift_lines(f"xamp_{device.lower()}", [(device, model)], shift)
    for temperature in TEMPERATURES:
        va, _, _ = nodes[temperature]
        body += [
            f"option temp = {temperature}",
            f"alter vinn dc = {va:.9g}",
            f"alter vg dc = {vg_points[temperature]:.9g}",
            "op",
            *write_point("amplifier"),
        ]
    lines += control(body)
    plots = by_temperature(run(folder, "amplifier", lines))
    result = {}
    for temperature, plot in plots.items():
        inn = float(value(plot, "v(inn)")[0])
        points = {None: float(value(plot, "v(inp)")[0]) - inn}
        for device, _ in devices:
            points[device] = float(value(plot, f"v(inp_{device.lower()})")[0]) - inn
        result[temperature] = points
    return result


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
        "xiref vdd 0 out_a out_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0",
        "+ c0 c1 c2 c3 c4 c5 c6 done iref_top",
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
    A and B, the Q3 bias and output A at the code with its rounding finger on, and the amplifier's
    input-referred voltage."""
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
        outputs_line("xoutputs", code, "out", "outb", "test"),
        "Vout out 0 0.6",
        "Voutb outb 0 0.6",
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
