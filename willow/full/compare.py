# ------------------------------------------------------------------------------
# willow/full/compare.py
# Every row of a full table in two recorded runs, side by side
# ------------------------------------------------------------------------------

"""Compares two recorded full runs of one conveyor table row by row: the
value at each row's worst point in either run, the values at tt, 27 C, and the
largest move over the points that both runs hold, against the move that a
change of the benches alone may make: 1 %, 0.05 dB for a peaking row, 0.5 mV
for offset and headroom rows. A larger move is explained by reading the decks.
"""

from collections import defaultdict
from dataclasses import dataclass

from ..study import tables
from . import FullError, read_toml
from .coverage import margin

# the moves that the comparison allows, by row
RELATIVE = 0.01
PEAKING_DB = 0.05
MILLIVOLTS = 0.5
MILLIVOLT_ROWS = ("offset", "y_range_low", "y_range_high")
TYPICAL = ("tt temp=27 vdd=1.1", "tt temp=27 vdd=1.32", "tt temp=27 vdd=0.9")


@dataclass
class RowMove:
    name: str
    unit: str
    before_worst: tuple
    after_worst: tuple
    typical: list
    largest: tuple
    allowed: str
    within: bool


def load_rows(limits_path):
    """Every row of a limits file, stretch rows too, by name."""
    table = read_toml(limits_path, "limits file")
    rows = {spec["name"]: spec for spec in table.get("spec", [])}
    if not rows:
        raise FullError(f"{limits_path} has no row")
    for name, spec in rows.items():
        if spec.get("min") is None and spec.get("max") is None:
            raise FullError(f"{limits_path}: row {name} has no limit")
    return rows


def point_of(where):
    """A values.csv place without its statistic: 'ff temp=125 vdd=1.32'."""
    return where.split(",")[0].strip()


def read_run(path, rows):
    """Row -> point -> the values there (two for a sampled row: its 3-sigma bounds)."""
    try:
        entries = tables.read_values(path)
    except tables.TableError as exc:
        raise FullError(str(exc)) from None
    found = {name: defaultdict(list) for name in rows}
    for entry in entries:
        if entry["row"] in found:
            found[entry["row"]][point_of(entry["where"])].append(entry["value"])
    if not any(found.values()):
        raise FullError(f"{path} has no value of any row of the table")
    return found


def allowed_move(name):
    """Largest move that a row's figure may make: (kind, amount)."""
    base = name.removesuffix("_0v9")
    if base.endswith("peaking"):
        return "dB", PEAKING_DB
    if base in MILLIVOLT_ROWS:
        return "mV", MILLIVOLTS
    return "relative", RELATIVE


def move_size(kind, before, after):
    """A move in the units of its allowance: absolute, or a fraction of the value before."""
    if kind != "relative":
        return abs(after - before)
    if before == 0:
        return 0.0 if after == 0 else float("inf")
    return abs(after - before) / abs(before)


def worst(spec, values):
    """(value, point) of least margin; ties go to the first point in name order."""
    candidates = [(margin(spec, value), point, value) for point, found in values.items() for value in found]
    if not candidates:
        raise FullError(f"row {spec['name']} has no value")
    least, point, value = min(candidates, key=lambda item: (item[0], item[1]))
    return value, point


def compare_row(spec, before, after):
    kind, amount = allowed_move(spec["name"])
    allowed = f"{amount:g} {kind}" if kind != "relative" else f"{amount:.0%}"
    if not before or not after:
        # a row that no run measured stays as it was; one that a run lost, or gained, moved
        return RowMove(spec["name"], spec.get("unit", ""), worst(spec, before) if before else None,
                       worst(spec, after) if after else None, [], (0.0, None, None, None), allowed,
                       not before and not after)
    shared = sorted(set(before) & set(after))
    if not shared:
        raise FullError(f"row {spec['name']}: the two runs share no point")
    largest = (0.0, None, None, None)
    for point in shared:
        if len(before[point]) != len(after[point]):
            raise FullError(f"row {spec['name']} at {point}: {len(before[point])} values before, "
                            f"{len(after[point])} after")
        for old, new in zip(sorted(before[point]), sorted(after[point])):
            size = move_size(kind, old, new)
            if size > largest[0] or largest[1] is None:
                largest = (size, point, old, new)
    typical = [(point, before[point], after[point]) for point in TYPICAL if point in before and point in after]
    return RowMove(spec["name"], spec.get("unit", ""), worst(spec, before), worst(spec, after), typical,
                   largest, allowed, largest[0] <= amount * (1 + 1e-9))


def compare(limits_path, before_path, after_path):
    rows = load_rows(limits_path)
    before, after = read_run(before_path, rows), read_run(after_path, rows)
    return [compare_row(spec, before[name], after[name]) for name, spec in rows.items()]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def values_text(values):
    return " / ".join(number(value) for value in sorted(values))


def worst_text(found):
    return "no value" if found is None else f"{number(found[0])} at {found[1]}"


def move_text(kind_amount, largest):
    size, point, old, new = largest
    if point is None:
        return "no point in both runs"
    kind, _ = kind_amount
    shown = f"{size:.2%}" if kind == "relative" else f"{size:.3g} {kind}"
    return f"{shown} ({number(old)} to {number(new)} at {point})"


def table(kit, moves, before_name, after_name):
    lines = [f".. list-table:: {kit.upper()}: every row in runs {before_name} and {after_name}",
             "   :header-rows: 1", "   :widths: 14 6 18 18 20 22 8", "",
             "   * - Row", "     - Unit", f"     - Worst in {before_name}", f"     - Worst in {after_name}",
             "     - At tt, 27 C (before, after)", "     - Largest move at one point", "     - Allowed"]
    for move in moves:
        typical = "; ".join(f"{point.split()[-1].replace('vdd=', '')} V: {values_text(old)}, {values_text(new)}"
                            for point, old, new in move.typical) or "no tt, 27 C point"
        mark = "" if move.within else " (more)"
        lines += [f"   * - {move.name}", f"     - {move.unit}",
                  f"     - {worst_text(move.before_worst)}",
                  f"     - {worst_text(move.after_worst)}",
                  f"     - {typical}", f"     - {move_text(allowed_move(move.name), move.largest)}",
                  f"     - {move.allowed}{mark}"]
    return "\n".join(lines) + "\n"
