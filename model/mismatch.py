"""Threshold draws of the matched devices: the kit's coefficients, the areas of the netlist, and what
a draw does to its source or to the amplifier's offset, measured on shifted copies in the block runs."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.raw import MeasureError

from .core import ROUND, TOP_CODE

SHIFT = 1e-3             # V added to the delvto of one strip position in a copy of the sources or outputs
AMPLIFIER_SHIFT = 1e-4   # V added to the delvto of one amplifier device in its copy
NOMINAL_SOURCES = "xsources"
NOMINAL_OUTPUTS = f"xoutputs{TOP_CODE}_6"  # the outputs at the copies' own code and 0.6 V

SOURCE_DEVICE = re.compile(r"XM([ABQ])(_PART)?_(\d+)", re.IGNORECASE)
OUTPUT_DEVICE = re.compile(r"XM([AB])(BASE_PART|BASE|F(\d)|R)_(\d+)", re.IGNORECASE)
SOURCE_ELEMENTS = {"A": "source_a", "B": "source_b", "Q": "q3_bias"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# NETLIST

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    @property
    def area(self):
        """W L mult in um2, as the kit divides its threshold coefficient by its root."""
        return self.params["w"] * self.params["l"] * self.params.get("mult", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path):
    """Kit devices of every subcircuit in a netlist: name to a list of Device."""
    result, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = result.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            params = {}
            for word in words[len(plain):]:
                key, _, text = word.partition("=")
                try:
                    params[key.lower()] = float(text)
                except ValueError:
                    raise MeasureError(f"{path}: {words[0]} has a parameter that is not a number: {word}") from None
            current.append(Device(words[0], plain[1:-1], plain[-1], params))
    return result


def block(circuits, name):
    if name not in circuits:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return circuits[name]


# KIT COEFFICIENTS

def included(header, ending):
    for match in re.finditer(r"^\.include\s+\"?([^\"\s]+)", Path(header).read_text(), re.MULTILINE):
        if match.group(1).endswith(ending):
            path = Path(match.group(1))
            if not path.is_file():
                raise MeasureError(f"the header includes {path}, which is not there")
            return path.read_text()
    raise MeasureError(f"the header {header} includes no {ending}")


def kit_coefficients(header):
    """The kit's matching constants for the resistors and the PNP unit, from the files that the corner's
    header loads. The W3p40 unit scales the W0p68 device's constants by factors of its own."""
    factor = mismatch_factor(header)
    constants = global_constants(header)
    bjt = included(header, "models_bjt.spice")
    unit = re.search(r"\.subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40\b(.*?)\.ends", bjt, re.DOTALL)
    if unit is None:
        raise MeasureError("the kit's BJT models hold no W3p40 PNP unit")
    scales = {name: (float(scale), constant) for name, scale, constant in
              re.findall(rf"(mm_bf|mm_is)\s*=\s*\{{({NUMBER})\*(sw_mm_\w+)\*", unit.group(1))}
    if set(scales) != {"mm_bf", "mm_is"}:
        raise MeasureError("the W3p40 PNP unit's mismatch is not the scaled W0p68 one that the model reads")

    def constant(name):
        if name.lower() not in constants:
            raise MeasureError(f"the kit's global models set no {name}")
        return factor * constants[name.lower()]

    return {
        "res_body": constant("sw_mm_sky130_fd_pr__res_high_po"),
        "res_head": constant("sw_mm_sky130_fd_pr__res_generic_po_head"),
        "pnp_is": scales["mm_is"][0] * constant(scales["mm_is"][1]),
        "pnp_bf": scales["mm_bf"][0] * constant(scales["mm_bf"][1]),
    }


