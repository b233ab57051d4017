#!/usr/bin/env python3
"""Draws alpzet_array, 16 x 16 bit cells mirrored so that neighbours share contacts, rails and ties."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import bitcell  # noqa: E402

ROWS = 16
COLUMNS = 16

# column c carries bl{c} and blb{c}, row r carries wl{r}
BITLINE_X = bitcell.LABELS["bl"][0]
WORDLINE_Y = bitcell.LABELS["wl"][1]
LABEL_Y = 0.2

# the cells join vdd only along a column, so a bus under row 0 joins the columns
BUS_Y = -0.55


def placement(row, column):
    x = column * bitcell.WIDTH
    y = row * bitcell.HEIGHT
    flip_x = column % 2 == 1
    flip_y = row % 2 == 1
    if flip_x and flip_y:
        return db.DTrans(db.DTrans.R180, db.DVector(x + bitcell.WIDTH, y + bitcell.HEIGHT))
    if flip_x:
        return db.DTrans(db.DTrans.M90, db.DVector(x + bitcell.WIDTH, y))
    if flip_y:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y + bitcell.HEIGHT))
    return db.DTrans(db.DVector(x, y))


def port_labels():
    labels = []
    for column in range(COLUMNS):
        left = column * bitcell.WIDTH + BITLINE_X
        right = (column + 1) * bitcell.WIDTH - BITLINE_X
        bl, blb = (right, left) if column % 2 else (left, right)
        labels += [("metal2", f"bl{column}", bl, LABEL_Y), ("metal2", f"blb{column}", blb, LABEL_Y)]
    for row in range(ROWS):
        y = (row + 1) * bitcell.HEIGHT - WORDLINE_Y if row % 2 else row * bitcell.HEIGHT + WORDLINE_Y
        labels.append(("metal1", f"wl{row}", 0.0, y))
    labels += [("metal1", "vdd", *bitcell.LABELS["vdd"]), ("metal1", "vss", *bitcell.LABELS["vss"])]
    return labels


def supply_bus(array, layout):
    centre = bitcell.WIDTH / 2
    xs = [column * bitcell.WIDTH + centre for column in range(COLUMNS)]
    metal2 = array.shapes(layout.layer(*bitcell.LAYERS["metal2"]))
    via2 = array.shapes(layout.layer(*bitcell.LAYERS["via2"]))
    for x in xs:
        metal2.insert(db.DBox(x - 0.10, BUS_Y - 0.15, x + 0.10, -0.10))
        via2.insert(db.DBox(*bitcell.square(x, BUS_Y, bitcell.VIA)))
    bus = db.DBox(xs[0] - 0.145, BUS_Y - 0.10, xs[-1] + 0.145, BUS_Y + 0.10)
    array.shapes(layout.layer(*bitcell.LAYERS["metal3"])).insert(bus)


def draw(layout):
    cell = bitcell.draw(layout)
    array = layout.create_cell("alpzet_array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            array.insert(db.DCellInstArray(cell.cell_index(), placement(row, column)))

    supply_bus(array, layout)
    boundary = db.DBox(0, 0, COLUMNS * bitcell.WIDTH, ROWS * bitcell.HEIGHT)
    array.shapes(layout.layer(*bitcell.LAYERS["boundary"])).insert(boundary)
    for layer, name, x, y in port_labels():
        array.shapes(layout.layer(*bitcell.TEXT[layer])).insert(db.DText(name, x, y))
    return array


def main():
    bitcell.write(draw, "build/gds/alpzet_array.gds")


if __name__ == "__main__":
    main()
