# ------------------------------------------------------------------------------
# willow/checks/__main__.py
# Command line of the own layout rule checks
# ------------------------------------------------------------------------------

import argparse
import sys
import time
import traceback
from pathlib import Path

from . import RULES, run_rule
from .gds import CheckError
from ..kits import KitError, get_kit


def jobs_for_rule(rule, kits, files):
    if len(kits) != 1:
        raise KitError(f"rule {rule} takes one --kit, not {len(kits)}")
    return [(rule, kits[0], Path(path)) for path in files]


def jobs_for_catalog(kits, build):
    from .. import catalog
    jobs = []
    for kit_name in kits:
        kit = get_kit(kit_name)
        for primitive in catalog.cells(kit):
            for rule in catalog.rules_for(primitive):
                jobs.append((rule, kit.name, Path(build) / kit.name / "gds" / f"{primitive.name}.gds"))
        for block, rule in catalog.block_rules(kit):
            jobs.append((rule, kit.name, Path(build) / kit.name / "gds" / f"{block}.gds"))
    return jobs


def run(jobs, out):
    """Run every (rule, kit, path); return the counts of violations and failed runs."""
    violations = failed = 0
    for rule, kit, path in jobs:
        try:
            found = run_rule(rule, kit, path)
        except CheckError as exc:
            failed += 1
            print(f"{path}: {rule}: cannot check: {exc}", file=out)
            continue
        except Exception as exc:   # a crash of a rule is a failed check, never a pass
            failed += 1
            where = traceback.extract_tb(exc.__traceback__)[-1]
            print(f"{path}: {rule}: cannot check: {type(exc).__name__}: {exc} "
                  f"(at {Path(where.filename).name}:{where.lineno})", file=out)
            continue
        for violation in found:
            print(violation.line(path), file=out)
        violations += len(found)
    return violations, failed


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(
        prog="python3 -m willow.checks",
        description="Own layout rule checks. RULE is one of "
                    f"{', '.join(sorted(RULES))}, or 'all' for every built cell that the catalog "
                    "lists for each rule.")
    parser.add_argument("rule")
    parser.add_argument("gds", nargs="*", help="GDS files (not with 'all')")
    parser.add_argument("--kit", action="append", required=True, help="sky130 or sg13g2; repeatable with 'all'")
    parser.add_argument("--build", default="build", help="build folder read by 'all'")
    args = parser.parse_intermixed_args(argv)

    start = time.monotonic()
    try:
        kits = [get_kit(name).name for name in args.kit]
        if args.rule == "all":
            if args.gds:
                raise CheckError("'all' reads the build folder and takes no GDS files")
            jobs = jobs_for_catalog(kits, args.build)
        else:
            if args.rule not in RULES:
                raise CheckError(f"unknown rule {args.rule!r}; known rules are {', '.join(sorted(RULES))}")
            if not args.gds:
                raise CheckError(f"rule {args.rule} needs at least one GDS file")
            jobs = jobs_for_rule(args.rule, kits, args.gds)
    except (CheckError, KitError) as exc:
        print(f"willow.checks: {exc}", file=out)
        print("willow.checks: FAIL: nothing was checked", file=out)
        return 2
    if not jobs:
        print("willow.checks: FAIL: no cell to check", file=out)
        return 1

    violations, failed = run(jobs, out)
    files = len({path for _, _, path in jobs})
    elapsed = time.monotonic() - start
    summary = (f"{args.rule} on {', '.join(kits)}: files {files}, runs {len(jobs)}, "
               f"violations {violations}, not checked {failed}, time {elapsed:.1f} s")
    if violations or failed:
        print(f"willow.checks: FAIL: {summary}", file=out)
        return 1
    print(f"willow.checks: PASS: {summary}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
