#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

TIE_REACH = 20.0
DISK_VERTICES = 256

# name, layer, least space, line wider than, parallel run above (um)
# TM2.bR is checked over IND too, where the kit's deck skips it.
SPACING_RULES = [
    ("M1.e", "metal1", 0.22, 0.3, 1.0),
    ("M1.f", "metal1", 0.6, 10.0, 10.0),
    *[rule for n in range(2, 6) for rule in ((f"M{n}.e", f"metal{n}", 0.24, 0.39, 1.0),
                                             (f"M{n}.f", f"metal{n}", 0.6, 10.0, 10.0))],
    ("TM2.bR", "topmetal2", 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def read_layer_map(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"layer map {path}: {error}")

    sources = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name is None or source is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            sources.setdefault(name.strip(), (int(match.group(1)), int(match.group(2))))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError(f"layer map {path}: no layer/datatype for {name}")
        layers[key] = sources[name]
    return layers


def read_top_cell(path):
    if not path.is_file():
        raise RuleError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError("not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"unreadable: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"expected one top cell, found {len(tops)} ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"top cell {top.name} is empty")
    return layout, top


def shapes(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
              for k in range(DISK_VERTICES)]
    return db.Polygon(points)


def beyond(nplus, pieces, radius):
    # vertices on the circle, so a point at exactly the radius may count as beyond it
    grown = db.Region([piece.minkowski_sum(disk(radius), False) for piece in pieces])
    return nplus - grown.merged()


def count_text(count):
    return f"{count} violation" if count == 1 else f"{count} violations"


def box_text(box, dbu):
    return (f"x {box.left * dbu:.3f} to {box.right * dbu:.3f}, "
            f"y {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um")


def latchup(layout, top, layers, label):
    dbu = layout.dbu
    get = lambda key: shapes(layout, top, layers[key])

    # kit derivations: pwell, nact_fet and ptap
    chip = db.Region(top.bbox())
    digisub = get("digisub")
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - get("pwell_block") - get("nwell") - digisub_gap
    activ = get("activ")
    psd = get("psd")
    nplus = (activ - (psd + get("nsd_block"))) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        print(f"{label} LU.b: no N+ area outside a well")
        return 0
    if ties.is_empty():
        parts = list(nplus.merged().each())
        print(f"{label} LU.b: {count_text(len(parts))}, no substrate tie for any N+ area "
              f"(at most {TIE_REACH:g} um)")
        for polygon in sorted(parts, key=lambda p: (p.bbox().left, p.bbox().bottom)):
            print(f"{label} LU.b: violation at {box_text(polygon.bbox(), dbu)}")
        return len(parts)

    # every part of N+ is measured, where the kit's deck passes a whole N+ shape once any
    # part of it is within reach of a tie
    # convex pieces, because the region's own Minkowski sum is slow on a ring with a hole
    pieces = [db.Polygon(piece) for polygon in ties.merged().each()
              for piece in polygon.decompose_convex()]
    reach = round(TIE_REACH / dbu)
    far = beyond(nplus, pieces, reach)

    # bisection on the tie radius, to one database unit
    if far.is_empty():
        low, high = 0, reach
    else:
        low, high = reach, math.ceil(math.hypot(chip.bbox().width(), chip.bbox().height()) * 1.01) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle

    parts = sorted(far.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    print(f"{label} LU.b: {count_text(len(parts))}, largest distance from N+ to a substrate tie "
          f"{high * dbu:.3f} um (at most {TIE_REACH:g} um)")
    for polygon in parts:
        print(f"{label} LU.b: violation at {box_text(polygon.bbox(), dbu)}")
    return len(parts)


def run_box(pair):
    # edges come back lengthened by the search distance past the run, so keep only the overlap
    first, second = pair.first.bbox(), pair.second.bbox()
    box = first + second
    if first.width() == 0 and second.width() == 0:
        box = db.Box(box.left, max(first.bottom, second.bottom), box.right, min(first.top, second.top))
    elif first.height() == 0 and second.height() == 0:
        box = db.Box(max(first.left, second.left), box.bottom, min(first.right, second.right), box.top)
    return box


def spacing(layout, top, layers, label, rule):
    name, key, space, width, run = rule
    dbu = layout.dbu
    metal = shapes(layout, top, layers[key])

    # wide parts as the kit's deck finds them, by an opening of half the width
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{label} {name}: no line wider than {width:g} um")
        return 0

    # search out to twice the rule so that a passing layout still gives its smallest space
    # Unshielded: a wide line's neighbour that is wide too lies in both regions, and its own edge in metal would
    # shield it from its edge in wide, which is how the kit's deck passes two wide plates side by side.
    limit = round(space / dbu)
    search = 2 * limit
    pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        print(f"{label} {name}: 0 violations, no neighbour within {search * dbu:g} um of a line "
              f"wider than {width:g} um over a run above {run:g} um")
        return 0

    smallest = min(pair.distance() for pair in pairs.each())
    failing = [pair for pair in pairs.each() if pair.distance() < limit]

    # a space between two wide lines is found from both sides, so merge them into places
    places = db.Region()
    for pair in failing:
        places.insert(run_box(pair))
    places.merge()
    found = []
    for polygon in places.each():
        inside = [pair.distance() for pair in failing if run_box(pair).overlaps(polygon.bbox())]
        found.append((polygon.bbox(), min(inside)))
    found.sort(key=lambda item: (item[0].left, item[0].bottom))

    print(f"{label} {name}: {count_text(len(found))}, smallest space {smallest * dbu:.3f} um "
          f"beside a line wider than {width:g} um (at least {space:g} um)")
    for box, distance in found:
        print(f"{label} {name}: violation at {box_text(box, dbu)}, space {distance * dbu:.3f} um")
    return len(found)


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--layers", type=Path, default=default_layer_map(),
                        help="KLayout layer properties file with the kit's layer names "
                             "(default: the kit's sg13g2.lyp under PDK_ROOT)")
    arguments = parser.parse_args()

    if arguments.layers is None:
        print("error: PDK_ROOT is not set and no --layers was given", file=sys.stderr)
        return 2
    try:
        layers = read_layer_map(arguments.layers)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    errors = 0
    violations = 0
    for path in arguments.gds:
        label = str(path)
        try:
            layout, top = read_top_cell(path)
        except RuleError as error:
            print(f"{label}: error: {error}", file=sys.stderr)
            errors += 1
            continue
        violations += latchup(layout, top, layers, label)
        for rule in SPACING_RULES:
            violations += spacing(layout, top, layers, label, rule)

    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
