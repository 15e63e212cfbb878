#!/usr/bin/env python3
import argparse
import os
import sys
from fractions import Fraction
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import make_core  # noqa: E402

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# LAYERS
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5)}

# PNP ARRAY
PNP_SIZE = 6.7
PNP_PITCH = 7.0
PNP_CENTRE = 3.35
BASE_RING = (0.945, 1.305)  # li rings of the kit cell, edges from the cell boundary
COLLECTOR_RING = (0.13, 0.625)
FRAME_HOLE = (1.305, 5.395)  # met1 kept off the emitter
RING_ROLES = ("q1", "q2", "q2", "dummy")  # from the centre 2 by 2 outwards; Q3 replaces four dummies
ARRAY = 2 * len(RING_ROLES)
Q3_COLUMNS = range(ARRAY // 2 - 2, ARRAY // 2 + 2)  # the middle four of the top row

# RESISTOR ROW
W = make_core.SEGMENT_W
L = make_core.SEGMENT_L
HEAD = 2.08  # poly beyond the POLYRES marker at each end
SEGMENT_SPACE = 0.48
PITCH = W + SEGMENT_SPACE
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
STUB_WIDTH = 0.4
DUMMIES = 1  # at each end of the row

# BUS LANE
LANE_NETS = ["c", "a", "e2", "vss", "b"]  # c leftmost, so that Q3's met3 reaches it without crossing
LANE_PITCH = 1.5
LANE_WIDTH = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, x0, y0, x1, y1, pitch):
    """A centred grid of square cuts inside the box."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    bottom = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# SEGMENT

def segment_cell():
    """One res_high_po segment, poly from x = 0 to W, the POLYRES marker from y = -L/2 to L/2."""
    cell = gdstk.Cell(f"res_high_po_w{W:g}_l{L:g}".replace(".", "p"))
    end = L / 2 + HEAD
    box(cell, POLY, 0, -end, W, end)
    box(cell, POLYRES, 0, -L / 2, W, L / 2)
    box(cell, NPC, -0.095, -end - 0.095, W + 0.095, end + 0.095)
    for sign in (1, -1):
        near, far = sign * L / 2, sign * (L / 2 + 2.0)
        slots = int((W - 2 * 0.265 - 0.19) / 0.71 + 1e-6) + 1
        left = (W - (slots - 1) * 0.71 - 0.19) / 2
        for k in range(slots):
            box(cell, LICON, left + k * 0.71, near, left + k * 0.71 + 0.19, far)
        box(cell, LI, 0, sign * (L / 2 - 0.08), W, sign * end)
        cuts(cell, MCON, 0.17, 0.08, min(near, far) + 0.01, W - 0.08, max(near, far) - 0.02, 0.36)
        box(cell, MET1, 0.02, sign * (L / 2 - 0.025), W - 0.02, sign * (L / 2 + 2.02))
    return cell


# PNP UNITS

def pnp_cells(library):
    raw = gdstk.read_rawcells(str(KIT_GDS))[PNP_CELL]
    library.add(raw)
    cells = {}
    for kind in ("active", "dummy"):
        cell = gdstk.Cell(f"pnp_{kind}")
        cell.add(gdstk.Reference(raw))
        outer, inner = COLLECTOR_RING[0], PNP_SIZE - COLLECTOR_RING[0]
        low, high = FRAME_HOLE
        box(cell, MET1, outer, outer, inner, low)
        box(cell, MET1, outer, high, inner, inner)
        box(cell, MET1, outer, low, low, high)
        box(cell, MET1, high, low, inner, high)

        # A dummy's emitter joins the frame through a bridge, not a filled frame, because metal
        # 3 um wide or more brings the wide-metal spacing rule (met1.3a) to the frame's corners.
        if kind == "dummy":
            box(cell, MET1, low - 0.1, PNP_CENTRE - 0.35, 1.9, PNP_CENTRE + 0.35)

        # ring contacts
        for outside, inside in (BASE_RING, COLLECTOR_RING):
            middle = (outside + inside) / 2
            far = PNP_SIZE - middle
            for k in range(6):
                along = 1.6 + k * 0.7
                for x, y in ((along, middle), (along, far), (middle, along), (far, along)):
                    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

        # emitter to met2
        if kind == "active":
            box(cell, MET2, 1.85, 1.85, 4.85, 4.85)
            for x in (2.75, 3.95):
                for y in (2.75, 3.95):
                    via1(cell, x, y)
        cells[kind] = cell
        library.add(cell)
    return cells


def ring_of(row, column):
    """0 for the centre 2 by 2, 1 for the ring around it, and so on outwards."""
    return max(abs(2 * row - ARRAY + 1), abs(2 * column - ARRAY + 1)) // 2


def pnp_roles():
    """{(row, column): role}, Q1 and Q2 sharing the array's centre."""
    roles = {}
    for row in range(ARRAY):
        for column in range(ARRAY):
            roles[row, column] = RING_ROLES[ring_of(row, column)]
    for column in Q3_COLUMNS:
        roles[ARRAY - 1, column] = "q3"
    return roles


