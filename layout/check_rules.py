"""Latch-up and wide-metal spacing check"""

import argparse
import math
import sys
import traceback

try:
    import klayout.db as db
except ImportError:
    print("error: klayout.db is missing, run this script with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

# Rule names and values follow the SG13G2 Layout Rules (7.2 Latch-up LU.b,
# 5.16 Metal1 M1.e and M1.f, 5.17 Metal(n) Mn.e and Mn.f, 5.25 TopMetal2
# TM2.bR) and the way the kit's KLayout DRC deck derives its layers.

# GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LUB_MAX_UM = 20.0

# (width above, parallel run above, least space) in um, one tuple per rule.
# TM2.bR is a recommended rule of the kit, and its deck runs it only with the
# recommended rules switched on. It is held here as a rule.
M1_RULES = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]
MN_RULES = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_RULES = {
    "metal1": M1_RULES,
    "metal2": MN_RULES,
    "metal3": MN_RULES,
    "metal4": MN_RULES,
    "metal5": MN_RULES,
    "topmetal2": [(5.0, 50.0, 5.0)],
}

# The least space is reported for neighbours up to this far from a wide line.
SEARCH_UM = {"topmetal2": 20.0}
SEARCH_DEFAULT_UM = 5.0

CIRCLE_POINTS = 256


class CheckError(Exception):
    pass


def load_top(path, top_name):
    # read the GDS
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}".strip())

    # pick the top cell
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell named {top_name}")
    else:
        tops = list(layout.each_top_cell())
        if not tops:
            raise CheckError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(layout.cell(index).name for index in tops)
            raise CheckError(f"{path} has several top cells ({names}), pass --top")
        top = layout.cell(tops[0])

    # flatten it
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.shapes(index))
    result.merge()
    return result


def circle(radius):
    # Put the vertices on the circle, so a grown tie covers no more than the
    # true distance does, to within the rounding of a vertex to the grid.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(circle(radius))


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise CheckError("no Activ shapes in the top cell, nothing to check LU.b on")

    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    pwell_block = region(layout, top, PWELL_BLOCK)
    nsd_block = region(layout, top, NSD_BLOCK)

    # derive N+ areas and pSD taps in PWell
    nactiv = activ - (psd + nsd_block)
    pwell = db.Region(top.bbox()) - pwell_block - nwell
    nplus = nactiv & pwell
    ptap = activ & psd & pwell

    # Count a pSD tap only when a contact under Metal1 lands on it. The deck
    # takes every pSD tap, but one without a contact ties nothing.
    contacts = region(layout, top, CONT) & region(layout, top, METAL1)
    ties = ptap.overlapping(contacts)
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ptap.count()} pSD taps, {ties.count()} contacted ties")

    if nplus.is_empty():
        print("LU.b: no N+ Activ outside NWell")
        return None, 0
    if ties.is_empty():
        print("LU.b: no substrate tie at all, every N+ area is beyond the limit")
        return math.inf, nplus.count()

    # bisect the grown ties to 1 dbu
    box = nplus.bbox() + ties.bbox()
    high = math.hypot(box.width(), box.height()) + 1
    while not beyond(nplus, ties, high).is_empty():
        high *= 2
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * dbu
    spot = beyond(nplus, ties, low).bbox().center()
    print(f"LU.b: worst point near x {spot.x * dbu:.3f} um, y {spot.y * dbu:.3f} um")

    # list the places beyond the limit
    places = beyond(nplus, ties, round(LUB_MAX_UM / dbu))
    for polygon in places.each():
        where = polygon.bbox()
        print(f"LU.b: beyond {LUB_MAX_UM:g} um at {where.left * dbu:.3f},{where.bottom * dbu:.3f}"
              f" to {where.right * dbu:.3f},{where.top * dbu:.3f}")
    return worst, places.count()


def check_wide(layout, top, name):
    dbu = layout.dbu
    metal = region(layout, top, METALS[name])
    if metal.is_empty():
        print(f"{name}: no shapes")
        figures = {width: (None, 0) for width, run, space in WIDE_RULES[name]}
        figures["all"] = (None, 0)
        return figures

    # exempt IND regions on TopMetal2
    wide_source = metal
    if name == "topmetal2":
        wide_source = metal - region(layout, top, IND)

    search = round(SEARCH_UM.get(name, SEARCH_DEFAULT_UM) / dbu)
    markers = db.Region()
    figures = {}
    for width, run, space in WIDE_RULES[name]:
        # keep the parts wider than the rule's width
        half = round(width / 2 / dbu)
        wide = wide_source.sized(-half).sized(half)
        label = f"wider than {width:g} um over a run above {run:g} um"
        if wide.is_empty():
            print(f"{name}, {label}: no lines")
            figures[width] = (None, 0)
            continue

        # measure neighbours over a long enough run
        projection = round(run / dbu) + 1
        pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None, projection, None)
        distances = [pair.distance() for pair in pairs.each()]
        if not distances:
            print(f"{name}, {label}: {wide.count()} lines, no neighbour along such a run within {search * dbu:g} um")
            figures[width] = (None, 0)
            continue

        # Take the markers from a second check at the rule's own space, because
        # markers from the wide search reach along the line and can join places.
        close = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       projection, None).polygons()
        close.merge()
        markers += close
        least = min(distances) * dbu
        print(f"{name}, {label}: {wide.count()} lines, least space {least:.3f} um,"
              f" {close.count()} places below {space:g} um")
        figures[width] = (least, close.count())

    # list the violations
    markers.merge()
    for polygon in markers.each():
        where = polygon.bbox()
        print(f"{name}: space violation at {where.left * dbu:.3f},{where.bottom * dbu:.3f}"
              f" to {where.right * dbu:.3f},{where.top * dbu:.3f}")
    figures["all"] = (figures[WIDE_RULES[name][0][0]][0], markers.count())
    return figures


def number(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has several")
    options = parser.parse_args()

    # run both rules, stopping on anything unmeasurable
    try:
        layout, top = load_top(options.gds, options.top)
        print(f"read {options.gds}, top cell {top.name}, dbu {layout.dbu:g} um, flattened")
        if all(region(layout, top, layer).is_empty() for layer in METALS.values()):
            raise CheckError("no shapes on Metal1 to TopMetal2 in the top cell, nothing to check spacing on")

        worst, lub_violations = check_latchup(layout, top)
        wide = {name: check_wide(layout, top, name) for name in METALS}
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Exit 2, not 1, on a crash, so a broken check never reads as a rule break.
        traceback.print_exc()
        print("error: the check crashed", file=sys.stderr)
        return 2

    # print the figures
    print(f"lub_worst_um = {number(worst)}")
    print(f"lub_violations = {lub_violations}")
    failures = lub_violations
    for name, figures in wide.items():
        least, count = figures["all"]
        print(f"{name}_wide_space_min_um = {number(least)}")
        print(f"{name}_wide_violations = {count}")
        failures += count
        if 10.0 in figures:
            least10, count10 = figures[10.0]
            print(f"{name}_wide10_space_min_um = {number(least10)}")
            print(f"{name}_wide10_violations = {count10}")

    print("rules: " + ("met" if failures == 0 else f"{failures} violations"))
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
