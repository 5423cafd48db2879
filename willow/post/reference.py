# ------------------------------------------------------------------------------
# willow/post/reference.py
# Spread of the reference current from its table
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from ..decks.reference import NOMINAL, SUPPLIES, TABLE, TEMPERATURES

# read-back temperature against the asked one, in C
TEMPERATURE_TOLERANCE = 0.01


class TableError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as exc:
        raise TableError(f"{what} {text!r} is not a number") from exc
    if not math.isfinite(value):
        raise TableError(f"{what} is {text}")
    return value


def read_table(text):
    """Design current and {(supply, temperature): current} of the deck's table, all in SI units."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != 2 or lines[0][0] != "design_iref_a":
        raise TableError("the table does not start with the line design_iref_a")
    design = number(lines[0][1], "the design current")
    if lines[1] != ["supply_v", "asked_c", "used_c", "iref_a"]:
        raise TableError(f"unexpected column line {' '.join(lines[1])!r}")

    points = {}
    for words in lines[2:]:
        if len(words) != 4:
            raise TableError(f"unreadable point {' '.join(words)!r}")
        supply, asked, used, current = (number(word, "a table entry") for word in words)
        if abs(used - asked) > TEMPERATURE_TOLERANCE:
            raise TableError(f"the point at {supply:g} V asked for {asked:g} C but ran at {used:g} C")
        key = (supply, asked)
        if key in points:
            raise TableError(f"the point at {supply:g} V, {asked:g} C is in the table twice")
        points[key] = current

    wanted = {(supply, float(celsius)) for supply in SUPPLIES for celsius in TEMPERATURES}
    if missing := sorted(wanted - set(points)):
        raise TableError(f"the table lacks the points {missing}")
    if extra := sorted(set(points) - wanted):
        raise TableError(f"the table has points outside the sweep {extra}")
    return design, points


def spread(design, points):
    """Largest |I / I(nominal) - 1| in percent, and the point where it occurs."""
    nominal = points[(NOMINAL[0], float(NOMINAL[1]))]

    # two dead references would give a small spread
    if not nominal >= design / 2:
        raise TableError(f"the reference carries {nominal:.4g} A at {NOMINAL[0]:g} V, {NOMINAL[1]:g} C, "
                         f"below half its design current of {design:.4g} A")
    worst_key, worst = None, -1.0
    for key, current in points.items():
        deviation = abs(current / nominal - 1) * 100
        if deviation > worst:
            worst_key, worst = key, deviation
    return worst, worst_key


def point_name(supply, celsius):
    volts = f"{supply:g}".replace(".", "v")
    volts = volts if "v" in volts else volts + "v"
    degrees = f"m{-celsius:g}" if celsius < 0 else f"{celsius:g}"
    return f"iref_ua_{volts}_{degrees}c"


def report(text):
    design, points = read_table(text)
    worst, (supply, celsius) = spread(design, points)
    lines = [f"{point_name(*key)} = {current * 1e6:.6g}" for key, current in sorted(points.items())]
    lines.append(f"iref_spread_pct = {worst:.6g}")
    lines.append(f"the largest deviation is at {supply:g} V, {celsius:g} C")
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise TableError("SIGNOFF_DIR is not set")
        path = Path(folder) / TABLE
        if not path.is_file():
            raise TableError(f"{path} was not written")
        print(report(path.read_text()))
    except TableError as exc:
        print(f"error: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
