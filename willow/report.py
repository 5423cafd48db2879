# ------------------------------------------------------------------------------
# willow/report.py
# Per-cell figures of a primitives sign-off run
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .benches import PARTS, bench_cells
from .kits import get_kit

FIGURE = re.compile(r'^echo "(\w+) = \$&\w+"$')
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


class ReportError(RuntimeError):
    pass


@dataclass
class Extreme:
    least: float
    least_at: str
    greatest: float
    greatest_at: str

    def add(self, value, where):
        if value < self.least:
            self.least, self.least_at = value, where
        if value > self.greatest:
            self.greatest, self.greatest_at = value, where


def expected(kit):
    """(cell, figure) of every line the primitives deck prints, in order."""
    kit = get_kit(kit)
    op, ac = [], []
    for index, cell in enumerate(bench_cells(kit), start=1):
        part = PARTS[type(cell)](kit, cell, index)
        for lines, out in ((part.op, op), (part.ac, ac)):
            for line in lines:
                match = FIGURE.match(line)
                if match:
                    out.append((cell.name, match.group(1)))
    return op + ac


def attribute(kit, log_text, figures):
    """(cell, figure, value) of every printed line of the named figures."""
    printed = []
    for line in log_text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in figures:
            try:
                value = float(match.group(2))
            except ValueError as exc:
                raise ReportError(f"unreadable value in {line.strip()!r}") from exc
            printed.append((match.group(1), value))
    order = [(cell, figure) for cell, figure in expected(kit) if figure in figures]
    if [figure for figure, _ in printed] != [figure for _, figure in order]:
        raise ReportError(f"the log prints {len(printed)} figures where the deck has {len(order)}, "
                          "or in another order")
    return [(cell, figure, value) for (cell, figure), (_, value) in zip(order, printed)]


def listed(value):
    return value if isinstance(value, list) else [value]


def point_folders(spec, corners):
    """Run folder names of a limits row: each corner, with each of its at-points."""
    corners = spec.get("corners", corners)
    at = spec.get("at")
    if at is None:
        return list(corners)
    return [f"{corner}_temp_{temp}_vdd_{vdd}" for corner in corners
            for temp in listed(at["temp"]) for vdd in listed(at["vdd"])]


def collect(kit, run_dir, limits):
    """Row name -> cell -> Extreme over the row's run folders."""
    run_dir = Path(run_dir)
    data = tomllib.loads(Path(limits).read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    table = {}
    for spec in data.get("spec", []):
        figure = spec["figure"].split(".", 1)[1]
        folders = [run_dir / name for name in point_folders(spec, corners)]
        if not folders:
            raise ReportError(f"row {spec['name']} names no run folder")
        rows = table.setdefault(spec["name"], {})
        for folder in folders:
            log = folder / "run.log"
            if not log.is_file():
                raise ReportError(f"{log} is missing")
            where = folder.name.replace("_temp_", ", ").replace("_vdd_", " C, ")
            where += " V" if "_vdd_" in folder.name else ""
            for cell, _, value in attribute(kit, log.read_text(), {figure}):
                if cell in rows:
                    rows[cell].add(value, where)
                else:
                    rows[cell] = Extreme(value, where, value, where)
    return table


def rst(kit, table, run_name):
    """The per-cell tables of one kit as reStructuredText."""
    kit = get_kit(kit)
    out = []
    for row, cells in table.items():
        out += [
            f".. list-table:: {row} on {kit.name.upper()}, {run_name}",
            "   :header-rows: 1",
            "",
            "   * - Cell",
            "     - Least",
            "     - At",
            "     - Greatest",
            "     - At",
        ]
        for cell, extreme in cells.items():
            out += [
                f"   * - {cell}",
                f"     - {extreme.least:.4g}",
                f"     - {extreme.least_at}",
                f"     - {extreme.greatest:.4g}",
                f"     - {extreme.greatest_at}",
            ]
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.report")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--build", default="build", help="build folder of the sign-off run")
    parser.add_argument("--run-name", required=True, help="words that name the run in the tables")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    text = [
        ".. generated by python3 -m willow.report from the sign-off run named in each",
        "   table; edit the generator, not this file",
        "",
    ]
    try:
        for name in args.kit:
            kit = get_kit(name)
            run_dir = Path(args.build) / "signoff" / f"primitives_{kit.name}" / "spec" / "primitives"
            limits = Path("signoff") / f"primitives_{kit.name}.limits.toml"
            text.append(rst(kit, collect(kit, run_dir, limits), args.run_name))
    except (ReportError, OSError, KeyError, ValueError) as exc:
        print(f"willow.report: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
