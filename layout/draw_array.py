#!/usr/bin/env python3
"""Draws the halbit bitcell and the 16 x 16 array under the kit's ordinary logic rules.

Writes build/gds/bitcell.gds and build/gds/array.gds. Units are um, and the cell's origin is its
lower left corner. Shapes that neighbours share (bitline, supply and word-line contacts) are centred
on the cell edge, so they overlap exactly in the mirrored array.
"""

import argparse
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

ROWS = 16
COLUMNS = 16

# devices at the schematic's sizes
ACCESS_W, ACCESS_L = 0.50, 0.30
PULLDOWN_W, PULLDOWN_L = 1.40, 0.35
PULLUP_W, PULLUP_L = 0.42, 0.15

CONTACT = 0.17
VIA_SIZE = 0.15
VIA2_SIZE = 0.20

# x of the left n-diffusion (licon.14 from the shared word-line contact at x = 0) and of the
# left p-diffusion (diff/tap.9 and nwell enclosure from the pull-down)
N_LEFT = 0.275
P_LEFT = N_LEFT + PULLDOWN_W + 0.34 + 0.18
# the q and qb gates turn down and up in a 0.3 um gap between the pull-ups, 0.075 um from both
WIDTH = 2 * (P_LEFT + PULLUP_W + 0.15)

# y of the gates, bottom edges
ACCESS_Y = 0.14
PULLDOWN_Y = 0.78
PULLUP_Y = PULLDOWN_Y + PULLDOWN_L - PULLUP_L
# where the n-diffusion widens from the access device to the pull-down (poly.4 from the word
# line's end cap) and where the butted taps start (poly.6: 0.3 um from the gates)
WIDEN_Y = ACCESS_Y + ACCESS_L + 0.075
TAP_Y = PULLDOWN_Y + PULLDOWN_L + 0.3
# the mirrored row's tap implant reaches 0.25 um past the edge, exactly to this row's butting line
HEIGHT = TAP_Y + 0.25
P_BOTTOM = 0.68
TAP_SPLIT_X = 1.2

# vertical wires
BITLINE_X = N_LEFT + ACCESS_W / 2
VSS_X = 1.0
VDDA_X = WIDTH / 2


def rotated(box):
    """The same box turned by 180 degrees about the cell centre."""
    (x0, y0), (x1, y1) = box
    return (WIDTH - x1, HEIGHT - y1), (WIDTH - x0, HEIGHT - y0)


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1, both=False):
        shape = ((x0, y0), (x1, y1))
        self.cell.add(gdstk.rectangle(*shape, layer=layer[0], datatype=layer[1]))
        if both:
            self.cell.add(gdstk.rectangle(*rotated(shape), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, both=False):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, both)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        self.cell.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))


