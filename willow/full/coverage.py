# ------------------------------------------------------------------------------
# willow/full/coverage.py
# Short-form corners against the last full run's worst points
# ------------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..study import tables
from . import FullError, read_toml

VALUES_COLUMNS = tables.VALUES_COLUMNS
NEAR_FRACTION = 0.05
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<settings>(?: [A-Za-z_][A-Za-z0-9_]*=[^\s,]+)*)"
                   r"(?:, (?P<statistic>\S+) of (?P<samples>\d+) samples?)?$")


@dataclass(frozen=True)
class Point:
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    def __str__(self):
        passives = "" if self.res == self.cap == "typ" else f" res={self.res} cap={self.cap}"
        return f"{self.process}{passives} {self.temp:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    point: Point
    value: float


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_limits(path):
    path = Path(path)
    table = read_toml(path, "limits file")
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = Point(entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"),
                                           float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError) as exc:
            raise FullError(f"{path}: corner {entry.get('name')!r} lacks process, temp or vdd") from exc
    if not corners:
        raise FullError(f"{path} has no corner")
    rows = {spec["name"]: spec for spec in table.get("spec", []) if not spec.get("stretch")}
    if not rows:
        raise FullError(f"{path} has no binding row")
    for name, spec in rows.items():
        if spec.get("min") is None and spec.get("max") is None:
            raise FullError(f"{path}: row {name} has no limit")
    return corners, rows


def row_points(corners, spec):
    """Every point at which a row of a limits file runs. A sampled row that names no corners
    runs at the typical corner alone (signoff help spec)."""
    names = spec.get("corners") or (["tt"] if spec.get("samples") else list(corners))
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise FullError(f"row {spec['name']} names unknown corners {', '.join(unknown)}")
    at = spec.get("at", {})
    points = set()
    for name in names:
        corner = corners[name]
        temps = at.get("temp", corner.temp)
        vdds = at.get("vdd", corner.vdd)
        temps = temps if isinstance(temps, list) else [temps]
        vdds = vdds if isinstance(vdds, list) else [vdds]
        for temp, vdd in itertools.product(temps, vdds):
            points.add(Point(corner.process, corner.res, corner.cap, float(temp), float(vdd)))
    return points


# ------------------------------------------------------------------------------
# Values of a run
# ------------------------------------------------------------------------------

def parse_where(where, corners):
    """The point of a values.csv place such as 'ff temp=125 vdd=1.32, 3sigma of 40 samples'."""
    match = WHERE.match(where.strip())
    if not match:
        raise FullError(f"unread place {where!r}")
    if match["corner"] not in corners:
        raise FullError(f"place {where!r} names no corner of the limits file")
    corner = corners[match["corner"]]
    settings = dict(word.split("=", 1) for word in match["settings"].split())
    unknown = set(settings) - {"temp", "vdd"}
    if unknown:
        raise FullError(f"place {where!r} sets {', '.join(sorted(unknown))}, which no point holds")
    try:
        temp = float(settings.get("temp", corner.temp))
        vdd = float(settings.get("vdd", corner.vdd))
    except ValueError:
        raise FullError(f"place {where!r}: temp or vdd is not a number") from None
    return Point(corner.process, corner.res, corner.cap, temp, vdd)


def read_values(path, corners, rows):
    """Values of the binding rows in a sign-off spec/values.csv, judged netlist first."""
    try:
        entries = tables.read_values(path)
    except tables.TableError as exc:
        raise FullError(str(exc)) from None

    # the extracted figures, where a row has them, are the ones judged
    found = {}
    for name in rows:
        mine = [entry for entry in entries if entry["row"] == name]
        judged = [entry for entry in mine if entry["netlist"] != "schematic"] or mine
        found[name] = [Value(name, entry["where"], parse_where(entry["where"], corners), entry["value"])
                       for entry in judged]
    return found


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margin(spec, value):
    """Distance inside the nearer limit, negative past it, as a fraction of the tolerance.

    A one-sided limit is its own scale; a two-sided row is scaled by its band, so
    that a gain row of 0.97 to 1.03 counts 0.003 as 5 %, not about 0.05.
    """
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        scale = high - low
        distance = min(value - low, high - value)
    elif high is not None:
        scale, distance = abs(high), high - value
    else:
        scale, distance = abs(low), value - low
    if scale == 0:
        raise FullError(f"row {spec['name']}: a limit of 0 gives no scale for its margin")
    return distance / scale


def gaps(full_values, short_corners, short_rows, full_rows, near=NEAR_FRACTION):
    """(row, point, value, why) of each worst or near point of the full run that the short form lacks."""
    found = []
    for name, spec in full_rows.items():
        if name not in short_rows:
            found.append((name, None, math.nan, "the short form has no such row"))
            continue
        values = full_values[name]
        # a row with no value in the full run (its runs ended in an error, or gave
        # no figure) has no worst point
        if not values:
            found.append((name, None, math.nan, "the full run has no value of the row"))
            continue
        short = row_points(short_corners, short_rows[name])
        # where several points share the worst value, the short form needs one of them
        least = min(margin(spec, value.value) for value in values)
        worst = sorted((value for value in values if margin(spec, value.value) == least),
                       key=lambda value: (value.point not in short, str(value.point)))[0]
        marked = {}
        for value in values:
            if value.point not in short and abs(margin(spec, value.value)) <= near:
                marked.setdefault(value.point, (value.value, f"within {near:.0%} of a limit"))
        if worst.point not in short:
            marked[worst.point] = (worst.value, "worst point")
        for point, (value, why) in sorted(marked.items(), key=lambda item: str(item[0])):
            found.append((name, point, value, why))
    return found


def check_kit(full_limits, short_limits, values_path, near=NEAR_FRACTION):
    """The gaps of one kit's short form against its full run's values."""
    full_corners, full_rows = load_limits(full_limits)
    short_corners, short_rows = load_limits(short_limits)
    values = read_values(values_path, full_corners, full_rows)
    return gaps(values, short_corners, short_rows, full_rows, near)
