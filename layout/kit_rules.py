import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["Metal1"]}

# RULES
# SG13G2 Layout Rules, 7.2 Latch-up (LU.a, LU.b), 5.16 Metal1 (M1.e, M1.f),
# 5.17 Metal(n) (Mn.e, Mn.f) and 5.25 TopMetal2 (TM2.bR).
LU_A_UM = 20.0
LU_B_UM = 20.0


class WideRule:
    def __init__(self, name, layer, width_um, run_um, space_um):
        self.name = name
        self.layer = layer
        self.width_um = width_um  # line strictly wider than this
        self.run_um = run_um  # parallel run strictly longer than this
        self.space_um = space_um


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for level in range(2, 6):
    WIDE_RULES.append(WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Spaces up to this many times the rule's limit are measured, so the worst figure
# shows the margin of a passing layout too.
SEARCH_FACTOR = 4

CIRCLE_POINTS = 128

# The well tie is grown inside its well in steps shorter than the least well space (NW.b,
# 0.62 um), so it reaches round a bend only along the well and never jumps to another well.
WELL_STEP_UM = 0.5


class RuleError(Exception):
    pass


# LAYOUT
def load(path, top_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LU.b
def disk(radius):
    # flat sides face the axes, so an axial distance is exact and no point inside the
    # polygon lies more than 0.03% beyond the radius
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = []
    for index in range(CIRCLE_POINTS):
        angle = (index + 0.5) * 2 * math.pi / CIRCLE_POINTS
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def rounded_box(box, points):
    # the disk has no point on an axis, so each point goes with the box corner of its quadrant
    corners = []
    for point in points:
        x = box.right if point.x > 0 else box.left
        y = box.top if point.y > 0 else box.bottom
        corners.append(db.Point(x + point.x, y + point.y))
    return db.Polygon(corners)


def hull(points):
    """Strictly convex hull, counter-clockwise from its lowest point, as (x, y) pairs."""
    points = sorted(set((point.x, point.y) for point in points))
    if len(points) < 3:
        return points

    def half(ordered):
        chain = []
        for point in ordered:
            while len(chain) >= 2 and ((chain[-1][0] - chain[-2][0]) * (point[1] - chain[-2][1])
                                       - (chain[-1][1] - chain[-2][1]) * (point[0] - chain[-2][0])) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    chain = half(points) + half(points[::-1])
    start = min(range(len(chain)), key=lambda index: (chain[index][1], chain[index][0]))
    return chain[start:] + chain[:start]


def convex_sum(first, second):
    """Minkowski sum of two strictly convex hulls, by merging their edges in order of angle."""
    first = first + first[:2]
    second = second + second[:2]
    i = j = 0
    corners = []
    while i < len(first) - 2 or j < len(second) - 2:
        corners.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        a = (first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1])
        b = (second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1])
        cross = a[0] * b[1] - a[1] * b[0]
        if cross >= 0 and i < len(first) - 2:
            i += 1
        if cross <= 0 and j < len(second) - 2:
            j += 1
    return db.Polygon(corners)


def grown(shapes, distance):
    # KLayout's Minkowski sum is slow, so each convex piece gets its sum directly
    if distance <= 0:
        return shapes.dup()
    points = list(disk(distance).each_point_hull())
    circle = hull(points)
    pieces = db.Region()
    for polygon in shapes.each():
        if polygon.is_box():
            pieces.insert(rounded_box(polygon.bbox(), points))
            continue
        for part in polygon.decompose_convex():
            corners = hull(part.each_point())
            if len(corners) >= 3:
                pieces.insert(convex_sum(corners, circle))
    return pieces.merged()


def farthest(targets, sources):
    """Largest distance in dbu from any point of targets to the nearest source."""
    if (targets - sources).is_empty():
        return 0
    # small radii first, since a large disk around many sources takes long to merge
    box = targets.bbox() + sources.bbox()
    limit = int(math.hypot(box.width(), box.height())) + 1
    low, high = 0, 256
    while high < limit and not (targets - grown(sources, high)).is_empty():
        low, high = high, 2 * high
    high = min(high, limit)
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - grown(sources, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    substrate = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)

    nplus = ((activ - psd - region(layout, top, NSD_BLOCK)) & substrate).merged()
    ties = (activ & psd & substrate).merged()
    result = {"nplus": nplus.count(), "ties": ties.count(), "worst_um": None, "violations": 0}
    if nplus.is_empty():
        return result
    if ties.is_empty():
        result["violations"] = nplus.count()
        return result

    # Every part of an N+ area counts, so an area that straddles the limit is a violation.
    # The kit's deck flags only areas that lie wholly beyond it.
    worst = farthest(nplus, ties)
    result["worst_um"] = worst * dbu
    if worst > round(LU_B_UM / dbu):
        uncovered = nplus - grown(ties, round(LU_B_UM / dbu))
        result["violations"] = nplus.interacting(uncovered).count()
    return result


# LU.a
def grown_inside(shapes, distance, well, step):
    """Shapes grown by distance in dbu without leaving the well, step dbu at a time."""
    reached = shapes.dup()
    while distance > 0:
        reached = grown(reached, min(step, distance)) & well
        distance -= step
    return reached


def farthest_inside(targets, sources, well, step):
    """Largest distance in dbu inside the well from any point of targets to the nearest source,
    or None where some target cannot be reached."""
    if (targets - sources).is_empty():
        return 0
    reached, steps = sources & well, 0
    while not (targets - reached).is_empty():
        wider = grown(reached, step) & well
        if wider.area() == reached.area():
            return None
        reached, steps = wider, steps + 1
    start = grown_inside(sources & well, (steps - 1) * step, well, step)
    low, high = 0, step
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - (grown(start, middle) & well)).is_empty():
            high = middle
        else:
            low = middle
    return (steps - 1) * step + high


