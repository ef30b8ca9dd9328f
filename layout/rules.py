#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# layers of ihp-sg13g2 (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B = 20.0

# wide-line spacing, um: (line wider than, parallel run above, least space)
WIDE_SPACE = {
    "metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}

CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}")
    if head != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} holds no cell")
        if len(tops) > 1:
            names = " ".join(cell.name for cell in tops)
            raise LayoutError(f"{path} has several top cells ({names}), name one")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b_violations(layout, top):
    def get(layer):
        return region(layout, top, layer)

    activ = get(ACTIV)
    pwell = db.Region(top.bbox().enlarged(1, 1))
    # p-well also loses the 1 nm rim of DigiSub, as in the kit's deck
    digisub = get(DIGISUB)
    rim = digisub - digisub.sized(-round(0.001 / layout.dbu))
    pwell -= get(PWELL_BLOCK) + get(NWELL) + rim
    nactiv = activ - (get(PSD) + get(NSD_BLOCK))
    ties = (activ & get(PSD)) & pwell
    nplus = (nactiv & pwell).merged()
    if nplus.is_empty():
        return 0

    # every part of an N+ area counts here, where the kit's deck reports only
    # N+ areas with no tie at all within reach
    radius = LU_B / layout.dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    # the circle is inscribed, so a part within about 2 nm of the limit is reported
    reach = ties.minkowski_sum(circle).merged()
    return nplus.interacting(nplus - reach).count()


def wide_space_violations(layout, top, name):
    metal = region(layout, top, METALS[name])
    if metal.is_empty():
        return 0
    lines = metal - region(layout, top, IND) if name == "topmetal2" else metal

    def dbu(value):
        return round(value / layout.dbu)

    markers = db.Region()
    for width, run, space in WIDE_SPACE[name]:
        half = dbu(width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # check unshielded, because with shielding (as in the kit's deck) the gap
        # between two wide lines is never reported
        pairs = metal.separation_check(
            wide, dbu(space), shielded=False, min_projection=dbu(run) + 1)
        markers += pairs.polygons()

    # a gap is found from either side and by either limit, so merge the markers
    return markers.merged().count()


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of an IHP SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    figures = {"lu_b_violations": lu_b_violations(layout, top)}
    for name in METALS:
        figures[f"wide_space_{name}"] = wide_space_violations(layout, top, name)
    figures["wide_space_violations"] = sum(
        figures[f"wide_space_{name}"] for name in METALS)

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
