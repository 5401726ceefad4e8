#!/usr/bin/env python3
# Latch-up and wide-metal spacing rules

import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

# Layer numbers from the kit's DRC deck (layers_def.drc) and layer properties (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# LU.b: most distance from any part of N+ Activ outside NWell to a pSD tie, um
TIE_DISTANCE = 20.0

# Space beside a wide line: rule, layer, width above, parallel run above, least space, all in um
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
SPACING += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
SPACING += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

CIRCLE_POINTS = 64
BISECTIONS = 40
TOLERANCE = 0.005


class RuleError(Exception):
    pass


def read(path, name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout ({error})") from None
    tops = [cell for cell in layout.top_cells()]
    if name is not None:
        tops = [cell for cell in tops if cell.name == name]
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells named {name or 'anything'}, want exactly one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    """Polygon inside a circle of the radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, top):
    """Farthest distance from any part of N+ Activ outside NWell to the nearest substrate tie, in um."""
    activ = region(layout, top, "Activ")
    implant = region(layout, top, "pSD")
    well = region(layout, top, "NWell")
    diffusion = activ - implant - well
    ties = (activ & implant) - well
    if diffusion.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, diffusion.count()

    # Bisect on the distance at which the grown ties cover every N+ area
    dbu = layout.dbu
    low, high = 0.0, (diffusion.bbox() + ties.bbox()).perimeter() * dbu
    for _ in range(BISECTIONS):
        if high - low < TOLERANCE:
            break
        middle = (low + high) / 2
        grown = ties.minkowski_sum(circle(middle / dbu))
        if (diffusion - grown).is_empty():
            high = middle
        else:
            low = middle
    return high, diffusion.count()


def wide_spacing(layout, top, layer, width, run, search):
    """Least space beside the parts of layer wider than width over parallel runs above run, in um."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None, 0
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0
    pairs = metal.separation_check(wide, round(search / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return (min(distances) if distances else None), wide.count()


def check(path, name=None):
    layout, top = read(path, name)
    print(f"rules: {path}, cell {top.name}")
    broken = []

    # Latch-up: substrate ties near every N+ area
    worst, count = tie_distance(layout, top)
    if worst is None:
        print("LU.b: no N+ Activ outside NWell")
    elif worst == math.inf:
        print(f"LU.b: {count} N+ areas and no substrate tie")
        broken.append("LU.b")
    else:
        status = "met" if worst <= TIE_DISTANCE else "BROKEN"
        print(f"LU.b: farthest N+ Activ lies {worst:.3f} um from a substrate tie (at most {TIE_DISTANCE:g} um), "
              f"{status}")
        if worst > TIE_DISTANCE:
            broken.append("LU.b")

    # Wide metal: space beside each wide line
    for rule, layer, width, run, space in SPACING:
        search = 2 * space + 1.0
        least, count = wide_spacing(layout, top, layer, width, run, search)
        if count == 0:
            print(f"{rule}: no {layer} wider than {width:g} um")
        elif least is None:
            print(f"{rule}: {count} {layer} lines wider than {width:g} um, no neighbour within {search:g} um "
                  f"over a run above {run:g} um")
        else:
            status = "met" if least >= space else "BROKEN"
            print(f"{rule}: least space {least:.3f} um beside {layer} wider than {width:g} um over runs above "
                  f"{run:g} um (at least {space:g} um), {status}")
            if least < space:
                broken.append(rule)
    return broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has several")
    args = parser.parse_args(argv)
    try:
        broken = check(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    if broken:
        print(f"rules: broken {', '.join(broken)}")
        return 1
    print("rules: every rule met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
