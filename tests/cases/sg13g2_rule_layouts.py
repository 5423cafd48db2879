# ------------------------------------------------------------------------------
# tests/cases/sg13g2_rule_layouts.py
# Test layouts for the SG13G2 LU.b and wide-metal checks
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as kdb

from willow.kits import SG13G2

PITCH = 200_000         # nm between case origins, far beyond every rule's reach
COLUMNS = 8


@dataclass(frozen=True)
class Case:
    name: str
    shapes: tuple           # (layer key, Box) in nm, relative to the case origin
    expected: frozenset     # rule names the layout breaks by the rule's own wording
    deck_differs: str = ""  # why the kit deck's verdict differs from expected, if it does


def box(x0, y0, x1, y1):
    return kdb.Box(x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

TIE = 1000      # a 1 um square tie at the origin


def tie(x=0, y=0, nwell=False):
    shapes = [("activ", box(x, y, x + TIE, y + TIE)), ("psd", box(x - 300, y - 300, x + TIE + 300, y + TIE + 300))]
    if nwell:
        shapes.append(("nwell", box(x - 1000, y - 1000, x + TIE + 1000, y + TIE + 1000)))
    return shapes


def nplus_right(near, far, y0=0, y1=TIE):
    """N+ Activ from near to far nm right of the tie's right edge."""
    return ("activ", box(TIE + near, y0, TIE + far, y1))


def nplus_at(angle, near, size=300):
    """A square of N+ Activ whose corner nearest the tie's corner is near nm away at angle degrees."""
    x = TIE + round(near * math.cos(math.radians(angle)))
    y = TIE + round(near * math.sin(math.radians(angle)))
    x, y = x - x % 5, y - y % 5
    return ("activ", box(x, y, x + size, y + size))


def lu_cases():
    cases = [
        Case("lu_inside", (*tie(), nplus_right(19_600, 19_900)), frozenset()),
        Case("lu_past", (*tie(), nplus_right(20_100, 20_400)), frozenset({"LU.b"})),
        Case("lu_at_limit", (*tie(), nplus_right(19_700, 20_000)), frozenset()),
        Case("lu_diagonal_inside", (*tie(), nplus_at(45, 19_600, 200)), frozenset()),
        Case("lu_diagonal_past", (*tie(), nplus_at(45, 20_100)), frozenset({"LU.b"})),

        # the tie sits in n-well, so it is no substrate tie
        Case("lu_tie_in_nwell", (*tie(nwell=True), nplus_right(5_000, 5_300)), frozenset({"LU.b"})),

        # N+ inside n-well is an n-well tie, not a substrate area
        Case("lu_nplus_in_nwell", (*tie(), nplus_right(30_000, 30_300),
                                   ("nwell", box(TIE + 29_000, -1000, TIE + 31_300, TIE + 1000))), frozenset()),

        # a bar beyond the reach, longer on one side: the farthest corner decides
        Case("lu_bar_up", (*tie(), nplus_right(20_500, 20_800, -1_000, 7_000)), frozenset({"LU.b"})),
        Case("lu_bar_down", (*tie(), nplus_right(20_500, 20_800, -6_000, 2_000)), frozenset({"LU.b"})),

        # The kit deck passes any N+ polygon that touches the grown tie, so an
        # area that straddles the limit passes there; LU.b asks for every part.
        Case("lu_straddle", (*tie(), nplus_right(19_900, 20_300)), frozenset({"LU.b"}),
             deck_differs="the deck passes an N+ polygon of which any part is within reach"),

        # The deck grows the tie by an octagon, which reaches 21.6 um at 22.5 degrees.
        Case("lu_octagon", (*tie(), nplus_at(22.5, 20_600)), frozenset({"LU.b"}),
             deck_differs="the deck's octagon reaches up to 21.65 um off the axes and diagonals"),
    ]
    return cases


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def pair(layer, wide, space, run, narrow, wide_length=None, wide_on_top=False):
    """A wide line and a narrow line, run nm side by side, space nm apart, in nm."""
    wide_length = wide_length or run + 4000
    start = (wide_length - run) // 2
    if wide_on_top:
        return ((layer, box(0, narrow + space, wide_length, narrow + space + wide)),
                (layer, box(start, 0, start + run, narrow)))
    return ((layer, box(0, 0, wide_length, wide)),
            (layer, box(start, wide + space, start + run, wide + space + narrow)))


def stepped(layer, pieces, space, narrow):
    """A line with one straight edge beside a narrow line and its width stepping behind it."""
    shapes, x = [], 0
    top = max(width for _, width in pieces)
    for length, width in pieces:
        shapes.append((layer, box(x, top - width, x + length, top)))
        x += length
    shapes.append((layer, box(0, top + space, x, top + space + narrow)))
    return tuple(shapes)


def metal_cases():
    cases = [
        # Metal1, M1.e
        Case("m1_space_past", pair("m1", 350, 215, 2000, 160), frozenset({"M1.e"})),
        Case("m1_space_inside", pair("m1", 350, 225, 2000, 160), frozenset()),
        Case("m1_width_past", pair("m1", 305, 215, 2000, 160), frozenset({"M1.e"})),
        Case("m1_width_inside", pair("m1", 295, 215, 2000, 160), frozenset()),
        Case("m1_run_past", pair("m1", 350, 215, 1005, 160), frozenset({"M1.e"})),
        Case("m1_run_inside", pair("m1", 350, 215, 995, 160), frozenset()),

        # Metal2, M2.e
        Case("m2_space_past", pair("m2", 500, 235, 2000, 200), frozenset({"M2.e"})),
        Case("m2_space_inside", pair("m2", 500, 245, 2000, 200), frozenset()),
        Case("m2_space_at_limit", pair("m2", 500, 240, 2000, 200), frozenset()),
        Case("m2_width_past", pair("m2", 395, 235, 2000, 200), frozenset({"M2.e"})),
        Case("m2_width_inside", pair("m2", 385, 235, 2000, 200), frozenset()),
        Case("m2_width_at_limit", pair("m2", 390, 235, 2000, 200), frozenset()),
        Case("m2_run_past", pair("m2", 500, 235, 1005, 200), frozenset({"M2.e"})),
        Case("m2_run_inside", pair("m2", 500, 235, 995, 200), frozenset()),
        Case("m2_run_at_limit", pair("m2", 500, 235, 1000, 200), frozenset()),

        # wide line on either side of the narrow one
        Case("m2_wide_below", pair("m2", 500, 235, 2000, 200), frozenset({"M2.e"})),
        Case("m2_wide_above", pair("m2", 500, 235, 2000, 200, wide_on_top=True), frozenset({"M2.e"})),

        # the wide line is short and the narrow one long
        Case("m2_short_wide_past", pair("m2", 500, 235, 1005, 200, wide_length=1005), frozenset({"M2.e"})),
        Case("m2_short_wide_inside", pair("m2", 500, 235, 995, 200, wide_length=995), frozenset()),

        # wide stretches split by a narrow neck: the longest stretch counts
        Case("m2_split_short", stepped("m2", ((800, 500), (400, 200), (800, 500)), 235, 200), frozenset()),
        Case("m2_split_long_first", stepped("m2", ((1200, 500), (400, 200), (600, 500)), 235, 200),
             frozenset({"M2.e"})),
        Case("m2_split_long_last", stepped("m2", ((600, 500), (400, 200), (1200, 500)), 235, 200),
             frozenset({"M2.e"})),

        # Metal3 to Metal5 share the rule
        Case("m3_space_past", pair("m3", 500, 235, 2000, 200), frozenset({"M3.e"})),
        Case("m4_space_past", pair("m4", 500, 235, 2000, 200), frozenset({"M4.e"})),
        Case("m5_space_past", pair("m5", 500, 235, 2000, 200), frozenset({"M5.e"})),
        Case("m5_space_inside", pair("m5", 500, 245, 2000, 200), frozenset()),

        # lines wider than 10 um over more than 10 um, M1.f and Mn.f
        Case("m2_ten_past", pair("m2", 10_500, 595, 10_500, 200), frozenset({"M2.f"})),
        Case("m2_ten_inside", pair("m2", 10_500, 605, 10_500, 200), frozenset()),
        Case("m2_ten_width_inside", pair("m2", 10_000, 595, 10_500, 200), frozenset()),
        Case("m2_ten_width_past", pair("m2", 10_005, 595, 10_500, 200), frozenset({"M2.f"})),
        Case("m2_ten_run_inside", pair("m2", 10_500, 595, 10_000, 200), frozenset()),
        Case("m2_ten_run_past", pair("m2", 10_500, 595, 10_005, 200), frozenset({"M2.f"})),
        Case("m1_ten_past", pair("m1", 10_500, 595, 10_500, 160), frozenset({"M1.f"})),
        Case("m1_ten_inside", pair("m1", 10_500, 605, 10_500, 160), frozenset()),

        # TopMetal2, TM2.bR
        Case("tm2_space_past", pair("topmetal2", 5500, 4950, 50_500, 2000), frozenset({"TM2.bR"})),
        Case("tm2_space_inside", pair("topmetal2", 5500, 5050, 50_500, 2000), frozenset()),
        Case("tm2_width_past", pair("topmetal2", 5005, 4950, 50_500, 2000), frozenset({"TM2.bR"})),
        Case("tm2_width_inside", pair("topmetal2", 5000, 4950, 50_500, 2000), frozenset()),
        Case("tm2_run_past", pair("topmetal2", 5500, 4950, 50_005, 2000), frozenset({"TM2.bR"})),
        Case("tm2_run_inside", pair("topmetal2", 5500, 4950, 49_995, 2000), frozenset()),
    ]
    return cases


def all_cases():
    return lu_cases() + metal_cases()


# ------------------------------------------------------------------------------
# GDS writing
# ------------------------------------------------------------------------------

def origin(index):
    return kdb.Point((index % COLUMNS) * PITCH, (index // COLUMNS) * PITCH)


def write_cases(path, cases, top_name="TOP"):
    """One GDS with one cell per case, placed on a grid in a single top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    for index, case in enumerate(cases):
        cell = layout.create_cell(case.name)
        for key, shape in case.shapes:
            cell.shapes(layout.layer(*SG13G2.gds_layer(key))).insert(shape)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(origin(index))))
    layout.write(str(path))
    return path


def case_of(cases, x_um, y_um):
    """The case whose grid square holds a point in um."""
    column = math.floor(x_um * 1000 / PITCH + 0.5)
    row = math.floor(y_um * 1000 / PITCH + 0.5)
    index = row * COLUMNS + column
    if not 0 <= column < COLUMNS or not 0 <= index < len(cases):
        raise ValueError(f"point ({x_um}, {y_um}) um lies in no case")
    return cases[index]
