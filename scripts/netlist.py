"""Devices shared by the scripts that type out regular netlists."""
import argparse
from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
SWITCH = "sky130_fd_pr__pfet_01v8"  # standard threshold: an off lvt switch leaked 34 nA a unit at ff and 85 C
STRIP_W = 0.84       # every source on vg is built of strips this wide, so the corners move them alike
SOURCE_L = 9         # the length of every source strip
SWITCH_W = 0.84      # one unit's switch, as wide as its source so that narrow-width effects match
SWITCH_L = 0.5
STACK = 2            # strips in series in every matched source on vg: four times a strip's area for its current
UNIT_STACK_RATIO = 2.08  # finger units in one stack's current at tt, for switch widths


def device(name, drain, gate, source, body, model, width, length, count=1):
    """One device, or `count` alike devices in parallel typed as one instance: m multiplies it, and
    mult scales the kit's threshold mismatch to their joint area (it divides by sqrt(l w mult)), so
    the instance draws the mismatch of the whole group. One instance instead of `count` makes every
    operating point about twice as fast."""
    diffusion = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    line = (f"X{name} {drain} {gate} {source} {body} {model} w={width} l={length} "
            f"ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}")
    return line + (f" m={count} mult={count}" if count > 1 else "")


def switch_width(units):
    """Switches carry the same current for their width, so every source sees the same VSD."""
    return round(SWITCH_W * units, 2)


def strips(name, drain, count):
    """A source of `count` strips in parallel, gates on vg."""
    return [device(name, drain, "vg", "vdd", "vdd", PFET, STRIP_W, SOURCE_L, count)]


def stacks(name, drain, count):
    """A matched source of `count` stacks in parallel, each STACK strips in series, gates on vg. The
    stacks of one source are typed as one column of instances with m = count; their inner nodes sit at
    the same voltages."""
    nodes = ["vdd"] + [f"{name.lower()}_{k}" for k in range(1, STACK)] + [drain]
    return [device(f"{name}_{k + 1}", nodes[k + 1], "vg", nodes[k], "vdd", PFET, STRIP_W, SOURCE_L, count)
            for k in range(STACK)]


def part_stack(name, drain, share):
    """`share` of one stack's current from two long strip-wide devices in series, for setting a source
    between whole stacks."""
    length = round(SOURCE_L * STACK / share / 2, 2)
    middle = f"{name.lower()}_part"
    return [device(f"{name}_PART_1", middle, "vg", "vdd", "vdd", PFET, STRIP_W, length),
            device(f"{name}_PART_2", drain, "vg", middle, "vdd", PFET, STRIP_W, length)]


def write_netlist(build, default):
    """Writes what build() returns to the path on the command line, or else to default."""
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=default)
    Path(parser.parse_args().output).write_text(build())
