# ------------------------------------------------------------------------------
# willow/full/__main__.py
# Full-run records and the two checks of the short form
# ------------------------------------------------------------------------------

import argparse
import json
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from . import (KITS, PENDING, RECORDS, ROOT, FullError, full_config, full_limits, idle_rows, item_name,
               pending_keys, record_paths, short_limits, uncovered)
from . import compare, cost, coverage, digest, summary

STALE = "willow:full:stale"
COVERAGE = "willow:short:coverage"


def config_name(config):
    return Path(config).stem


def kit_of(config):
    name = config_name(config)
    for kit in KITS:
        if name == f"ccii_{kit}":
            return kit
    raise FullError(f"{config} is not a full conveyor configuration (ccii_KIT.toml)")


def load_record(config, folder=RECORDS):
    path, values = record_paths(config_name(config), folder)
    if not path.is_file():
        return None, values
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise FullError(f"{path} is not readable JSON: {exc}") from None
    for key in ("run", "digest", "inputs", "verdict"):
        if key not in record:
            raise FullError(f"{path} has no {key}")
    if digest.digest(record["inputs"]) != record["digest"]:
        raise FullError(f"{path}: its digest does not match its own inputs")
    return record, values


# ------------------------------------------------------------------------------
# Recording a full run
# ------------------------------------------------------------------------------

def write_inputs(config, out, root=ROOT):
    found = digest.inputs(config, root)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({"config": str(config), "digest": digest.digest(found), "inputs": found,
                                     "started": datetime.now(timezone.utc).isoformat(timespec="seconds"),
                                     "commit": git_commit(root)}, indent=1) + "\n")
    return found


def git_commit(root=ROOT):
    result = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    head = result.stdout.strip() if result.returncode == 0 else "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True).stdout
    return head + ("+changes" if dirty.strip() else "")


def verdict_line(output):
    lines = [line for line in Path(output).read_text().splitlines() if line.startswith("SIGNOFF ")]
    if not lines:
        raise FullError(f"{output} has no SIGNOFF verdict line")
    return lines[-1]


def record_run(config, run_name, inputs_file, output, values, times, folder=RECORDS, root=ROOT):
    """Commit-ready record of a finished full run whose inputs were taken before it started."""
    before = json.loads(Path(inputs_file).read_text())
    now = digest.inputs(config, root)
    changed = digest.differences(before["inputs"], now)
    if changed:
        raise FullError(f"inputs changed during the run: {'; '.join(changed)}")
    values = Path(values)
    if not values.is_file():
        raise FullError(f"no values file {values}")
    path, values_copy = record_paths(config_name(config), folder)
    record = {"generated": f"by python3 -m willow.full record (make full), with {values_copy.name} beside it",
              "config": str(config), "run": run_name, "started": before["started"], "commit": before["commit"],
              "verdict": verdict_line(output), "times": times, "digest": before["digest"],
              "inputs": before["inputs"]}
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(values, values_copy)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def stale_items(kits, folder=RECORDS, root=ROOT):
    """Item -> reason of every full configuration whose recorded inputs differ from the current ones."""
    items = {}
    for kit in kits:
        config = full_config(kit)
        record, _ = load_record(config, folder)
        if record is None:
            items[f"{STALE}:{kit}"] = "no full run is recorded"
            continue
        changed = digest.differences(record["inputs"], digest.inputs(config, root))
        if changed:
            items[f"{STALE}:{kit}"] = f"run {record['run']} differs from what was built: {'; '.join(changed)}"
    return items


def coverage_items(kits, folder=RECORDS, root=ROOT):
    """Item -> reason of every binding row whose worst or near points lack a short-form corner."""
    items = {}
    for kit in kits:
        config = full_config(kit)
        record, values = load_record(config, folder)
        if record is None:
            items[f"{COVERAGE}:{kit}"] = "no full run is recorded, so the short form cannot be compared with one"
            continue
        found = coverage.check_kit(Path(root) / full_limits(kit), Path(root) / short_limits(kit), values)
        by_row = {}
        for row, point, value, why in found:
            where = "" if point is None else f" at {point} ({value:.4g}, {why})"
            by_row.setdefault(row, []).append(why if point is None else where.strip())
        for row, places in by_row.items():
            items[f"{COVERAGE}:{kit}:{item_name(row)}"] = f"run {record['run']}: {'; '.join(places)}"
    return items


