#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_core import PNP_SIZE, Core  # noqa: E402

ROLES = [  # legend text, fill colour, what it marks
    ("Q1", 0xD62728, ["q1"]),
    ("Q2", 0x1F77B4, ["q2"]),
    ("Q3", 0x2CA02C, ["q3"]),
    ("dummy unit", 0xA0A0A0, ["dummy"]),
    ("R1", 0x9467BD, ["R1A", "R1B"]),
    ("R2a", 0xFF7F0E, ["R2A"]),
    ("R2b", 0x8C564B, ["R2B"]),
    ("R3a", 0xE377C2, ["R3A"]),
    ("R3b", 0x17BECF, ["R3B"]),
    ("dummy segment", 0x606060, [None]),
]
WIRING = {  # layer, datatype: outline colour
    (68, 20): 0x4080E0,
    (69, 20): 0xE0A020,
    (70, 20): 0x20B0B0,
    (71, 20): 0x808000,
    (72, 20): 0xC04080,
}
ROLE_LAYER = 1000


def overlay(layout, cell, core):
    """A box on a layer of its own over every unit and segment body, by role."""
    units = layout.dbu
    layers = []
    for index, (_, _, marks) in enumerate(ROLES):
        layer = layout.layer(ROLE_LAYER + index, 0)
        layers.append(layer)
        for site, role in core.units.items():
            if role in marks:
                x, y = core.unit_centre(*site)
                half = PNP_SIZE / 2 - 0.6
                cell.shapes(layer).insert(db.Box(int((x - half) / units), int((y - half) / units),
                                                 int((x + half) / units), int((y + half) / units)))
        for place, name in core.places.items():
            if name in marks:
                x = core.x_of(place)
                cell.shapes(layer).insert(db.Box(int((x - 1.2) / units), int(-9.6 / units),
                                                 int((x + 1.2) / units), int(9.6 / units)))
    return layers


def legend(layout, cell, layers):
    """Swatches and names under the block."""
    units = layout.dbu
    text_layer = layout.layer(ROLE_LAYER + 99, 0)
    box = cell.bbox()
    columns = (len(ROLES) + 1) // 2
    step = (box.width() * units) / columns
    for index, ((name, _, _), layer) in enumerate(zip(ROLES, layers)):
        x = box.left * units + (index % columns) * step
        top = box.bottom * units - 6.0 - (index // columns) * 10.0
        swatch = db.DBox(x, top - 6, x + 8, top)
        cell.shapes(layer).insert(swatch.to_itype(units))
        text = db.Text(name, db.Trans(int((x + 10) / units), int((top - 5.5) / units)))
        text.size = int(6.0 / units)
        cell.shapes(text_layer).insert(text)
    return text_layer


def plot(gds, png):
    core = Core().draw()
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = layout.top_cell()
    layers = overlay(layout, cell, core)
    text_layer = legend(layout, cell, layers)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in WIRING.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.frame_color = colour
        properties.fill_color = colour
        properties.dither_pattern = 1
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    for index, (_, colour, _) in enumerate(ROLES):
        properties = lay.LayerPropertiesNode()
        properties.source = f"{ROLE_LAYER + index}/0@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    properties = lay.LayerPropertiesNode()
    properties.source = f"{ROLE_LAYER + 99}/0@1"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "5")
    view.set_config("text-font", "0")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(str(png), 2000, 800, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/iref_core.gds")
    parser.add_argument("png", nargs="?", default="doc/figures/iref_core_layout.png")
    args = parser.parse_args()
    plot(args.gds, args.png)
