"""Antenna case: one minimum NMOS gate tied to a Metal1 wire"""

import sys

import klayout.db as kdb

# layer numbers of the kit's layer table
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)


def draw(path, wire_um):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("long_wire")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(x0, y0, x1, y1))

    # gate of 0.13 by 0.15 um
    box(ACTIV, 0, 0, 1000, 150)
    box(GATPOLY, 435, -180, 565, 800)

    # poly head, contact and a Metal1 wire of the given length from it
    box(GATPOLY, 400, 500, 600, 900)
    box(CONT, 420, 620, 580, 780)
    box(METAL1, 350, 550, 650, 850)
    box(METAL1, 650, 550, 650 + round(wire_um * 1000), 850)
    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1], float(sys.argv[2]))