def judge(name, items, prefix, pending):
    """Print the items and fail on one that pending lacks, or on a pending row that stands for none."""
    rows = pending_keys(pending)
    missing = uncovered(list(items), rows)
    idle = idle_rows(prefix, list(items), rows)
    for item, reason in items.items():
        state = "not listed" if item in missing else "listed"
        print(f"{name}: {item} ({state}): {reason}")
    for row in idle:
        print(f"{name}: pending row {row} stands for nothing that this check finds; remove it")
    if missing or idle:
        print(f"{name}: FAIL")
        return 1
    print(f"{name}: pass, {len(items)} listed item(s)")
    return 0


def write_summary(out, shorts, folder=RECORDS, root=ROOT):
    named = {}
    for text in shorts:
        kit, _, rest = text.partition("=")
        path, _, name = rest.rpartition(":")
        if kit not in KITS or not path or not name:
            raise FullError(f"--short {text!r} is not KIT=VALUES:NAME")
        named[kit] = (Path(root) / short_limits(kit), Path(path), name)
    parts = [summary.HEADER, "=========\nFull runs\n=========\n\n",
             "Each section gives one recorded full run of a conveyor table, the points of it that the short "
             "form lacks, and, where a short run is named, both figures at the points that the two share.\n\n"]
    for number, kit in enumerate(KITS, start=1):
        record, values = load_record(full_config(kit), folder)
        if record is None:
            raise FullError(f"no full run of {kit} is recorded in {folder}")
        limits = Path(root) / full_limits(kit)
        gaps = coverage.check_kit(limits, Path(root) / short_limits(kit), values)
        parts.append(summary.kit_section(number, kit, record, limits, values, gaps, named.get(kit)))
    Path(out).write_text("".join(parts).rstrip() + "\n")


def write_comparison(out, before_folder, after_folder=RECORDS, root=ROOT):
    """Both full tables of two recorded runs, row by row (willow.full.compare)."""
    parts = [".. Generated by python3 -m willow.full compare; edit willow/full, not this file.\n\n",
             "======================================\nFull tables before and after a change\n"
             "======================================\n\n",
             "Each row of each full table at its worst point in both runs, at tt, 27 C, and at the point where "
             "it moved most between them, with the move that the row allows. A sampled row has two values at "
             "a point, the bounds of its mean plus and minus three sigma; a row's worst value is the one "
             "nearest its limit or furthest past it.\n\n"]
    for number, kit in enumerate(KITS, start=1):
        before, before_values = load_record(full_config(kit), before_folder)
        after, after_values = load_record(full_config(kit), after_folder)
        if before is None or after is None:
            raise FullError(f"no recorded full run of {kit} in {before_folder if before is None else after_folder}")
        moves = compare.compare(Path(root) / full_limits(kit), before_values, after_values)
        beyond = [move.name for move in moves if not move.within]
        title = f"{number}. {kit.upper()}"
        parts.append(f"{title}\n{'=' * len(title)}\n\n")
        parts.append(f"Run {before['run']} ({before['times']['wall_s']:.0f} s of wall time, "
                     f"{before['times']['cpu_s']:.0f} s of CPU time) against run {after['run']} "
                     f"({after['times']['wall_s']:.0f} s, {after['times']['cpu_s']:.0f} s). "
                     + (f"Rows that moved by more than they may: {', '.join(beyond)}.\n\n" if beyond
                        else "No row moved by more than it may.\n\n"))
        parts.append(compare.table(kit, moves, before["run"], after["run"]) + "\n")
    Path(out).write_text("".join(parts).rstrip() + "\n")


def named_values(text):
    path, _, name = text.rpartition(":")
    if not path or not name:
        raise FullError(f"{text!r} is not VALUES:NAME")
    return Path(path), name


