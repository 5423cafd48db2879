# ------------------------------------------------------------------------------
# willow/checks/sg13g2_rules.py
# SG13G2 latch-up reach and wide-metal spacing measurements
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as kdb

from ..kits import SG13G2
from .gds import CheckError, read_gds


@dataclass(frozen=True)
class Violation:
    rule: str
    x: float            # um
    y: float            # um
    value: float        # um, the measured distance
    detail: str = ""

    def line(self, path):
        text = f"{path}: {self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.value:.3f} um"
        return f"{text}; {self.detail}" if self.detail else text


@dataclass(frozen=True)
class SpacingRule:
    name: str           # rule name as the kit deck reports it
    layer: str          # key of SG13G2.gds
    space: float        # um, least space beside a wide line
    width: float        # um, a line is wide if strictly wider than this
    run: float          # um, parallel run must be strictly longer than this


# LU.b and the wide-line rows of the SG13G2 layout rules, sections 5.16, 5.17,
# 5.25 and 7.2; test_constants_match_kit_values compares them with the kit.
# A pair of facing edges breaks a spacing rule when they are closer than the
# space over a parallel run longer than the run limit, and the metal behind
# one of the two edges, either one, is wider than the width limit along a
# stretch of that run which is itself longer than the run limit.
LU_B_REACH = 20.0

WIDE_METAL_RULES = (
    SpacingRule("M1.e", "m1", 0.22, 0.3, 1.0),
    SpacingRule("M1.f", "m1", 0.6, 10.0, 10.0),
    *(rule
      for number in (2, 3, 4, 5)
      for rule in (SpacingRule(f"M{number}.e", f"m{number}", 0.24, 0.39, 1.0),
                   SpacingRule(f"M{number}.f", f"m{number}", 0.6, 10.0, 10.0))),
    # a recommended rule in the kit's deck, run unless recommended rules are off
    SpacingRule("TM2.bR", "topmetal2", 5.0, 5.0, 50.0),
)

DISK_SIDES = 256


# ------------------------------------------------------------------------------
# GDS access
# ------------------------------------------------------------------------------