def draw_bitcell():
    cell = Cell("bitcell")
    box = cell.box
    n_right = N_LEFT + PULLDOWN_W
    p_right = P_LEFT + PULLUP_W
    p_centre = P_LEFT + PULLUP_W / 2
    half = CONTACT / 2

    # left n-diffusion: access device below, pull-down above, p-tap butted at the top edge over
    # part of the source. The source's outer part runs on to the edge, so that the n-implant
    # above the taps is one piece with the n-tap's and no corner of opposite implants meets
    box(DIFF, N_LEFT, -0.125, N_LEFT + ACCESS_W, WIDEN_Y + 0.1, both=True)
    box(DIFF, N_LEFT, WIDEN_Y, n_right, TAP_Y, both=True)
    box(DIFF, TAP_SPLIT_X, TAP_Y, n_right, HEIGHT + 0.125, both=True)
    box(TAP, N_LEFT, TAP_Y, TAP_SPLIT_X, HEIGHT + 0.125, both=True)
    # implants run to the column edge, where the mirrored neighbour's continue them
    box(NSDM, 0, -0.25, n_right + 0.125, TAP_Y, both=True)
    box(PSDM, 0, TAP_Y, TAP_SPLIT_X, HEIGHT + 0.25, both=True)
    box(NSDM, TAP_SPLIT_X, TAP_Y, p_right + 0.125, HEIGHT + 0.25, both=True)

    # left p-diffusion: pull-up, n-tap butted at the top edge
    box(DIFF, P_LEFT, P_BOTTOM, p_right, TAP_Y, both=True)
    box(TAP, P_LEFT, TAP_Y, p_right, HEIGHT + 0.125, both=True)
    box(PSDM, P_LEFT - 0.125, P_BOTTOM - 0.125, p_right + 0.125, TAP_Y, both=True)
    box(PSDM, p_right + 0.125, HEIGHT - TAP_Y, WIDTH - p_right - 0.125, TAP_Y)
    box(NWELL, P_LEFT - 0.18, -0.305, WIDTH - P_LEFT + 0.18, HEIGHT + 0.305)

    # word line: poly through the access gate to the contact shared at the column edge
    box(POLY, -0.165, ACCESS_Y, N_LEFT + ACCESS_W + 0.13, ACCESS_Y + ACCESS_L, both=True)
    wordline_y = ACCESS_Y + ACCESS_L / 2
    cell.square(LICON, 0, wordline_y, CONTACT, both=True)
    box(NPC, -half - 0.1, 0, half + 0.1, wordline_y + half + 0.1, both=True)
    box(LI, -half, wordline_y - half - 0.08, half, 0.485, both=True)
    cell.square(MCON, 0, 0.4, CONTACT, both=True)

    # gate qb: pull-down, narrowing to the pull-up, into the gap between the p-diffusions
    gap_x = WIDTH / 2 - 0.075
    box(POLY, N_LEFT - 0.13, PULLDOWN_Y, P_LEFT - 0.075, PULLDOWN_Y + PULLDOWN_L, both=True)
    box(POLY, P_LEFT - 0.075, PULLUP_Y, gap_x + 0.15, PULLUP_Y + PULLUP_L, both=True)
    # gate q: from the gap down to its contact below the left pull-up
    pad_y = P_BOTTOM - 0.235 - half
    box(POLY, gap_x, pad_y - half - 0.08, gap_x + 0.15, HEIGHT - PULLUP_Y, both=True)
    box(POLY, p_centre - half - 0.08, pad_y - half - 0.08, gap_x + 0.15, pad_y + half + 0.08, both=True)
    cell.square(LICON, p_centre, pad_y, CONTACT, both=True)
    cell.square(NPC, p_centre, pad_y, CONTACT + 0.2, both=True)

    # node q: access and pull-down drains, pull-up drain and gate q, all on li
    q_y = PULLDOWN_Y - 0.055 - half
    for x in (BITLINE_X, 1.12, 1.5):
        cell.square(LICON, x, q_y, CONTACT, both=True)
    drain_y = PULLUP_Y - 0.055 - half
    cell.square(LICON, p_centre, drain_y, CONTACT, both=True)
    box(LI, BITLINE_X - half - 0.08, q_y - half, p_centre + half, q_y + half, both=True)
    box(LI, p_centre - half, pad_y - half - 0.08, p_centre + half, drain_y + half + 0.08, both=True)

    # vss: pull-down source and p-tap, up to met2 and the met3 strap
    source_y = PULLDOWN_Y + PULLDOWN_L + 0.055 + half
    for x in (0.4, 0.74, 1.08, 1.42):
        cell.square(LICON, x, source_y, CONTACT, both=True)
    for x in (0.48, 0.82):
        cell.square(LICON, x, HEIGHT, CONTACT, both=True)
    box(LI, 0.4 - half - 0.08, source_y - half, 1.42 + half + 0.08, HEIGHT + half, both=True)
    cell.square(MCON, VSS_X, HEIGHT, CONTACT, both=True)
    box(MET1, VSS_X - 0.16, HEIGHT - 0.13, VSS_X + 0.16, HEIGHT + 0.13, both=True)
    cell.square(VIA, VSS_X, HEIGHT, VIA_SIZE, both=True)
    box(MET2, VSS_X - 0.15, HEIGHT / 2 - 0.185, VSS_X + 0.15, HEIGHT + 0.16, both=True)
    cell.square(VIA2, VSS_X, HEIGHT / 2, VIA2_SIZE, both=True)
    box(MET3, 0, HEIGHT / 2 - 0.17, WIDTH, HEIGHT / 2 + 0.17)

    # vdda: pull-up source and n-tap, to the met2 line on the cell axis
    cell.square(LICON, p_centre, source_y, CONTACT, both=True)
    cell.square(LICON, p_centre, HEIGHT, CONTACT, both=True)
    box(LI, p_centre - half - 0.08, source_y - half, p_centre + half + 0.08, HEIGHT + half, both=True)
    cell.square(MCON, p_centre, HEIGHT, CONTACT, both=True)
    box(MET1, p_centre - half - 0.06, HEIGHT - 0.13, VDDA_X + 0.16, HEIGHT + 0.13, both=True)
    cell.square(VIA, VDDA_X, HEIGHT, VIA_SIZE, both=True)
    box(MET2, VDDA_X - 0.13, -0.16, VDDA_X + 0.13, HEIGHT + 0.16)

    # bitlines: contact shared with the next row, met2 over the access devices
    cell.square(LICON, BITLINE_X, 0, CONTACT, both=True)
    box(LI, BITLINE_X - half - 0.08, -half, BITLINE_X + half + 0.08, half, both=True)
    cell.square(MCON, BITLINE_X, 0, CONTACT, both=True)
    box(MET1, BITLINE_X - 0.16, -0.13, BITLINE_X + 0.16, 0.13, both=True)
    cell.square(VIA, BITLINE_X, 0, VIA_SIZE)
    cell.square(VIA, WIDTH - BITLINE_X, HEIGHT, VIA_SIZE)
    box(MET2, BITLINE_X - 0.13, -0.16, BITLINE_X + 0.13, HEIGHT + 0.16, both=True)

    # word-line strap on met1, from the left contact to the right one
    box(MET1, -0.145, 0.285, VDDA_X + 0.115, 0.515, both=True)
    box(MET1, VDDA_X - 0.115, 0.285, VDDA_X + 0.115, HEIGHT - 0.285)

    # ports and probes
    cell.label(MET2, "bl", BITLINE_X, HEIGHT / 2)
    cell.label(MET2, "blb", WIDTH - BITLINE_X, HEIGHT / 2)
    cell.label(MET1, "wl", VDDA_X, HEIGHT / 2)
    cell.label(MET2, "vdda", VDDA_X, HEIGHT / 4)
    cell.label(MET3, "vss", WIDTH / 4, HEIGHT / 2)
    cell.label(LI, "q", 1.2, q_y)
    cell.label(LI, "qb", WIDTH - 1.2, HEIGHT - q_y)
    return cell.cell