def write_cost(out, kit, schematic, extracted, root=ROOT):
    """The layout cost of every binding row of a kit's full table (willow.full.cost)."""
    (schematic_path, schematic_name), (extracted_path, extracted_name) = named_values(schematic), named_values(extracted)
    costs = cost.layout_cost(Path(root) / full_limits(kit), schematic_path, extracted_path)
    missed = [row.name for row in costs if not row.met]
    text = (f".. Generated by python3 -m willow.full cost; edit willow/full, not this file.\n\n"
            f"Each binding row of the {kit.upper()} full table at its worst point in the extracted run "
            f"{extracted_name}, beside the schematic run {schematic_name} at the same point and at its own "
            f"worst point. The margin lost is the share of the limit that the layout took at that point; "
            f"a sampled row compares the same bound of its mean plus and minus three sigma. "
            + (f"Rows missed after extraction: {', '.join(missed)}.\n\n" if missed
               else "Every binding row is met after extraction.\n\n")
            + cost.table(kit, costs, schematic_name, extracted_name))
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.full")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("inputs", help="write the input digest of a configuration before its run")
    write.add_argument("config")
    write.add_argument("--out", required=True)
    keep = commands.add_parser("record", help="record a finished full run")
    keep.add_argument("config")
    keep.add_argument("--run", required=True, help="the run's name")
    keep.add_argument("--inputs", required=True, help="the file that 'inputs' wrote before the run")
    keep.add_argument("--output", required=True, help="what signoff run printed")
    keep.add_argument("--values", required=True, help="the run's spec/values.csv")
    keep.add_argument("--wall", type=float, required=True)
    keep.add_argument("--cpu", type=float, required=True)
    for name in ("digest", "coverage"):
        check = commands.add_parser(name, help=f"the {name} check of the short form")
        check.add_argument("--kit", action="append", choices=KITS)
        check.add_argument("--pending", default=str(PENDING))
        check.add_argument("--records", default=str(RECORDS))
    report = commands.add_parser("summary", help="write the report of the recorded full runs")
    report.add_argument("--out", required=True)
    report.add_argument("--short", action="append", default=[], metavar="KIT=VALUES:NAME",
                        help="a short run's spec/values.csv and its name, to compare at shared points")
    versus = commands.add_parser("compare", help="write both full tables of two recorded runs, row by row")
    versus.add_argument("--before", required=True, help="the folder of the earlier records")
    versus.add_argument("--after", default=str(RECORDS), help="the folder of the later records")
    versus.add_argument("--out", required=True)
    price = commands.add_parser("cost", help="write the binding rows of a schematic run beside an extracted run")
    price.add_argument("--kit", required=True, choices=KITS)
    price.add_argument("--schematic", required=True, metavar="VALUES:NAME", help="the schematic run's values.csv")
    price.add_argument("--extracted", required=True, metavar="VALUES:NAME", help="the extracted run's values.csv")
    price.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "cost":
            write_cost(args.out, args.kit, args.schematic, args.extracted)
            return 0
        if args.command == "inputs":
            found = write_inputs(args.config, args.out)
            print(f"willow: {len(found)} inputs of {args.config}, digest {digest.digest(found)}")
            return 0
        if args.command == "record":
            kit_of(args.config)
            path = record_run(args.config, args.run, args.inputs, args.output, args.values,
                              {"wall_s": args.wall, "cpu_s": args.cpu})
            print(f"willow: recorded run {args.run} in {path.relative_to(ROOT)}")
            return 0
        if args.command == "summary":
            write_summary(args.out, args.short)
            return 0
        if args.command == "compare":
            write_comparison(args.out, Path(args.before), Path(args.after))
            return 0
        kits = args.kit or list(KITS)
        if args.command == "digest":
            return judge("full-run digest", stale_items(kits, Path(args.records)), STALE, args.pending)
        return judge("short-form coverage", coverage_items(kits, Path(args.records)), COVERAGE, args.pending)
    except (FullError, OSError) as exc:
        print(f"willow: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
