#!/usr/bin/env python3
"""Draws alpzet_bitcell, the 6T cell, with klayout.db under the kit's logic rules."""

import sys
from pathlib import Path

import klayout.db as db

# cell pitch in um, with the edge shapes shared by the mirrored neighbours
WIDTH = 3.63
HEIGHT = 1.28

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0),
    "boundary": (189, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

CONT = 0.16
VIA = 0.19

# Only the bl half of the cell is listed. The blb half is the same drawing turned by 180 degrees
# about the cell centre.
BOXES = {
    "activ": [
        (0.27, -0.15, 0.77, 0.64),      # pull-down, 0.50 wide
        (0.455, 0.49, 0.755, 0.79),     # storage node contact
        (0.53, 0.79, 0.68, 1.13),       # access device, 0.15 wide
        (0.455, 1.13, 0.755, 1.43),     # bitline contact
        (1.41, -0.15, 2.265, 0.15),     # pull-up source with the abutted well tie
        (1.485, 0.15, 1.635, 0.49),     # pull-up, 0.15 wide
        (1.41, 0.49, 1.71, 0.79),       # storage node contact
        (-0.20, 1.125, 0.20, 1.435),    # substrate tie
    ],
    "poly": [
        (0.09, 0.255, 1.305, 0.385),    # inverter gate, 0.13 over the pull-down
        (1.305, 0.22, 1.815, 0.42),     # 0.20 over the pull-up
        (1.815, 0.255, 2.44, 0.385),    # on to its contact beside the other inverter
        (1.04, 0.60, 1.34, 0.93),       # contact pad of the other inverter's gate
        (-0.15, 0.63, 0.15, 1.035),     # wordline contact pad
        (-0.15, 0.885, 0.86, 1.035),    # wordline, 0.15 over the access device
    ],
    "psd": [
        (1.185, -0.33, 1.935, 0.97),    # pull-up, with the abutted well tie beyond its edge
        (-0.23, 0.96, 0.23, 1.60),      # substrate tie
    ],
    "nwell": [(1.10, -0.46, 2.53, HEIGHT + 0.46)],
    "metal1": [
        (-0.145, -0.105, 0.55, 0.105),  # vss
        (0.475, 0.56, 1.69, 0.72),      # q
        (1.11, 0.56, 1.27, 0.88),       # q to the other gate
        (0.50, 1.065, 0.71, 1.495),     # bl
        (1.43, -0.105, 2.245, 0.105),   # vdd
        (-0.20, 0.665, 0.20, 0.895),    # wl
        (-0.20, 1.165, 0.20, 1.395),    # substrate tie
    ],
    "metal2": [
        (0.505, -0.15, 0.705, 1.43),    # bl
        (1.715, -0.15, 1.915, 1.43),    # vdd
        (-0.245, -0.15, 0.245, 0.15),   # vss landing
        (-0.245, 0.54, 0.245, 0.88),    # wl landing
        (-0.245, 1.13, 0.245, 1.43),    # vss landing
    ],
    "metal3": [
        (-0.145, -0.10, WIDTH + 0.145, 0.10),   # vss
        (-0.145, 0.54, WIDTH + 0.145, 0.74),    # wl
    ],
    # the two vss rails meet only here, so the cell is tied in one piece on its own
    "metal4": [(-0.10, -0.145, 0.10, HEIGHT + 0.145)],
}

CONTACTS = [(0.42, 0.0), (0.605, 0.64), (0.605, 1.28), (1.56, 0.0), (2.115, 0.0), (1.56, 0.64),
            (0.0, 1.28), (0.0, 0.78), (1.19, 0.75)]
VIAS1 = [(0.0, 0.0), (0.605, 1.28), (1.815, 0.0), (0.0, 0.78), (0.0, 1.28)]
VIAS2 = [(0.0, 0.0), (0.0, 1.28), (0.0, 0.64)]
VIAS3 = [(0.0, 0.0), (0.0, 1.28)]

# port labels on metal1, origin inside the shape
LABELS = {"bl": (0.605, 1.28), "blb": (WIDTH - 0.605, 0.0), "wl": (0.0, 0.78), "q": (0.90, 0.64),
          "qb": (WIDTH - 0.90, HEIGHT - 0.64), "vdd": (1.815, 0.0), "vss": (0.20, 0.0)}


def square(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def turned(box):
    x1, y1, x2, y2 = box
    return (WIDTH - x2, HEIGHT - y2, WIDTH - x1, HEIGHT - y1)


def half_boxes():
    boxes = {name: list(shapes) for name, shapes in BOXES.items()}
    boxes["cont"] = [square(x, y, CONT) for x, y in CONTACTS]
    boxes["via1"] = [square(x, y, VIA) for x, y in VIAS1]
    boxes["via2"] = [square(x, y, VIA) for x, y in VIAS2]
    boxes["via3"] = [square(x, y, VIA) for x, y in VIAS3]
    return boxes


def draw(layout):
    cell = layout.create_cell("alpzet_bitcell")
    for name, shapes in half_boxes().items():
        region = db.Region()
        for box in shapes + [turned(box) for box in shapes]:
            region.insert(db.DBox(*box).to_itype(layout.dbu))
        layer = layout.layer(*LAYERS[name])
        cell.shapes(layer).insert(region.merged())

    cell.shapes(layout.layer(*LAYERS["boundary"])).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    text_layer = layout.layer(*TEXT["metal1"])
    for port, (x, y) in LABELS.items():
        cell.shapes(text_layer).insert(db.DText(port, x, y))
    return cell


def write(draw_top, default):
    """Draws one top cell with draw_top into the GDS named on the command line."""
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(default)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_top(layout)
    layout.write(str(target))


def main():
    write(draw, "build/gds/alpzet_bitcell.gds")


if __name__ == "__main__":
    main()