def placement(row, column):
    """Origin, rotation and reflection of the cell at row, column: odd rows and odd columns are
    mirrored so that neighbours share their edge contacts."""
    flip_x, flip_y = column % 2 == 1, row % 2 == 1
    origin = ((column + flip_x) * WIDTH, (row + flip_y) * HEIGHT)
    if flip_x and flip_y:
        return origin, 3.141592653589793, False
    if flip_x:
        return origin, 3.141592653589793, True
    return origin, 0, flip_y


def place(point, row, column):
    (x0, y0), _, _ = placement(row, column)
    x, y = point
    return (x0 - x if column % 2 else x0 + x), (y0 - y if row % 2 else y0 + y)


def poly_only(cell, name):
    dummy = gdstk.Cell(name)
    dummy.add(*[polygon.copy() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == POLY])
    return dummy


def draw_array(bitcell):
    array = Cell("array")
    top = ROWS * HEIGHT
    right = COLUMNS * WIDTH
    for row in range(ROWS):
        for column in range(COLUMNS):
            origin, rotation, reflection = placement(row, column)
            array.cell.add(gdstk.Reference(bitcell, origin, rotation=rotation, x_reflection=reflection))

    # dummy poly: the mirrored neighbour's poly beside the edge columns, and a stripe above and
    # below the edge rows, clear of the diffusion that the edge contacts reach past the cell
    dummy = poly_only(bitcell, "dummy_poly")
    for row in range(ROWS):
        for column in (-1, COLUMNS):
            origin, rotation, reflection = placement(row, column)
            array.cell.add(gdstk.Reference(dummy, origin, rotation=rotation, x_reflection=reflection))
    array.box(POLY, -WIDTH, -0.5, right + WIDTH, -0.2)
    array.box(POLY, -WIDTH, top + 0.2, right + WIDTH, top + 0.5)

    # vdda: each column's met2 line up to a met3 rail above the array
    rail_y = top + 0.6
    for column in range(COLUMNS):
        x = (column + 0.5) * WIDTH
        array.box(MET2, x - 0.15, top, x + 0.15, rail_y + 0.185)
        array.square(VIA2, x, rail_y, VIA2_SIZE)
    array.box(MET3, 0, rail_y - 0.17, right, rail_y + 0.17)
    array.label(MET3, "vdda", right / 2, rail_y)
    array.label(MET3, "vss", right / 2, HEIGHT / 2)

    for column in range(COLUMNS):
        array.label(MET2, f"bl{column}", *place((BITLINE_X, HEIGHT / 4), 0, column))
        array.label(MET2, f"blb{column}", *place((WIDTH - BITLINE_X, HEIGHT / 4), 0, column))
    for row in range(ROWS):
        array.label(MET1, f"wl{row}", *place((0.4, 0.4), row, 0))
    return array.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "gds")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    bitcell = draw_bitcell()
    library = gdstk.Library("halbit", unit=1e-6, precision=5e-9)
    library.add(bitcell)
    library.write_gds(args.out / "bitcell.gds")

    array = draw_array(bitcell)
    library = gdstk.Library("halbit", unit=1e-6, precision=5e-9)
    library.add(array, *array.dependencies(True))
    library.write_gds(args.out / "array.gds")
    print(f"bitcell {WIDTH:.3f} x {HEIGHT:.3f} um, array {COLUMNS * WIDTH:.2f} x {ROWS * HEIGHT:.2f} um")


if __name__ == "__main__":
    main()
