#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE))
import make_core  # noqa: E402
from wiring import Network  # noqa: E402

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# LAYERS
LAYER = {
    "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20), "psdm": (94, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
CUT_RULE = {  # size, space, enclosure kept on every side
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.09),
    "via2": (0.2, 0.2, 0.1),
    "via3": (0.2, 0.2, 0.1),
    "via4": (0.8, 0.8, 0.32),
}
BELOW = {"via1": "met1", "via2": "met2", "via3": "met3", "via4": "met4"}

# PNP ARRAY
PNP_SIZE = 6.7
PNP_PITCH = 7.0
PNP_CENTRE = 3.35
BASE_RING = (0.945, 1.305)  # li rings of the kit cell, edges from the cell boundary
COLLECTOR_RING = (0.13, 0.625)
FRAME_HOLE = (1.305, 5.395)  # met1 kept off the emitter
EMITTER = (1.825, 4.875)  # the kit cell's emitter met1
COLUMNS = 10  # a dummy column outside each Q3 pair
ROWS = 8
ARRAY_BOTTOM = 15.0
Q3_SITES = ((3, 1), (4, 1), (3, 8), (4, 8))  # (row, column), two units on each side

# RESISTOR ROW
W = make_core.SEGMENT_W
L = make_core.SEGMENT_L
SEGMENT_OHMS = 2420  # one segment at 27 C, heads included
HEAD = 2.08  # poly beyond the POLYRES marker at each end
SEGMENT_SPACE = 0.48
PITCH = W + SEGMENT_SPACE
HEAD_LOW, HEAD_HIGH = L / 2 - 0.025, L / 2 + 2.02  # head met1, from the row's centre line
HEAD_MIDDLE = (HEAD_LOW + HEAD_HIGH) / 2
HALF = W / 2 - 0.02  # half the width of head metal
BAND = HEAD_HIGH - HEAD_LOW

# Centre group, 17 places with a dummy in the middle. Each string of R1 and R3 has its centroid
# on the middle place, and the two strings of a pair are mirror images.
GROUP_SIZE = 17
GROUP_CHAINS = {  # places in series order, and the head where the string starts
    "R1A": ([0, 1, 12, 13, 14], "bottom"),
    "R1B": ([16, 15, 4, 3, 2], "bottom"),
    "R3A": ([5, 9, 10], "top"),
    "R3B": ([11, 7, 6], "top"),
}
WING = make_core.R2  # places on each side of the group, half of each R2 leg

# Bottom channel, one met3 track a slot, nearest the row first
SLOTS = ["R1A", "R1B", "R3A", "R3B", "b", "a", "R2A", "R2B"]
SLOT_WIDTH = {"R1A": 2.0, "R1B": 2.0, "R3A": 2.0, "R3B": 2.0, "b": 2.0, "a": 1.5, "R2A": 1.2, "R2B": 1.2}
SLOT_SPACE = 0.5
SLOT_START = -(HEAD_HIGH + 0.7)
A_COLUMN = 5.0  # half the width of the met4 column from the a track up to Q1

# Metal and via resistance allowed in each path, 0.1 % of its resistor, and between the legs of a pair
LIMITS = {"R1 loop": 6.0, "R2A": 97.0, "R2B": 97.0, "R3A": 7.0, "R3B": 7.0, "Q3 emitter": 1.0}
MATCH = {("R2A", "R2B"): 9.7, ("R3A", "R3B"): 0.7}


def snap(value):
    return round(value / 0.005) * 0.005


def opposite(end):
    return "bottom" if end == "top" else "top"


def side(end):
    return 1 if end == "top" else -1