def layer_region(layout, top, key):
    layer, datatype = SG13G2.gds_layer(key)
    index = layout.find_layer(kdb.LayerInfo(layer, datatype))
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def to_um(layout, dbu):
    return round(dbu * layout.dbu, 6)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def disk(radius, sides=DISK_SIDES):
    """A polygon around a circle of radius dbu, its edges tangent to the circle."""
    corner = radius / math.cos(math.pi / sides)
    points = []
    for index in range(sides):
        angle = (index + 0.5) * 2 * math.pi / sides
        points.append(kdb.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return kdb.Polygon(points)


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    result = region.minkowski_sum(disk(radius))
    result.merge()
    return result


def farthest(area, ties, low, high):
    """Least radius whose grown ties cover area, between low (not covering) and high (covering)."""
    remainder = area - grown(ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        left = area - grown(ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remainder = middle, left
    return high, remainder.bbox().center()


def lu_b(path):
    """LU.b: every part of N+ Activ in the substrate lies within 20 um of a pSD Activ tie."""
    # The kit deck passes a whole N+ polygon once any part of it touches the
    # ties grown by an octagon (up to 21.65 um off the axes and diagonals);
    # this measures every point of the polygon against a circle.
    layout, top = read_gds(path)

    # substrate and wells
    extent = kdb.Region(top.bbox())
    nwell = layer_region(layout, top, "nwell")
    substrate = extent - nwell - layer_region(layout, top, "pwell_block")

    # N+ areas and substrate ties
    activ = layer_region(layout, top, "activ")
    psd = layer_region(layout, top, "psd")
    nplus = (activ - psd - layer_region(layout, top, "nsd_block")) & substrate
    ties = activ & psd & substrate
    if nplus.is_empty():
        return []

    # covered area at the limit
    reach = to_dbu(layout, LU_B_REACH)
    covered = grown(ties, reach) if not ties.is_empty() else kdb.Region()
    violations = []
    for polygon in nplus.each_merged():
        area = kdb.Region(polygon)
        if (area - covered).is_empty():
            continue
        if ties.is_empty():
            place = polygon.bbox().center()
            violations.append(Violation("LU.b", to_um(layout, place.x), to_um(layout, place.y),
                                        math.inf, "no substrate tie in the layout"))
            continue
        span = polygon.bbox() + ties.bbox()
        bound = int(math.ceil(math.hypot(span.width(), span.height()))) + 1
        distance, place = farthest(area, ties, reach, bound)
        violations.append(Violation("LU.b", to_um(layout, place.x), to_um(layout, place.y),
                                    to_um(layout, distance),
                                    f"farthest N+ point from a substrate tie, limit {LU_B_REACH:g} um"))
    return violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def edge_angle(edge):
    return math.degrees(math.atan2(edge.dy(), edge.dx()))


def longest_wide_run(edge, other, metal, depth):
    """Longest stretch of edge, facing other, with metal at least depth deep behind it."""
    # rotate so that edge runs along x
    rotation = kdb.ICplxTrans(1.0, -edge_angle(edge), False, 0, 0)
    near = edge.transformed(rotation)
    far = other.transformed(rotation)
    y = (near.p1.y + near.p2.y) // 2
    below = (far.p1.y + far.p2.y) // 2 > y
    start = max(min(near.p1.x, near.p2.x), min(far.p1.x, far.p2.x))
    end = min(max(near.p1.x, near.p2.x), max(far.p1.x, far.p2.x))
    if end <= start:
        return 0

    # metal behind the edge, in the rotated frame
    probe = kdb.Box(start, y - depth, end, y) if below else kdb.Box(start, y, end, y + depth)
    window = kdb.Region(probe.enlarged(2, 2)).transformed(rotation.inverted())
    local = (metal & window).transformed(rotation)
    missing = kdb.Region(probe) - local

    # covered intervals along x
    gaps = sorted((box.left, box.right) for box in (p.bbox() for p in missing.each()))
    longest, position = 0, start
    for left, right in gaps:
        if left > position:
            longest = max(longest, left - position)
        position = max(position, right)
    return max(longest, end - position)


def run_length(edge, other):
    rotation = kdb.ICplxTrans(1.0, -edge_angle(edge), False, 0, 0)
    near = edge.transformed(rotation)
    far = other.transformed(rotation)
    start = max(min(near.p1.x, near.p2.x), min(far.p1.x, far.p2.x))
    end = min(max(near.p1.x, near.p2.x), max(far.p1.x, far.p2.x))
    return max(0, end - start)


def spacing_violations(layout, top, rule):
    metal = layer_region(layout, top, rule.layer)
    if metal.is_empty():
        return []
    wide_source = metal - layer_region(layout, top, "inductor") if rule.layer == "topmetal2" else metal
    space = to_dbu(layout, rule.space)
    run_limit = to_dbu(layout, rule.run)

    # wider than the limit means one grid step more in nm
    depth = to_dbu(layout, rule.width) + 1

    violations = []
    for pair in metal.space_check(space, False, kdb.Metrics.Projection).each():
        run = run_length(pair.first, pair.second)
        if run <= run_limit:
            continue
        wide = max(longest_wide_run(pair.first, pair.second, wide_source, depth),
                   longest_wide_run(pair.second, pair.first, wide_source, depth))
        if wide <= run_limit:
            continue
        place = pair.bbox().center()
        violations.append(Violation(
            rule.name, to_um(layout, place.x), to_um(layout, place.y), to_um(layout, pair.distance()),
            f"least {rule.space:g} um beside a line wider than {rule.width:g} um, "
            f"run {to_um(layout, run):.3f} um, wide over {to_um(layout, wide):.3f} um"))
    return violations


def wide_metal(path):
    """M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR spacing beside wide lines."""
    layout, top = read_gds(path)
    violations = []
    for rule in WIDE_METAL_RULES:
        violations.extend(spacing_violations(layout, top, rule))
    return violations