def well_ties(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL)

    pplus = (activ & psd & well).merged()
    ties = ((activ - psd - region(layout, top, NSD_BLOCK)) & well).merged()
    result = {"pplus": pplus.count(), "ties": ties.count(), "worst_um": None, "unreached": 0, "violations": 0}
    if pplus.is_empty():
        return result
    if ties.is_empty():
        result["violations"] = pplus.count()
        return result

    # A tie counts only in its own well. In a rectangular well the straight distance is the
    # distance along the well, so only other wells need the slow growth inside the well.
    step = round(WELL_STEP_UM / dbu)
    limit = round(LU_A_UM / dbu)
    worst = 0
    for island in well.each():
        inside = db.Region(island)
        targets = pplus & inside
        if targets.is_empty():
            continue
        sources = ties & inside
        distance = None
        if not sources.is_empty():
            distance = farthest(targets, sources) if island.is_box() else farthest_inside(targets, sources, inside, step)
        if distance is None:
            result["unreached"] += targets.count()
            result["violations"] += targets.count()
            continue
        worst = max(worst, distance)
        if distance > limit:
            if island.is_box():
                covered = grown(sources, limit)
            else:
                covered = grown_inside(sources, limit, inside, step)
            result["violations"] += targets.interacting(targets - covered).count()
    if result["unreached"] == 0:
        result["worst_um"] = worst * dbu
    return result


# WIDE-METAL SPACING
def wide_spaces(layout, top, rule):
    """Spaces beside lines wider than the rule's width over a run longer than its run, in um."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    half = round(rule.width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = metal.separation_check(
        wide,
        round(SEARCH_FACTOR * rule.space_um / dbu),
        False,
        db.Region.Euclidian,
        None,
        round(rule.run_um / dbu) + 1,
        None,
    )
    return [pair.distance() * dbu for pair in pairs.each()]


def wide_metal(layout, top):
    rules = []
    for rule in WIDE_RULES:
        spaces = wide_spaces(layout, top, rule)
        if spaces is None:
            continue
        violations = sum(space < rule.space_um - 1e-9 for space in spaces)
        least = min(spaces) if spaces else None
        rules.append((rule, least, violations))
    return rules


# NETLIST
def check_netlist(path, cell):
    # the figures stand for the cell that the configuration simulates, so its netlist must define the top cell
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read netlist {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return
    raise RuleError(f"netlist {path} defines no subcircuit {cell}")


# REPORT
def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def report(path, top_name=None, netlist=None):
    layout, top = load(path, top_name)
    if netlist:
        check_netlist(netlist, top.name)
    for name, layer in REQUIRED.items():
        if region(layout, top, layer).is_empty():
            raise RuleError(f"{path}: layer {name} ({layer[0]}/{layer[1]}) missing in {top.name}")
    lines = [f"{path}: top cell {top.name}"]

    lub = latchup(layout, top)
    if lub["nplus"] == 0:
        lines.append("LU.b: no N+ active in the substrate, nothing to judge")
    elif lub["ties"] == 0:
        lines.append(f"LU.b: {lub['nplus']} N+ areas and no substrate tie")
    else:
        lines.append(f"LU.b: {lub['nplus']} N+ areas, {lub['ties']} substrate ties, limit {number(LU_B_UM)} um")
        lines.append(f"lub_worst_um = {number(lub['worst_um'])}")
    lines.append(f"lub_violations = {lub['violations']}")

    lua = well_ties(layout, top)
    if lua["pplus"] == 0:
        lines.append("LU.a: no P+ active in an N-well, nothing to judge")
    elif lua["ties"] == 0:
        lines.append(f"LU.a: {lua['pplus']} P+ areas in N-wells and no well tie")
    elif lua["worst_um"] is None:
        lines.append(f"LU.a: {lua['unreached']} of {lua['pplus']} P+ areas in N-wells without a tie")
    else:
        lines.append(f"LU.a: {lua['pplus']} P+ areas in N-wells, {lua['ties']} well ties, "
                     f"limit {number(LU_A_UM)} um inside the well")
        lines.append(f"lua_worst_um = {number(lua['worst_um'])}")
    lines.append(f"lua_violations = {lua['violations']}")

    wide = wide_metal(layout, top)
    worst = None
    for rule, least, violations in wide:
        if least is None:
            lines.append(f"{rule.name}: wide {rule.layer} drawn, no neighbour within "
                         f"{number(SEARCH_FACTOR * rule.space_um)} um over a run above {number(rule.run_um)} um")
            continue
        lines.append(f"{rule.name}: least space {number(least)} um, limit {number(rule.space_um)} um, "
                     f"{violations} violations")
        if worst is None or least - rule.space_um < worst[1] - worst[0].space_um:
            worst = (rule, least)
    wide_violations = sum(violations for _, _, violations in wide)
    if not wide:
        lines.append("wide metal: no line wide enough for any wide-metal rule, nothing to judge")
    elif worst is None:
        lines.append("wide metal: no neighbour near any wide line, nothing to judge")
    else:
        lines.append(f"wide metal: least margin at {worst[0].name}")
        lines.append(f"widemetal_worst_um = {number(worst[1])}")
    lines.append(f"widemetal_violations = {wide_violations}")
    lines.append(f"violations = {lub['violations'] + lua['violations'] + wide_violations}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell, needed where the GDS has several")
    parser.add_argument("--netlist", help="netlist that must define the top cell")
    args = parser.parse_args(argv)
    try:
        for path in args.gds:
            print("\n".join(report(path, args.top, args.netlist)))
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
