# ------------------------------------------------------------------------------
# willow/study/faults.py
# Planted conveyor faults run on the schematic
# ------------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
import tarfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# points of the schematic runs: tt at its rows' own temperatures and supplies,
# then ss and sf at -40 C, 1.1 V
POINTS = (("tt", ()), ("ss", ("temp=-40", "vdd=1.1")), ("sf", ("temp=-40", "vdd=1.1")))

UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)$")
ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: (\S+)(?: [^\s(]+)? \((.*?)\) at ([^;]+?)"
                 r"(?:; (\d+) values? from (\S+) to (\S+?)(?:, (\d+) outside)?)?$")


class FaultError(RuntimeError):
    pass


def parse_rows(output):
    """Verdict, worst value and where of every row that a signoff sim printed."""
    rows = {}
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        unmeasured = UNMEASURED.match(line.strip())
        if unmeasured:
            rows[unmeasured[1]] = {"met": False, "worst": math.nan, "where": unmeasured[2]}
            continue
        match = ROW.match(line.strip())
        if not match:
            raise FaultError(f"unread row line: {line}")
        name, verdict, worst, where = match[1], match[2], match[3], match[5]
        try:
            value = float(worst)
        except ValueError as exc:
            raise FaultError(f"row {name}: worst value {worst!r} is not a number") from exc
        rows[name] = {"met": verdict == "met", "worst": value, "where": where}
    if not rows:
        raise FaultError("the run printed no row")
    return rows


def copy_project(folder):
    """The committed project, with the cached sizing tables and resistor values."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = folder / "head.tar"
    subprocess.run(["git", "archive", "--format=tar", "-o", str(archive), "HEAD"], cwd=ROOT, check=True)
    with tarfile.open(archive) as tar:
        tar.extractall(folder, filter="data")
    archive.unlink()
    for cache in ("build/sizing/sweeps", "build/models"):
        if (ROOT / cache).is_dir():
            shutil.copytree(ROOT / cache, folder / cache)
    return folder


def run(command, folder, what, missed_rows_allowed=False):
    """Output of a command; signoff sim exits 1 when a row is missed, which a fault run expects."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    finished = result.returncode == 0 or (missed_rows_allowed and result.returncode == 1
                                          and "Not a sign-off." in result.stdout)
    if not finished:
        raise FaultError(f"{what} failed in {folder}:\n{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def fault_run(kit, bench, patch, folder, jobs=2):
    """Rows of bench at every point, on a copy with patch applied (or none)."""
    copy = copy_project(folder)
    if patch:
        run(["patch", "-p1", "-i", str(ROOT / patch)], copy, f"patch {patch}")
        run([sys.executable, "-m", "willow.sizing", "--kit", kit], copy, "sizing")
    run([sys.executable, "-m", "willow.blocks", "--kit", kit], copy, "schematic")
    results = {}
    for corner, extra in POINTS:
        command = ["signoff", "sim", f"signoff/ccii_{kit}.toml", bench, "--schematic", "-j", str(jobs),
                   "--corner", corner, "--samples", "0"]
        for item in extra:
            command += ["--at", item]
        output = run(command, copy, f"signoff sim at {corner}", missed_rows_allowed=True)
        (copy / f"sim_{corner}.txt").write_text(output)
        results[corner] = parse_rows(output)
    return results


def report_rows(kits, build):
    """RST list-table of every fault run kept under build: the rows each fault newly misses."""
    lines = []
    for kit in kits:
        base = Path(build) / kit
        clean = {corner: parse_rows((base / "clean" / f"sim_{corner}.txt").read_text()) for corner, _ in POINTS}
        for folder in sorted(path for path in base.iterdir() if path.is_dir() and path.name != "clean"):
            failure = folder / "build_error.txt"
            if failure.is_file():
                lines.append((kit, folder.name, "", "not drawn: " + failure.read_text().strip().splitlines()[-1]))
                continue
            for corner, _ in POINTS:
                path = folder / f"sim_{corner}.txt"
                if not path.is_file():
                    raise FaultError(f"fault run {folder} has no output at {corner}")
                found = parse_rows(path.read_text())
                for row, result in found.items():
                    before = clean[corner].get(row)
                    if before is None:
                        raise FaultError(f"row {row} is missing from the clean run of {kit} at {corner}")
                    if before["met"] and not result["met"]:
                        lines.append((kit, folder.name, corner,
                                      f"{row}: {result['worst']:.4g} at {result['where']} "
                                      f"(without the fault {before['worst']:.4g})"))
            if not any(line[1] == folder.name and line[0] == kit for line in lines):
                lines.append((kit, folder.name, "", "no row newly missed"))
    text = [".. Generated by python3 -m willow.study.faults --report; edit willow/study/faults.py, not this file.",
            "", ".. list-table:: Rows newly missed under each fault, on the schematic", "   :header-rows: 1", "",
            "   * - Kit", "     - Fault", "     - Point", "     - Row, worst value and place"]
    for kit, fault, corner, what in lines:
        text += [f"   * - {kit.upper()}", f"     - {fault}", f"     - {corner}", f"     - {what}"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.study.faults")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--bench", default="ccii")
    parser.add_argument("--patch", action="append", default=[], help="fault patch; repeatable")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", default="build/faults")
    parser.add_argument("--report", type=Path, help="write the table of the kept runs here and run nothing")
    args = parser.parse_args(argv)
    if args.report:
        try:
            args.report.write_text(report_rows(args.kit, args.build))
        except (FaultError, OSError) as exc:
            raise SystemExit(f"willow: {exc}") from exc
        print(f"willow: wrote {args.report}")
        return 0
    if len(args.kit) != 1:
        raise SystemExit("willow: fault runs take one kit at a time")
    kit = args.kit[0]
    cases = [("clean", None)] + [(Path(patch).stem, patch) for patch in args.patch]
    found = {}
    for name, patch in cases:
        folder = Path(args.build) / kit / name
        try:
            found[name] = fault_run(kit, args.bench, patch, folder, args.jobs)
        except FaultError as exc:
            if name == "clean":
                raise SystemExit(f"willow: {exc}") from exc
            (folder / "build_error.txt").write_text(str(exc) + "\n")
            print(f"willow: {kit} {name}: {exc}")
    for name, _ in cases[1:]:
        if name not in found:
            continue
        for corner, _ in POINTS:
            for row, result in found[name][corner].items():
                clean = found["clean"][corner].get(row)
                if clean is None:
                    raise SystemExit(f"willow: row {row} is missing from the clean run at {corner}")
                change = "newly missed" if clean["met"] and not result["met"] else (
                    "missed, as without the fault" if not result["met"] else "met")
                print(f"{kit} {name} {corner} {row}: {change}; worst {result['worst']:g} at {result['where']} "
                      f"(without the fault {clean['worst']:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
