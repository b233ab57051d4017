#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH_UM = 20.0

# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25: (rule, layer, width above, run above, space)
WIDE_RULES = [
    ("m1_e", (8, 0), 0.30, 1.0, 0.22),
    ("m1_f", (8, 0), 10.0, 10.0, 0.60),
    ("m2_e", (10, 0), 0.39, 1.0, 0.24),
    ("m2_f", (10, 0), 10.0, 10.0, 0.60),
    ("m3_e", (30, 0), 0.39, 1.0, 0.24),
    ("m3_f", (30, 0), 10.0, 10.0, 0.60),
    ("m4_e", (50, 0), 0.39, 1.0, 0.24),
    ("m4_f", (50, 0), 10.0, 10.0, 0.60),
    ("m5_e", (67, 0), 0.39, 1.0, 0.24),
    ("m5_f", (67, 0), 10.0, 10.0, 0.60),
    ("tm2_br", (134, 0), 5.0, 50.0, 5.0),
]

# A vertex lies on each axis, so Manhattan distances come out exact. Elsewhere the inscribed
# polygon can overstate a distance by 0.03 %, 6 nm at 20 um.
CIRCLE_POINTS = 128


class LayoutError(Exception):
    pass


def top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    """Everything within radius of a tie. The circle is inscribed, so a point covered is truly that close."""
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius)).merged() + ties


def latchup(layout, top):
    """Worst distance (dbu) from N+ active outside a well to a substrate tie, and the N+ regions past the reach."""
    activ = shapes(layout, top, ACTIV)
    well = shapes(layout, top, NWELL)
    implant = shapes(layout, top, PSD)
    nplus = (activ - implant - well).merged()
    ties = ((activ & implant) - well).merged()

    if nplus.is_empty():
        return 0, 0
    if ties.is_empty():
        return None, nplus.count()

    # grow the radius from small, where the sums are cheap, until every part of N+ is covered, then bisect
    box = (nplus + ties).bbox()
    largest = math.ceil(math.hypot(box.width(), box.height())) + 1
    low, high = 0, min(256, largest)
    while not (nplus - reach(ties, high)).is_empty():
        low, high = high, min(2 * high, largest)
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    violations = 0
    limit = round(TIE_REACH_UM / layout.dbu)
    if high >= limit:
        outside = nplus - reach(ties, limit)
        violations = nplus.interacting(outside).count()
    return high, violations


def wide_spacing(layout, top, layer, width, run, space):
    """Smallest margin (dbu) beside lines wider than width over a run above run, and the violation markers.

    Pairs are searched out to twice the space, so a margin equal to the space means none lies closer."""
    metal = shapes(layout, top, layer)
    space_dbu = round(space / layout.dbu)
    if metal.is_empty():
        return space_dbu, 0

    half = round(width / layout.dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return space_dbu, 0

    run_dbu = round(run / layout.dbu)
    # unshielded, because an edge of the wide line in both inputs hides a wide neighbour when shielded
    pairs = metal.separation_check(wide, 2 * space_dbu, False, db.Metrics.Euclidian, None, run_dbu + 1, None, False)
    margin = space_dbu
    markers = db.Region()
    for pair in pairs.each():
        distance = pair.distance()
        margin = min(margin, distance - space_dbu)
        if distance < space_dbu:
            markers.insert(pair.bbox())
    return margin, markers.merged().count()


def measure(paths):
    worst_distance, lu_violations = 0.0, 0
    lone = []
    wide = {rule: [math.inf, 0] for rule, *_ in WIDE_RULES}
    for path in paths:
        layout, top = top_cell(path)
        distance, violations = latchup(layout, top)
        if distance is None:
            lone.append(f"{path}: N+ active outside a well but no substrate tie in {top.name}")
        else:
            worst_distance = max(worst_distance, distance * layout.dbu)
        lu_violations += violations

        for rule, layer, width, run, space in WIDE_RULES:
            margin, count = wide_spacing(layout, top, layer, width, run, space)
            wide[rule][0] = min(wide[rule][0], margin * layout.dbu)
            wide[rule][1] += count
    return worst_distance, lu_violations, lone, wide


def failures(worst_distance, lu_violations, lone, wide):
    """What breaks a rule, as lines to print; a layout with no tie breaks LU.b too."""
    found = list(lone)
    if worst_distance > TIE_REACH_UM:
        found.append(f"LU.b: N+ lies {worst_distance:.3f} um from a substrate tie, over {TIE_REACH_UM:g} um")
    if lu_violations:
        found.append(f"LU.b: {lu_violations} N+ regions reach beyond {TIE_REACH_UM:g} um")
    for rule, (margin, count) in wide.items():
        if count or margin < 0:
            found.append(f"{rule}: {count} spaces under the rule, worst margin {margin:.3f} um")
    return found


def main(arguments):
    check = "--check" in arguments
    arguments = [argument for argument in arguments if argument != "--check"]
    if not arguments:
        print("usage: rules.py [--check] GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        worst_distance, lu_violations, lone, wide = measure(arguments)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    # no worst distance is printed when a layout has N+ and no tie, so its row fails as unmeasured
    for line in lone:
        print(f"rules.py: {line}", file=sys.stderr)
    if not lone:
        print(f"lu_b_worst_um = {worst_distance:.3f}")
    print(f"lu_b_violations = {lu_violations}")

    for rule, (margin, count) in wide.items():
        print(f"{rule}_worst_margin_um = {margin:.3f}")
        print(f"{rule}_violations = {count}")
    print(f"wide_space_worst_margin_um = {min(margin for margin, _ in wide.values()):.3f}")
    print(f"wide_space_violations = {sum(count for _, count in wide.values())}")

    # with --check the script stands in for the rows that signoff cannot run on it
    if check:
        broken = failures(worst_distance, lu_violations, lone, wide)
        for line in broken:
            print(f"rules.py: {line}", file=sys.stderr)
        return 1 if broken else 0
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
