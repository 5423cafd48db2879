# ------------------------------------------------------------------------------
# willow/study/tables.py
# RST tables of a study run and of sign-off values
# ------------------------------------------------------------------------------

import csv
import math
import tomllib
from pathlib import Path

from ..kits import get_kit
from .measure import beyond

# floors and limits that the tables mark
LOOP_FLOOR_MID = 200
LOOP_FLOOR_END = 120
SUPPLY_LIMIT_UA = 150
PEAKING_LIMIT_DB = 1.0
# the vx_vy_peaking row's wording: under 1 dB means about 52 degrees or more
MARGIN_FLOOR_DEG = 52
OFFSET_TARGET_MV = 2.5
INJECTOR_LIMIT_UA = 0.5
HEADROOM_FLOOR_MV = 0.0

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(ValueError):
    pass


def cell(value, digits=3, floor=None, ceiling=None):
    """A number to digits significant figures, followed by (!) past its floor or limit."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none (!)"
    text = f"{value:.{digits}g}"
    return f"{text} (!)" if beyond(value, floor, ceiling) else text


def list_table(title, header, rows, widths=None):
    if any(len(row) != len(header) for row in rows):
        raise TableError(f"table {title}: a row has not {len(header)} cells")
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    if widths:
        lines.insert(2, f"   :widths: {' '.join(str(width) for width in widths)}")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" for text in row[1:]]
    return "\n".join(lines) + "\n"


def section(title, sentence, table):
    return f"{title}\n{'~' * len(title)}\n\n{sentence}\n\n{table}\n"


def nearest(sweep, y):
    return min(sweep, key=lambda point: abs(point["y"] - y))


# ------------------------------------------------------------------------------
# Study tables
# ------------------------------------------------------------------------------

def study_tables(record):
    kit = record["kit"]
    crossings = record["crossings"]
    if not crossings:
        raise TableError(f"run {record['run']} of {kit} has no crossings")
    name = get_kit(kit).name.upper()
    heading = f"{name}, run {record['run']}"
    parts = [f"{heading}\n{'-' * len(heading)}\n\n",
             f"These tables come from study run {record['run']} of {record['date']} at commit "
             f"{record['commit']}, written by python3 -m willow.study. A figure past its floor or "
             f"limit carries (!).\n\n"]
    parts.append(sizes_table(heading, record["params"]))
    labels = [entry["label"] for entry in crossings]
    branches = list(crossings[0]["headroom"]["mid"])

    for point, words in (("mid", "Y = VDD/2"), ("low", "Y = VSS + 0.15 V"), ("high", "Y = VDD - 0.15 V")):
        rows = [[label] + [cell(1e3 * entry["headroom"][point][branch]["margin"], 3, HEADROOM_FLOOR_MV)
                           for branch in branches] for label, entry in zip(labels, crossings)]
        parts.append(section(
            f"Headroom at {words}",
            f"The table gives the least |VDS| - |VDSAT| in mV of each stacked branch at {words}, "
            "100 kohm from X to mid-supply.",
            list_table(f"{heading}: least headroom at {words} (mV)", ["Crossing"] + branches, rows)))

    rows = [[label, cell(1e3 * entry["window"]["fx"], 3), cell(1e3 * entry["window"]["fy"], 3),
             cell(1e3 * entry["window"]["conventional"], 3, HEADROOM_FLOOR_MV),
             cell(1e3 * entry["window"]["shifted"], 3, HEADROOM_FLOOR_MV)] for label, entry in zip(labels, crossings)]
    parts.append(section(
        "Folded-node window at Y = VSS + 0.15 V",
        "The table gives the folded nodes and the least |VDS| - |VDSAT| of each input pair's devices "
        "at Y = VSS + 0.15 V, both in mV.",
        list_table(f"{heading}: folded-node window", ["Crossing", "V(FX)", "V(FY)", "Conventional pair",
                                                     "Shifted pair"], rows)))

    rows = [[label, cell(1e6 * entry["gm_conventional"]), cell(1e6 * entry["gm_shifted"]),
             cell(entry["follower_gain"]), cell(1e6 * entry["gm_input"]), cell(1e6 * entry["gm_out"]),
             cell(entry["gm_input"] / entry["gm_out"])] for label, entry in zip(labels, crossings)]
    parts.append(section(
        "Input-stage Gm",
        "The table gives the gm of the X-side fingers of each pair at Y = VDD/2 with 5 kohm at X, the "
        "follower gain that scales the shifted pair, their sum Gm, the gm of the output device at X and "
        "Gm/gm_out, transconductances in uS.",
        list_table(f"{heading}: input-stage Gm", ["Crossing", "Conventional", "Shifted", "Follower gain",
                                                  "Gm", "gm_out", "Gm/gm_out"], rows)))

    rows = []
    for label, entry in zip(labels, crossings):
        sweep = entry["sweep"]
        vdd = entry["corner"]["vdd"]
        least = min(sweep, key=lambda point: point["loop_gain"])
        row = [label, cell(least["loop_gain"], 3, LOOP_FLOOR_END), cell(least["y"], 3)]
        for y, floor in ((vdd / 2, LOOP_FLOOR_MID), (0.15, LOOP_FLOOR_END), (vdd - 0.15, LOOP_FLOOR_END)):
            point = nearest(sweep, y)
            row += [cell(point["loop_gain"], 3, floor), cell(1e3 * abs(point["x"] - point["y"]), 3)]
        rows.append(row)
    parts.append(section(
        "Loop gain over the Y sweep",
        "The table gives the least loop gain over the Y sweep from VSS + 0.15 V to VDD - 0.15 V and the "
        "Y where it falls, then the loop gain and |Vx - Vy| in mV at VDD/2 (floor 200) and at the range "
        "ends (floor 120), with 100 kohm from X to mid-supply; the loop gain is taken at 1 Hz.",
        list_table(f"{heading}: loop gain", ["Crossing", "Least", "At Y (V)", "VDD/2", "|Vx - Vy|",
                                             "VSS + 0.15 V", "|Vx - Vy|", "VDD - 0.15 V", "|Vx - Vy|"], rows)))

    card = "idd_mid_card" in crossings[0]
    header = ["Crossing", "VDD/2", "VDD - 0.15 V"] + (["VDD/2, card", "VDD - 0.15 V, card"] if card else [])
    rows = []
    for label, entry in zip(labels, crossings):
        row = [label, cell(1e6 * entry["idd_mid"], 3, None, SUPPLY_LIMIT_UA),
               cell(1e6 * entry["idd_top"], 3, None, SUPPLY_LIMIT_UA)]
        if card:
            row += [cell(1e6 * entry["idd_mid_card"], 3, None, SUPPLY_LIMIT_UA),
                    cell(1e6 * entry["idd_top_card"], 3, None, SUPPLY_LIMIT_UA)]
        rows.append(row)
    sentence = ("The table gives the supply current in uA at Vy = VDD/2 and at Y = VDD - 0.15 V, 5 kohm "
                "from X to mid-supply and Z at mid-supply")
    if card:
        sentence += (", as simulated and with the reference and bias resistors replaced by linear resistors "
                     "that carry the card's temperature coefficients")
    parts.append(section("Supply current", sentence + ".", list_table(f"{heading}: supply current (uA)",
                                                                    header, rows)))

    rows = [[label, cell(entry["fu_loaded"] / 1e6), cell(entry["pm_loaded"], 3, MARGIN_FLOOR_DEG),
             cell(entry["fu_open"] / 1e6), cell(entry["pm_open"], 3, MARGIN_FLOOR_DEG),
             cell(entry["izix_peak_db"], 3, None, PEAKING_LIMIT_DB)] for label, entry in zip(labels, crossings)]
    parts.append(section(
        "Loop phase margin and Iz/Ix peaking",
        "The table gives the unity-gain frequency in MHz and the phase margin in degrees of the loop at "
        "Y = VDD/2 with 5 kohm at X and with X unloaded, and the peaking of |Iz/Ix| in dB above its 1 kHz "
        "value with X driven by a current; margins under 52 degrees are marked.",
        list_table(f"{heading}: loop phase margin", ["Crossing", "fu, 5 kohm", "Margin, 5 kohm", "fu, open",
                                                     "Margin, open", "Iz/Ix peaking"], rows)))

    groups = list(crossings[0]["offset"])
    rows = [[label] + [cell(1e3 * entry["offset"][group]) for group in groups]
            + [cell(1e3 * entry["offset_total"], 3, None, OFFSET_TARGET_MV), cell(1e3 * entry["vx_vy_load"])]
            for label, entry in zip(labels, crossings)]
    parts.append(section(
        "Offset contributions",
        "The table gives the input-referred sigma in mV of each matched group from the kit's mismatch "
        "constants over the square root of the gate area, referred through the gm ratios at Y = VDD/2 with "
        "5 kohm at X, their root-sum-square total against the 2.5 mV target, and the mismatch-free Vx - Vy.",
        list_table(f"{heading}: offset sigma (mV)", ["Crossing"] + groups + ["Total", "Vx - Vy"], rows)))

    rows = [[label, cell(1e6 * entry["injector"], 3, None, INJECTOR_LIMIT_UA),
             cell(1e6 * entry["injector_ammeter"], 3, None, INJECTOR_LIMIT_UA), cell(1e6 * entry["pullup"])]
            for label, entry in zip(labels, crossings)]
    parts.append(section(
        "Start-up injector after start",
        "The table gives the drain current in uA of the start-up injector, from the device and from a "
        "0 V source in its drain, and that of the start-up pull-up, at Y = VDD/2 once the reference runs.",
        list_table(f"{heading}: start-up currents (uA)", ["Crossing", "Injector", "Injector, source",
                                                          "Pull-up"], rows)))

    rows = [[item["kind"], item["point"], cell(item["predicted"]), cell(item["simulated"]),
             cell(item["simulated"] / item["predicted"] if item["predicted"] else None)]
            for item in record.get("comparisons", [])]
    if rows:
        parts.append(section(
            "Predictions against ngspice",
            "The table compares each kind of figure once with a second calculation or simulation, "
            "as described in the report.",
            list_table(f"{heading}: comparisons", ["Figure", "Point", "Predicted", "Simulated", "Ratio"], rows)))
    return "".join(parts)


def sizes_table(heading, params):
    """The sizes of the run's parameter file, one row per cell role."""
    rows = []
    for role, spec in params["cells"].items():
        count = spec.get("units", spec.get("count"))
        if spec["type"] == "mim":
            count = " + ".join(str(value) for value in spec["counts"])
        extra = spec.get("ratio", spec.get("arrangement", spec.get("polarity", spec.get("kind", ""))))
        if spec["type"] == "shifter":
            extra = f"{spec['current_ua']:g} uA, sink {spec['sink_w'] / 1000:g}/{spec['sink_l'] / 1000:g} um"
        rows.append([role, spec["type"], f"{spec['w'] / 1000:g}", f"{spec['l'] / 1000:g}",
                     "" if count is None else str(count), str(extra)])
    reference = params["reference"]
    return section(
        "Sizes",
        f"The table gives the cell sizes of the run's parameter file, widths per finger or unit in um; "
        f"the design reference current is {reference['iref_ua']:g} uA at tt, 27 C and "
        f"{params['supply']['vdd_nominal']:g} V.",
        list_table(f"{heading}: sizes", ["Role", "Primitive", "W", "L", "Units", "Ratio or kind"], rows))