# SEGMENT ORDER

def strings():
    """[(name, segments, start net, end net, {junction index: net})], as make_core writes them."""
    found = [(f"R1{chr(ord('A') + k)}", make_core.R1_SERIES, "b", "e2", {}) for k in range(make_core.R1_PARALLEL)]
    tap = make_core.R2 - make_core.R2_TAP
    found += [("R2A", make_core.R2, "a", "vss", {tap: "ta"}), ("R2B", make_core.R2, "b", "vss", {})]
    found += [("R3A", make_core.R3, "c", "a", {}), ("R3B", make_core.R3, "c", "b", {})]
    return found


def row_order(found):
    """Segments spread evenly over the row, the sequence mirrored about its middle."""
    rank = {name: k for k, (name, *_) in enumerate(found)}
    spread, middle = [], []
    for name, count, *_ in found:
        for k in range(count):
            place = Fraction(2 * k + 1, 2 * count)
            if place == Fraction(1, 2):
                middle.append((count, name, k))
            else:
                tie = rank[name] if place < Fraction(1, 2) else -rank[name]
                spread.append((place, tie, name, k))
    spread.sort()
    left = [(name, k) for place, _, name, k in spread if place < Fraction(1, 2)]
    right = [(name, k) for place, _, name, k in spread if place > Fraction(1, 2)]

    # shortest strings nearest the middle
    centre = []
    for count, name, k in sorted(middle):
        centre = centre + [(name, k)] if len(centre) % 2 else [(name, k)] + centre
    body = left + centre + right
    return [None] * DUMMIES + body + [None] * DUMMIES


# DRAWING