def mismatch_factor(header):
    found = re.search(rf"^\.param\s+mismatch_factor\s*=\s*({NUMBER})", Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise MeasureError(f"the header {header} sets no mismatch_factor")
    return float(found.group(1))


def global_constants(header):
    return {name.lower(): float(value) for name, value in
            re.findall(rf"^\+\s*(sw_mm_\w+)\s*=\s*({NUMBER})", included(header, "models_global.spice"),
                       re.MULTILINE)}


class ThresholdDraws:
    """The 1 sigma of delvto that the kit draws for a device, from the FET's own expressions.

    Each FET subcircuit puts its mismatch into delvto, for some models behind geometry factors, as
    constant * AGAUSS / sqrt(l w mult). delvto is linear in the draw, so its value with the draw at 1
    less its value with the draw at 0 is the sigma, whatever the corner terms are, which are set to 0.
    """

    def __init__(self, header):
        self.names = {"mismatch_factor": mismatch_factor(header), "mc_mm_switch": 1.0}
        self.names.update(global_constants(header))
        self.text = included(header, "models_fet.spice")
        self.expressions = {}

    def subcircuit(self, model):
        if model not in self.expressions:
            found = re.search(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\s*\.model", self.text,
                              re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if found is None:
                raise MeasureError(f"the kit's FET models hold no subcircuit {model}")
            body = " ".join(logical_lines(found.group(1)))
            assignments = re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", body)
            if "delvto" not in [name.lower() for name, _ in assignments]:
                raise MeasureError(f"the kit's {model} sets no delvto, where the model reads its threshold draw")
            self.expressions[model] = assignments
        return self.expressions[model]

    def sigma(self, device):
        values = []
        for draw in (1.0, 0.0):
            names = dict(self.names, l=device.params["l"], w=device.params["w"],
                         mult=device.params.get("mult", 1.0), agauss_draw=draw)
            for name, expression in self.subcircuit(device.model):
                try:
                    names[name.lower()] = evaluate(expression, names)
                except MeasureError:
                    if name.lower() == "delvto":
                        raise
            values.append(names["delvto"])
        return abs(values[0] - values[1])


def evaluate(expression, names):
    """A kit expression of numbers, names, + - * /, brackets, sqrt() and AGAUSS(0,1.0,1); corner terms
    (sw_ names that the global models do not set) count as 0."""
    code = re.sub(r"agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", "agauss_draw", expression.lower())
    if re.search(r"[^\w\s.+\-*/()]", code) or "**" in code:
        raise MeasureError(f"a kit expression the model can't read: {expression}")
    namespace = {"sqrt": np.sqrt}
    for name in re.findall(r"[a-z_]\w*", code):
        if name in names:
            namespace[name] = names[name]
        elif name.startswith("sw_") and not name.startswith("sw_mm_"):
            namespace[name] = 0.0
        elif name != "sqrt":
            raise MeasureError(f"a kit expression names {name}, which the model has no value for: {expression}")
    return float(eval(code, {"__builtins__": {}}, namespace))


# MATCHED SOURCES

@dataclass
class Matched:
    element: str     # source_a, source_b, q3_bias, mirror_a or mirror_b
    index: int       # in a mirror: 0 base, 1 + bit, ROUND the rounding finger; else 0
    chain: str       # strips in series, whose drain current is the last strip's
    strip: int       # position in the chain from vdd, from 1
    device: Device


def matched_sources(circuits):
    result = []
    for device in block(circuits, "iref_sources"):
        match = SOURCE_DEVICE.fullmatch(device.name)
        if match:
            letter, part, strip = match.groups()
            result.append(Matched(SOURCE_ELEMENTS[letter.upper()], 0, f"{letter}{part or ''}".upper(),
                                  int(strip), device))
    return result


def matched_outputs(circuits):
    result = []
    for device in block(circuits, "iref_outputs"):
        match = OUTPUT_DEVICE.fullmatch(device.name)
        if match:
            side, kind, bit, strip = match.groups()
            kind = kind.upper()
            index = 0 if kind.startswith("BASE") else ROUND if kind == "R" else 1 + int(bit)
            result.append(Matched(f"mirror_{side.lower()}", index, f"{side}{kind}".upper(), int(strip), device))
    return result


def check_matched(sources, outputs):
    """Every element that the model draws must be found in the netlist."""
    found = {(m.element, m.index) for m in sources + outputs}
    wanted = {("source_a", 0), ("source_b", 0), ("q3_bias", 0)}
    wanted |= {(f"mirror_{side}", index) for side in "ab" for index in range(ROUND + 1)}
    missing = sorted(wanted - found)
    if missing:
        raise MeasureError(f"the netlist lacks the matched sources {missing}")


def chain_ends(matched):
    ends = {}
    for item in matched:
        if item.chain not in ends or item.strip > ends[item.chain].strip:
            ends[item.chain] = item
    return ends


COPIES = {"iref_sources": ("xsources_shift", NOMINAL_SOURCES), "iref_outputs": ("xoutputs_shift", NOMINAL_OUTPUTS)}


def copies_and_probes(sources, outputs):
    """The shifted copies of the sources run, one a strip position and block, and the drains to save."""
    copies, probes = {}, {}
    for block_name, matched in (("iref_sources", sources), ("iref_outputs", outputs)):
        prefix, nominal = COPIES[block_name]
        ends = [(item.device.name, item.device.model) for item in chain_ends(matched).values()]
        probes[nominal] = ends
        for strip in sorted({item.strip for item in matched}):
            copies[f"{prefix}{strip}"] = (block_name, [(item.device.name, item.device.model)
                                                       for item in matched if item.strip == strip])
            probes[f"{prefix}{strip}"] = ends
    return copies, probes


def at_current(table, values, current):
    if not table["a"].min() < current < table["a"].max():
        raise MeasureError(f"source A's {1e6 * current:.3f} uA is outside the sources run's sweep")
    order = np.argsort(table["a"])
    return float(np.interp(np.log(current), np.log(table["a"][order]), values[order]))


def source_sensitivities(block_name, matched, tables, currents):
    """d ln I / d delvto of the source that each matched device belongs to, at each temperature at
    source A's current there. tables holds (table, drains) a temperature from the sources run."""
    prefix, nominal = COPIES[block_name]
    ends = chain_ends(matched)
    result = {}
    for temperature, (table, drains) in tables.items():
        totals = {}
        for item in ends.values():
            key = item.element, item.index
            totals[key] = totals.get(key, 0.0) + drains[nominal, item.device.name]
        for item in matched:
            end = ends[item.chain].device.name
            change = (drains[f"{prefix}{item.strip}", end] - drains[nominal, end]) / SHIFT
            slope = change / totals[item.element, item.index]
            result.setdefault(item.device.name, {})[temperature] = at_current(table, slope, currents[temperature])
    return result


def amplifier_devices(circuits):
    return [device for device in block(circuits, "iref_amp") if "fet" in device.model]