class Core:
    """The drawing and its wiring network."""

    def __init__(self):
        self.library = gdstk.Library("iref_core", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("iref_core")
        self.library.add(self.top)
        self.network = Network()
        self.places = {}  # row place: (string, index in the string), or None for a dummy
        self.units = {}  # (row, column): role
        self.ports = {}  # port: (layer, x, y)

    # PRIMITIVES

    def box(self, layer, x0, y0, x1, y1, cell=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        (cell or self.top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def cut_array(self, layer, x0, y0, x1, y1, lower=None, upper=None, cell=None):
        """Cuts of `layer` filling a box with their enclosure kept inside it; the count joins lower
        to upper in the network."""
        size, space, margin = CUT_RULE[layer]
        pitch = size + space
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        counts = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * margin - 0.01
            counts.append(int((room - size) / pitch + 1e-9) + 1 if room >= size else 0)
        nx, ny = counts
        if nx * ny == 0:
            raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
        left = math.ceil((x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2) / 0.005 - 1e-6) * 0.005
        bottom = math.ceil((y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2) / 0.005 - 1e-6) * 0.005
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size, cell)
        if lower is not None:
            self.network.cuts(layer, lower, upper, nx * ny)
        return nx * ny

    def label(self, layer, text, x, y, port=True):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        if port:
            self.ports[text] = (layer, x, y)

    # RESISTOR ROW

    def segment_cell(self):
        """One res_high_po segment, poly from x = 0 to W, the POLYRES marker from y = -L/2 to L/2."""
        cell = gdstk.Cell(f"res_high_po_w{W:g}_l{L:g}".replace(".", "p"))
        end = L / 2 + HEAD
        self.box("poly", 0, -end, W, end, cell)
        self.box("polyres", 0, -L / 2, W, L / 2, cell)
        self.box("npc", -0.095, -end - 0.095, W + 0.095, end + 0.095, cell)
        for sign in (1, -1):
            near, far = sign * L / 2, sign * (L / 2 + 2.0)
            slots = int((W - 2 * 0.265 - 0.19) / 0.71 + 1e-6) + 1
            left = (W - (slots - 1) * 0.71 - 0.19) / 2
            for k in range(slots):
                self.box("licon", left + k * 0.71, near, left + k * 0.71 + 0.19, far, cell)
            self.box("li1", 0, sign * (L / 2 - 0.08), W, sign * end, cell)
            self.mcon_count = self.cut_array("mcon", 0, min(near, far) - 0.05, W, max(near, far) + 0.05, cell=cell)
            self.box("met1", 0.02, sign * (L / 2 - 0.025), W - 0.02, sign * (L / 2 + 2.02), cell)
        return cell

    def x_of(self, place):
        return (place - len(self.places) // 2) * PITCH

    def head_box(self, place, end):
        x = self.x_of(place)
        return (x - HALF, min(side(end) * HEAD_LOW, side(end) * HEAD_HIGH),
                x + HALF, max(side(end) * HEAD_LOW, side(end) * HEAD_HIGH))

    def bridge(self, first, second, end):
        """Adjacent heads joined on met1."""
        x0, y0, _, y1 = self.head_box(first, end)
        x1 = self.head_box(second, end)[2]
        self.box("met1", x0, y0, x1, y1)
        self.network.strap("met1", ("met1", first, end), ("met1", second, end),
                           abs(self.x_of(second) - self.x_of(first)), BAND)

    def lift(self, place, end, layers):
        """A stack of head-sized pads over one head, up to the last of `layers`."""
        x0, y0, x1, y1 = self.head_box(place, end)
        for cut, upper in layers:
            self.box(upper, x0, y0, x1, y1)
            self.cut_array(cut, x0, y0, x1, y1, (BELOW[cut], place, end), (upper, place, end))

    def jump(self, first, second, end):
        """Heads joined on met2 across the heads between them, inside the head band."""
        for place in (first, second):
            self.lift(place, end, [("via1", "met2")])
        x0, y0, _, y1 = self.head_box(min(first, second), end)
        x1 = self.head_box(max(first, second), end)[2]
        self.box("met2", x0, y0, x1, y1)
        self.network.strap("met2", ("met2", first, end), ("met2", second, end),
                           abs(self.x_of(second) - self.x_of(first)), BAND)

    def slot_y(self, name):
        index = SLOTS.index(name)
        top = SLOT_START - sum(SLOT_WIDTH[slot] + SLOT_SPACE for slot in SLOTS[:index])
        return top - SLOT_WIDTH[name], top

    def riser(self, place, slot):
        """A met2 riser from a lower head down to its slot's track."""
        self.lift(place, "bottom", [("via1", "met2")])
        x0, _, x1, _ = self.head_box(place, "bottom")
        low, high = self.slot_y(slot)
        self.box("met2", x0, low, x1, -HEAD_LOW)
        self.cut_array("via2", x0, low, x1, high, ("riser", place), ("slot", slot, place))
        self.network.strap("met2", ("met2", place, "bottom"), ("riser", place), -HEAD_MIDDLE - (low + high) / 2,
                           2 * HALF)
        return ("slot", slot, place)

    def track(self, slot, taps):
        """One met3 track along a slot through its taps, each (x, node)."""
        low, high = self.slot_y(slot)
        taps = sorted(taps, key=lambda tap: tap[0])
        self.box("met3", taps[0][0] - HALF, low, taps[-1][0] + HALF, high)
        for (x0, first), (x1, second) in zip(taps, taps[1:]):
            self.network.strap("met3", first, second, x1 - x0, high - low)

    # PNP ARRAY

    def pnp_cells(self):
        raw = gdstk.read_rawcells(str(KIT_GDS))[PNP_CELL]
        self.library.add(raw)
        cells = {}
        for kind in ("active", "dummy"):
            cell = gdstk.Cell(f"pnp_{kind}")
            cell.add(gdstk.Reference(raw))
            outer, inner = COLLECTOR_RING[0], PNP_SIZE - COLLECTOR_RING[0]
            low, high = FRAME_HOLE
            self.box("met1", outer, outer, inner, low, cell)
            self.box("met1", outer, high, inner, inner, cell)
            self.box("met1", outer, low, low, high, cell)
            self.box("met1", high, low, inner, high, cell)

            # A dummy's emitter joins the frame through a bridge, not a filled frame, because metal
            # 3 um wide or more brings the wide-metal spacing rule (met1.3a) to the frame's corners.
            if kind == "dummy":
                self.box("met1", low - 0.1, PNP_CENTRE - 0.35, 1.9, PNP_CENTRE + 0.35, cell)

            # ring contacts
            for outside, inside in (BASE_RING, COLLECTOR_RING):
                middle = (outside + inside) / 2
                far = PNP_SIZE - middle
                for k in range(6):
                    along = 1.6 + k * 0.7
                    for x, y in ((along, middle), (along, far), (middle, along), (far, along)):
                        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, cell)

            # emitter to a met2 pad
            if kind == "active":
                low, high = EMITTER
                self.box("met2", low, low, high, high, cell)
                self.emitter_cuts = self.cut_array("via1", low, low, high, high, cell=cell)
            cells[kind] = cell
            self.library.add(cell)
        return cells

    def unit_centre(self, row, column):
        return (column - (COLUMNS - 1) / 2) * PNP_PITCH, ARRAY_BOTTOM + PNP_CENTRE + row * PNP_PITCH

    def unit_roles(self):
        roles = {}
        for row in range(ROWS):
            for column in range(COLUMNS):
                ring = max(abs(2 * row - ROWS + 1), abs(2 * column - COLUMNS + 1)) // 2
                roles[row, column] = {0: "q1", 1: "q2", 2: "q2"}.get(ring, "dummy")
        for site in Q3_SITES:
            roles[site] = "q3"
        return roles

    def emitter_stack(self, row, column, layers):
        """Pads over one emitter up to the last of `layers`, each as wide as the emitter."""
        x, y = self.unit_centre(row, column)
        half = (EMITTER[1] - EMITTER[0]) / 2
        self.network.cuts("via1", ("emitter", row, column), ("met2", row, column), self.emitter_cuts)
        for cut, upper in layers:
            self.box(upper, x - half, y - half, x + half, y + half)
            self.cut_array(cut, x - half, y - half, x + half, y + half, (BELOW[cut], row, column), (upper, row, column))

    # DRAWING

    def draw(self):
        segment = self.segment_cell()
        self.library.add(segment)
        units = self.pnp_cells()
        self.draw_array(units)
        self.draw_row(segment)
        self.draw_wiring()
        (x0, y0), (x1, y1) = self.top.bounding_box()
        self.size = (x1 - x0, y1 - y0)
        return self

    def draw_array(self, units):
        self.units = self.unit_roles()
        for (row, column), role in self.units.items():
            x, y = self.unit_centre(row, column)
            kind = "dummy" if role == "dummy" else "active"
            self.top.add(gdstk.Reference(units[kind], (x - PNP_CENTRE, y - PNP_CENTRE)))
        left = self.unit_centre(0, 0)[0] - PNP_CENTRE
        right = self.unit_centre(0, COLUMNS - 1)[0] + PNP_CENTRE
        top = self.unit_centre(ROWS - 1, 0)[1] + PNP_CENTRE
        self.array_box = (left, ARRAY_BOTTOM, right, top)
        ring = COLLECTOR_RING[0]
        gap = PNP_PITCH - PNP_SIZE

        # met1 between the unit frames, all vss, and implant between the units so that neighbouring
        # PSDM frames merge
        for column in range(COLUMNS - 1):
            edge = left + column * PNP_PITCH + PNP_SIZE
            self.box("met1", edge - ring, ARRAY_BOTTOM + ring, edge + gap + ring, top - ring)
            self.box("psdm", edge, ARRAY_BOTTOM, edge + gap, top)
        for row in range(ROWS - 1):
            edge = ARRAY_BOTTOM + row * PNP_PITCH + PNP_SIZE
            self.box("met1", left + ring, edge - ring, right - ring, edge + gap + ring)
            self.box("psdm", left, edge, right, edge + gap)

        # vss: a met2 strip over the bottom row, on via arrays along every frame band beneath it
        self.vss_strip = (ARRAY_BOTTOM + ring, ARRAY_BOTTOM + PNP_SIZE - ring)
        self.box("met2", left + ring, self.vss_strip[0], right - ring, self.vss_strip[1])
        for column in range(COLUMNS):
            x = left + column * PNP_PITCH
            for low, high in ((ring, FRAME_HOLE[0]), (FRAME_HOLE[1], PNP_SIZE - ring)):
                self.cut_array("via1", x + ring, ARRAY_BOTTOM + low, x + PNP_SIZE - ring, ARRAY_BOTTOM + high)
        self.label("met2", "vss", 0.0, ARRAY_BOTTOM + PNP_CENTRE)

        # Q2: a met3 stripe along each row, joined by a met3 column at each side
        roles = self.units
        outer = self.unit_centre(0, 2)[0] - 3.885  # the column's outer edge, over the e2 head
        for row in range(ROWS):
            columns = [column for column in range(COLUMNS) if roles[row, column] == "q2"]
            for column in columns:
                self.emitter_stack(row, column, [("via2", "met3")])
            runs, run = [], []
            for column in columns:
                if run and column != run[-1] + 1:
                    runs.append(run)
                    run = []
                run.append(column)
            if run:
                runs.append(run)
            y = self.unit_centre(row, 0)[1]
            for run in runs:
                x0 = self.unit_centre(row, run[0])[0]
                x1 = self.unit_centre(row, run[-1])[0]
                x0 = outer if run[0] == 2 else x0 - 1.6
                x1 = -outer if run[-1] == COLUMNS - 3 else x1 + 1.6
                self.box("met3", x0, y - 1.5, x1, y + 1.5)
                for column in run[:-1]:
                    self.network.strap("met3", ("met3", row, column), ("met3", row, column + 1), PNP_PITCH, 3.0)
        q2_rows = sorted({row for (row, column), role in roles.items() if role == "q2"})
        self.q2_rows = q2_rows

        # Q1: a met2 plate joining the four emitters, the a port at its centre
        centre_x, centre_y = 0.0, (self.unit_centre(ROWS // 2 - 1, 0)[1] + self.unit_centre(ROWS // 2, 0)[1]) / 2
        self.array_centre = (centre_x, centre_y)
        self.box("met2", -5.2, centre_y - 5.2, 5.2, centre_y + 5.2)
        for (row, column), role in roles.items():
            if role == "q1":
                self.network.cuts("via1", ("emitter", row, column), ("met2", row, column), self.emitter_cuts)
                self.network.strap("met2", ("met2", row, column), "a", PNP_PITCH / math.sqrt(2), 5.2)
        self.box("met3", -2.5, centre_y - 2.5, 2.5, centre_y + 2.5)
        self.cut_array("via2", -2.5, centre_y - 2.5, 2.5, centre_y + 2.5, "a", ("met3", "a"))
        self.label("met2", "a", 0.0, centre_y)

        # Q3: pads up to met5 at each unit
        for row, column in Q3_SITES:
            self.emitter_stack(row, column, [("via2", "met3"), ("via3", "met4")])
            x, y = self.unit_centre(row, column)
            self.box("met4", x - 2.0, y - 2.0, x + 2.0, y + 2.0)
            self.cut_array("via4", x - 2.0, y - 2.0, x + 2.0, y + 2.0, ("met4", row, column), ("met5", row, column))

    def draw_row(self, segment):
        wing = ["A" if k % 4 in (0, 3) else "B" for k in range(WING)]
        group = [None] * GROUP_SIZE
        for name, (places, _) in GROUP_CHAINS.items():
            for place in places:
                group[place] = name
        order = [None] + [f"R2{letter}" for letter in wing] + group + \
                [f"R2{'B' if letter == 'A' else 'A'}" for letter in wing] + [None]
        self.places = {place: name for place, name in enumerate(order)}
        self.group_start = 1 + WING
        end = L / 2 + HEAD
        for place in self.places:
            self.top.add(gdstk.Reference(segment, (self.x_of(place) - W / 2, 0)))
        left = self.x_of(0) - W / 2
        right = self.x_of(len(order) - 1) + W / 2
        self.box("rpm", left - 0.2, -end - 0.2, right + 0.2, end + 0.2)
        self.box("psdm", left - 0.2, -end - 0.2, right + 0.2, end + 0.2)
        self.row_box = (left, -end, right, end)

        # series order of every string, and its start
        self.chains = {}
        for name in ("R2A", "R2B"):
            self.chains[name] = ([place for place, string in self.places.items() if string == name], "bottom")
        for name, (group_places, start) in GROUP_CHAINS.items():
            self.chains[name] = ([self.group_start + place for place in group_places], start)
        for name, (places, start) in self.chains.items():
            end = start
            for place in places:
                self.network.body(("T", place, end), ("T", place, opposite(end)), SEGMENT_OHMS, name)
                for head in (end, opposite(end)):
                    self.network.cuts("mcon", ("T", place, head), ("met1", place, head), self.mcon_count)
                end = opposite(end)

    def draw_wiring(self):
        network = self.network
        group = self.group_start
        slot_taps = {slot: [] for slot in SLOTS}

        # series joins
        for name, (places, start) in self.chains.items():
            end = start
            for first, second in zip(places, places[1:]):
                end = opposite(end)
                if abs(second - first) == 1:
                    self.bridge(first, second, end)
                elif name.startswith("R2") and (first < group) == (second < group):
                    self.jump(first, second, end)
                else:
                    assert end == "bottom", f"{name} joins {first} and {second} across the channel from its upper heads"
                    slot = name
                    for place in (first, second):
                        slot_taps[slot].append((self.x_of(place), self.riser(place, slot)))

        # ends of each string: (place, head)
        ends = {}
        for name, (places, start) in self.chains.items():
            ends[name] = ((places[0], start), (places[-1], start if len(places) % 2 == 0 else opposite(start)))

        # b: R1's tops, R3B's end and R2B's top on one track, the port in the middle
        for place, head in (ends["R1A"][0], ends["R1B"][0], ends["R3B"][1], ends["R2B"][0]):
            assert head == "bottom"
            slot_taps["b"].append((self.x_of(place), self.riser(place, "b")))
        slot_taps["b"].append((0.0, "b"))
        self.label("met3", "b", 0.0, sum(self.slot_y("b")) / 2)

        # a: R3A's end and R2A's top, up to Q1 on a met4 column over the middle dummy
        for place, head in (ends["R3A"][1], ends["R2A"][0]):
            assert head == "bottom"
            slot_taps["a"].append((self.x_of(place), self.riser(place, "a")))
        slot_taps["a"].append((0.0, ("slot", "a", "column")))
        low, high = self.slot_y("a")
        _, centre_y = self.array_centre
        self.box("met4", -A_COLUMN, low, A_COLUMN, centre_y + 2.5)
        self.cut_array("via3", -A_COLUMN, low, A_COLUMN, high, ("slot", "a", "column"), ("met4", "a", "bottom"))
        self.cut_array("via3", -2.5, centre_y - 2.5, 2.5, centre_y + 2.5, ("met3", "a"), ("met4", "a", "top"))
        network.strap("met4", ("met4", "a", "bottom"), ("met4", "a", "top"), centre_y - (low + high) / 2,
                      2 * A_COLUMN)

        for slot, taps in slot_taps.items():
            self.track(slot, taps)

        # c: a met5 bar over the upper heads, the port in its middle, columns up to Q3 at each side
        bar_low, bar_high = HEAD_MIDDLE - 1.6, HEAD_MIDDLE + 1.6
        q3_x = abs(self.unit_centre(*Q3_SITES[0])[0])
        self.box("met5", -q3_x - 2.0, bar_low, q3_x + 2.0, bar_high)
        self.label("met5", "c", 0.0, HEAD_MIDDLE)
        for place, head in (ends["R3A"][0], ends["R3B"][0]):
            assert head == "top"
            self.lift(place, head, [("via1", "met2"), ("via2", "met3"), ("via3", "met4")])
            x = self.x_of(place)
            self.box("met4", x - 2.0, bar_low, x + 2.0, bar_high)
            self.cut_array("via4", x - 2.0, bar_low, x + 2.0, bar_high, ("met4", place, head), ("met5", "c", place))
            network.strap("met5", "c", ("met5", "c", place), abs(x), bar_high - bar_low)
        rows = sorted({row for row, _ in Q3_SITES})
        for sign in (-1, 1):
            x = sign * q3_x
            corner = ("met5", "c", sign)
            network.strap("met5", "c", corner, q3_x, bar_high - bar_low)
            top_y = self.unit_centre(rows[-1], 0)[1] + 2.0
            self.box("met5", x - 2.0, bar_low, x + 2.0, top_y)
            previous, previous_y = corner, HEAD_MIDDLE
            for row in rows:
                column = next(c for r, c in Q3_SITES if r == row and (c > COLUMNS / 2) == (sign > 0))
                y = self.unit_centre(row, column)[1]
                network.strap("met5", previous, ("met5", row, column), y - previous_y, 4.0)
                previous, previous_y = ("met5", row, column), y

        # e2: R1's ends up to the Q2 columns on met3
        for place, head in (ends["R1A"][1], ends["R1B"][1]):
            assert head == "top"
            self.lift(place, head, [("via1", "met2"), ("via2", "met3")])
            x = self.x_of(place)
            sign = 1 if x > 0 else -1
            column = 2 if sign < 0 else COLUMNS - 3
            inner = self.unit_centre(0, column)[0] - sign * 1.5
            outer = x + sign * HALF
            top_y = self.unit_centre(self.q2_rows[-1], 0)[1] + 1.5
            self.box("met3", outer, HEAD_LOW, inner, top_y)
            # e2 is labelled, though not a port, so that benches still find it under a layout fault
            if sign < 0:
                self.label("met3", "e2", (outer + inner) / 2, HEAD_MIDDLE, port=False)
            previous, previous_y = ("met3", place, head), HEAD_MIDDLE
            for row in self.q2_rows:
                y = self.unit_centre(row, column)[1]
                network.strap("met3", previous, ("met3", row, column), y - previous_y, abs(inner - outer))
                previous, previous_y = ("met3", row, column), y

        # vss: R2's ends and both end dummies to the strip under the array, on met3 over the upper heads
        last = len(self.places) - 1
        assert ends["R2A"][1] == (last - 2, "bottom") and ends["R2B"][1] == (last - 1, "bottom")
        self.bridge(last - 2, last - 1, "bottom")
        self.bridge(last - 1, last, "bottom")
        array_left, _, array_right, _ = self.array_box
        for place in (0, last):
            x = self.x_of(place)
            sign = 1 if x > 0 else -1
            x0, _, x1, _ = self.head_box(place, "top")
            self.box("met1", x0, -HEAD_HIGH, x1, HEAD_HIGH)
            self.lift(place, "top", [("via1", "met2"), ("via2", "met3")])
            corner = (array_right - 0.2) if sign > 0 else (array_left + 0.2)
            inner = corner - sign * 4.0
            self.box("met3", x + sign * HALF, HEAD_LOW, inner, HEAD_HIGH + 2.5)
            self.box("met3", corner, HEAD_LOW, inner, self.vss_strip[1])
            self.cut_array("via2", corner, self.vss_strip[0], inner, self.vss_strip[1], ("met3", "vss", sign),
                           ("met2", "vss", sign))
            network.strap("met3", ("met3", place, "top"), ("met3", "vss", sign), abs((corner + inner) / 2 - x),
                          HEAD_HIGH + 2.5 - HEAD_LOW)
            network.strap("met2", ("met2", "vss", sign), "vss", abs((corner + inner) / 2),
                          self.vss_strip[1] - self.vss_strip[0])
        network.strap("met1", ("met1", last, "bottom"), ("met1", last, "top"), 2 * HEAD_MIDDLE, 2 * HALF)

        # middle dummy: both heads to the array's met1 frames
        middle = self.group_start + GROUP_SIZE // 2
        assert self.places[middle] is None
        x0, _, x1, _ = self.head_box(middle, "top")
        self.box("met1", x0, -HEAD_HIGH, x1, ARRAY_BOTTOM + 0.6)

        # ta: the junction of R2A at the start-up tap
        places, _ = self.chains["R2A"]
        tap = make_core.R2 - make_core.R2_TAP
        first, second = places[tap - 1], places[tap]
        head = "top" if tap % 2 else "bottom"
        self.label("met1", "ta", (self.x_of(first) + self.x_of(second)) / 2, side(head) * HEAD_MIDDLE)

    # FIGURES

    def paths(self):
        """Metal and via resistance of each path, in ohm."""
        network = self.network
        q2 = {("emitter", row, column): 1.0 for (row, column), role in self.units.items() if role == "q2"}
        q3 = {("emitter", row, column): 1.0 for row, column in Q3_SITES}
        figures = {}
        figures["R1 loop"] = network.drop({"b": 1.0}, {node: 1.0 / len(q2) for node in q2}, {"R1A", "R1B"}, "b", q2)
        for leg in ("A", "B"):
            figures[f"R2{leg}"] = network.drop({"a": 1.0, "b": 1.0}, {"vss": 2.0}, {"R2A", "R2B"}, leg.lower(), "vss")
        for leg in ("A", "B"):
            figures[f"R3{leg}"] = network.drop({"c": 2.0}, {"a": 1.0, "b": 1.0}, {"R3A", "R3B"}, "c", leg.lower())
        figures["Q3 emitter"] = network.drop({"c": 1.0}, {node: 1.0 / len(q3) for node in q3}, set(), "c", q3)
        return figures

    def centroids(self):
        """x of each string's segments and y too for the PNP groups, averaged."""
        found = {}
        for place, name in self.places.items():
            found.setdefault(name or "dummy segment", []).append((self.x_of(place), 0.0))
        for site, role in self.units.items():
            found.setdefault(role, []).append(self.unit_centre(*site))
        return {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                for name, points in found.items()}

    def write(self, output):
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(output)


def violations(figures):
    """Paths over their limit and pairs that do not match, as lines of text."""
    found = []
    for name, limit in LIMITS.items():
        if name not in figures:
            found.append(f"{name}: no figure")
        elif not figures[name] <= limit:
            found.append(f"{name}: {figures[name]:.3f} ohm, over {limit:g}")
    for (first, second), limit in MATCH.items():
        if first in figures and second in figures:
            difference = abs(figures[first] - figures[second])
            if not difference <= limit:
                found.append(f"{first} and {second} differ by {difference:.3f} ohm, over {limit:g}")
    return found


def report(core, figures):
    lines = [f"iref_core: {core.size[0]:.2f} x {core.size[1]:.2f} um", "metal and vias in each path (ohm):"]
    for name, ohms in figures.items():
        lines.append(f"  {name:12s} {ohms:7.3f}  limit {LIMITS[name]:g}")
    for (first, second), limit in MATCH.items():
        lines.append(f"  {first} - {second}  {figures[first] - figures[second]:+7.3f}  limit {limit:g} either way")
    return lines


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="build/layout/iref_core.gds")
    args = parser.parse_args()
    core = Core().draw()
    core.write(args.output)
    figures = core.paths()
    print("\n".join(report(core, figures)))
    broken = violations(figures)
    if broken:
        sys.exit("wiring rule broken: " + "; ".join(broken))