def draw(output):
    library = gdstk.Library("iref_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("iref_core")
    library.add(top)
    segment = segment_cell()
    library.add(segment)
    units = pnp_cells(library)

    # PNP array, centred on y = 0
    middle = ARRAY // 2
    array_base = -((ARRAY - 1) * PNP_PITCH + PNP_SIZE) / 2
    roles = pnp_roles()

    def centre(row, column):
        return (column * PNP_PITCH + PNP_CENTRE, array_base + row * PNP_PITCH + PNP_CENTRE)

    def strap(start, finish):
        """A met2 strap 1 um wide from one unit's centre to another's."""
        (x0, y0), (x1, y1) = centre(*start), centre(*finish)
        box(top, MET2, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)

    def ring(low, high):
        """A met2 ring through the centres of the units from (low, low) to (high, high)."""
        strap((low, low), (low, high))
        strap((high, low), (high, high))
        strap((low, low), (high, low))
        strap((low, high), (high, high))

    for (row, column), role in roles.items():
        x, y = centre(row, column)
        kind = "dummy" if role == "dummy" else "active"
        top.add(gdstk.Reference(units[kind], (x - PNP_CENTRE, y - PNP_CENTRE)))
    array_right = (ARRAY - 1) * PNP_PITCH + PNP_SIZE

    # met1 between the unit frames, all vss
    for k in range(ARRAY - 1):
        gap = k * PNP_PITCH + PNP_SIZE - COLLECTOR_RING[0]
        box(top, MET1, gap, array_base + COLLECTOR_RING[0], gap + PNP_PITCH - PNP_SIZE + 2 * COLLECTOR_RING[0],
            array_base + array_right - COLLECTOR_RING[0])
        box(top, MET1, COLLECTOR_RING[0], array_base + gap, array_right - COLLECTOR_RING[0],
            array_base + gap + PNP_PITCH - PNP_SIZE + 2 * COLLECTOR_RING[0])

    # implant between the units, so that neighbouring PSDM frames merge
    for k in range(ARRAY - 1):
        gap = k * PNP_PITCH + PNP_SIZE
        box(top, PSDM, gap, array_base, gap + PNP_PITCH - PNP_SIZE, array_base + array_right)
        box(top, PSDM, 0, array_base + gap, array_right, array_base + gap + PNP_PITCH - PNP_SIZE)

    # a: a met2 ring through the four Q1 emitters
    ring(middle - 1, middle)

    # e2: two met2 rings through the 32 Q2 emitters, linked twice on each side
    ring(middle - 2, middle + 1)
    ring(middle - 3, middle + 2)
    for k in (middle - 1, middle):
        for inner, outer in ((middle - 2, middle - 3), (middle + 1, middle + 2)):
            strap((k, inner), (k, outer))
            strap((inner, k), (outer, k))

    # c: a met2 line through the four Q3 emitters
    q3_low = min(Q3_COLUMNS)
    strap((ARRAY - 1, q3_low), (ARRAY - 1, max(Q3_COLUMNS)))

    # bus lane
    lane_left = array_right + 1.5
    lane = {net: lane_left + k * LANE_PITCH for k, net in enumerate(LANE_NETS)}
    reach = {net: [] for net in LANE_NETS}  # y where each lane line must reach

    # a: Q1 over both Q2 rings on met3, then met2 to the lane
    q1_x, q1_y = centre(middle, middle)
    out_x, _ = centre(middle, ARRAY - 1)
    via2(top, q1_x, q1_y)
    box(top, MET3, q1_x - 0.3, q1_y - 0.3, out_x + 0.3, q1_y + 0.3)
    via2(top, out_x, q1_y)
    box(top, MET2, out_x - 0.3, q1_y - 0.3, lane["a"] + 0.4, q1_y + 0.3)
    via2(top, lane["a"], q1_y)
    reach["a"].append(q1_y)

    # c: the Q3 line on met2 along the top row to the leftmost lane line
    q3_x, q3_y = centre(ARRAY - 1, q3_low)
    box(top, MET2, q3_x, q3_y - 0.5, lane["c"] + 0.4, q3_y + 0.5)
    via2(top, lane["c"], q3_y)
    reach["c"].append(q3_y)

    # e2: the outer ring's right side on to the lane, above Q1's exit
    ring_x, ring_y = centre(middle + 1, middle + 2)
    box(top, MET2, ring_x, ring_y - 0.5, lane["e2"] + 0.4, ring_y + 0.5)
    via2(top, lane["e2"], ring_y)
    reach["e2"].append(ring_y)

    # vss: from the met1 of a dummy in the right column, below Q1's exit
    vss_x, vss_y = centre(middle - 2, ARRAY - 1)
    via1(top, vss_x, vss_y)
    box(top, MET2, vss_x - 0.3, vss_y - 0.3, lane["vss"] + 0.4, vss_y + 0.3)
    via2(top, lane["vss"], vss_y)
    reach["vss"].append(vss_y)

    # resistor row
    found = strings()
    order = row_order(found)
    row_left = lane[LANE_NETS[-1]] + 2.0
    middle_x = [row_left + k * PITCH + W / 2 for k in range(len(order))]
    for k in range(len(order)):
        top.add(gdstk.Reference(segment, (row_left + k * PITCH, 0)))
    end = L / 2 + HEAD
    row_right = row_left + (len(order) - 1) * PITCH + W
    box(top, RPM, row_left - 0.2, -end - 0.2, row_right + 0.2, end + 0.2)
    box(top, PSDM, row_left - 0.2, -end - 0.2, row_right + 0.2, end + 0.2)

    # terminals: (channel, x, net); channel +1 is the upper heads, -1 the lower
    terminals = []
    junctions = []  # (channel, string, x0, x1, net)
    place = {(name, k): p for p, item in enumerate(order) if item for name, k in [item]}
    for name, count, start, finish, taps in found:
        xs = [middle_x[place[name, k]] for k in range(count)]
        terminals.append((1, xs[0], start))
        terminals.append((1 if count % 2 == 0 else -1, xs[-1], finish))
        for k in range(count - 1):
            channel = -1 if k % 2 == 0 else 1
            junctions.append((channel, name, xs[k], xs[k + 1], taps.get(k + 1)))
    for p, item in enumerate(order):
        if item is None:
            terminals += [(1, middle_x[p], "vss"), (-1, middle_x[p], "vss")]

    # tracks: one per string, then one per bus net, in each channel
    names = [name for name, *_ in found]
    for channel in (1, -1):
        buses = [net for net in LANE_NETS if any(c == channel and n == net for c, _, n in terminals)]
        first = end + 0.6
        track_y = {}
        for k, key in enumerate(names + buses):
            track_y[key] = channel * (first + k * TRACK_PITCH + TRACK_WIDTH / 2)

        def stub(x, y):
            box(top, MET1, x - STUB_WIDTH / 2, channel * (L / 2 + 1.5), x + STUB_WIDTH / 2, y + channel * 0.25)
            via1(top, x, y)

        for c, name, x0, x1, net in junctions:
            if c != channel:
                continue
            y = track_y[name]
            box(top, MET2, x0 - 0.25, y - TRACK_WIDTH / 2, x1 + 0.25, y + TRACK_WIDTH / 2)
            stub(x0, y)
            stub(x1, y)
            if net:
                label(top, MET2, net, (x0 + x1) / 2, y)
        for net in buses:
            y = track_y[net]
            xs = [x for c, x, n in terminals if c == channel and n == net]
            box(top, MET2, lane[net] - 0.4, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)
            via2(top, lane[net], y)
            reach[net].append(y)
            for x in xs:
                stub(x, y)

    # lane lines and port labels
    for net, ys in reach.items():
        box(top, MET3, lane[net] - LANE_WIDTH / 2, min(ys) - 0.3, lane[net] + LANE_WIDTH / 2, max(ys) + 0.3)
        if net != "e2":
            label(top, MET3, net, lane[net], (min(ys) + max(ys)) / 2)

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="build/layout/iref_core.gds")
    args = parser.parse_args()
    width, height = draw(args.output)
    print(f"iref_core: {width:.2f} x {height:.2f} um")