# ------------------------------------------------------------------------------
# Sign-off values
# ------------------------------------------------------------------------------

def read_values(path):
    """Rows of a sign-off spec/values.csv: dicts with row, where, value (float), unit, netlist."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no sign-off values {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        try:
            header = next(reader)
        except StopIteration:
            raise TableError(f"{path} is empty") from None
        if header != VALUES_COLUMNS:
            raise TableError(f"{path}: columns {header}, not {VALUES_COLUMNS}")
        rows = []
        for number, words in enumerate(reader, start=2):
            if len(words) != len(VALUES_COLUMNS):
                raise TableError(f"{path} line {number}: {len(words)} fields")
            entry = dict(zip(VALUES_COLUMNS, words))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise TableError(f"{path} line {number}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(entry["value"]):
                raise TableError(f"{path} line {number}: value is not finite")
            rows.append(entry)
    if not rows:
        raise TableError(f"{path} has no values")
    return rows


def binding_limits(limits_path):
    """Row name -> (min, max, unit) of every binding row of a limits file."""
    table = tomllib.loads(Path(limits_path).read_text())
    return {spec["name"]: (spec.get("min"), spec.get("max"), spec.get("unit", ""))
            for spec in table.get("spec", []) if not spec.get("stretch")}


def signoff_table(kit, rows, limits, title):
    """Binding rows at every point, one line per point, schematic values only, misses marked."""
    schematic = [row for row in rows if row["netlist"] == "schematic" and row["row"] in limits]
    if not schematic:
        raise TableError(f"{title}: no schematic value of a binding row")
    points = sorted({row["where"] for row in schematic})
    names = [name for name in limits if any(row["row"] == name for row in schematic)]
    lines = []
    for point in points:
        cells = []
        for name in names:
            low, high, _ = limits[name]
            found = [row["value"] for row in schematic if row["row"] == name and row["where"] == point]
            if not found:
                cells.append("")
                continue
            worst = [value for value in found if beyond(value, low, high)]
            cells.append(cell(worst[0] if worst else found[0], 3, low, high))
        lines.append([point] + cells)
    header = [f"{name} ({limits[name][2]})" if limits[name][2] else name for name in names]
    return list_table(title, ["Point"] + header, lines)
