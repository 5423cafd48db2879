# ------------------------------------------------------------------------------
# willow/full/cost.py
# Binding rows of the schematic against the extracted layout
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from . import FullError
from .compare import load_rows, read_run, worst
from .coverage import margin


@dataclass
class RowCost:
    name: str
    unit: str
    limit: str
    extracted: tuple          # (value, point) of least margin
    schematic_there: list     # the schematic's values at that point
    schematic: tuple          # (value, point) of least margin
    cost: float               # margin lost there, as a share of the limit (coverage.margin)
    met: bool


def limit_text(spec):
    parts = []
    if spec.get("min") is not None:
        parts.append(f"at least {spec['min']:g}")
    if spec.get("max") is not None:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def row_cost(spec, schematic, extracted):
    """The extracted worst point, the schematic there, and the margin that the layout took."""
    if not schematic:
        raise FullError(f"row {spec['name']} has no value in the schematic run")
    if not extracted:
        # a row with no value in the extracted run (its runs ended in an error, or
        # gave no figure) counts as missed
        return RowCost(spec["name"], spec.get("unit", ""), limit_text(spec), None, [],
                       worst(spec, schematic), None, False)
    value, point = worst(spec, extracted)
    there = sorted(schematic.get(point, []))
    if not there:
        raise FullError(f"row {spec['name']}: the schematic run has no value at {point}")
    if len(there) != len(extracted[point]):
        raise FullError(f"row {spec['name']} at {point}: {len(there)} schematic values, "
                        f"{len(extracted[point])} extracted")
    # a sampled row's worst is one of its two bounds; the cost compares like with like
    index = sorted(extracted[point]).index(value)
    cost = margin(spec, there[index]) - margin(spec, value)
    return RowCost(spec["name"], spec.get("unit", ""), limit_text(spec), (value, point), there,
                   worst(spec, schematic), cost, margin(spec, value) >= 0)


def layout_cost(limits_path, schematic_path, extracted_path):
    rows = {name: spec for name, spec in load_rows(limits_path).items() if not spec.get("stretch")}
    schematic, extracted = read_run(schematic_path, rows), read_run(extracted_path, rows)
    return [row_cost(spec, schematic[name], extracted[name]) for name, spec in rows.items()]


def number(value):
    return f"{value:.4g}"


def table(kit, costs, schematic_name, extracted_name):
    lines = [f".. list-table:: {kit.upper()}: binding rows, extracted run {extracted_name} against "
             f"schematic run {schematic_name}",
             "   :header-rows: 1", "   :widths: 16 6 14 22 14 22 10", "",
             "   * - Row", "     - Unit", "     - Limit", "     - Extracted, worst point",
             "     - Schematic there", "     - Schematic, worst point", "     - Margin lost, share of the limit"]
    for row in costs:
        mark = "" if row.met else " (missed)"
        if row.extracted is None:
            lines += [f"   * - {row.name}", f"     - {row.unit}", f"     - {row.limit}",
                      "     - no value in the extracted run", "     - ",
                      f"     - {number(row.schematic[0])} at {row.schematic[1]}", "     - "]
            continue
        lines += [f"   * - {row.name}", f"     - {row.unit}", f"     - {row.limit}",
                  f"     - {number(row.extracted[0])} at {row.extracted[1]}{mark}",
                  f"     - {' / '.join(number(v) for v in row.schematic_there)}",
                  f"     - {number(row.schematic[0])} at {row.schematic[1]}",
                  f"     - {row.cost:+.1%}"]
    return "\n".join(lines) + "\n"
