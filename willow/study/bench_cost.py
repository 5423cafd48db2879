# ------------------------------------------------------------------------------
# willow/study/bench_cost.py
# Where the time of a bench run goes: set-up and each analysis
# ------------------------------------------------------------------------------

"""Re-runs the decks of signoff sim run folders with a time stamp at the start
of the control block and after each analysis, one deck at a time, and prints
how long each part took.

    python3 -m willow.study.bench_cost --init OUT/spice OUT/spec/BENCH/POINT ...
    python3 -m willow.study.bench_cost --slowest 3 OUT/spec/BENCH ...

The second form lists the slowest runs of a finished signoff run from the
times of its files, where runs shared the machine.

A run folder holds run.sp (a deck bench) or the decks that a command bench
wrote beside header.spice (the ccii bench). The time before the control block
is the set-up: reading the models and the netlist and expanding subcircuits.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ANALYSES = ("op", "ac", "tran", "dc", "noise", "tf")
STAMP = "bench_cost_stamp"
STAMP_LINE = re.compile(rf"^{STAMP}_(\d+)_(\d+\.\d+)\s*$", re.MULTILINE)
SIGNOFF_FILES = ("header.spice", "cells.spice")


class CostError(RuntimeError):
    pass


def decks_of(folder):
    """The decks that a run folder ran: run.sp, or a command's own decks."""
    folder = Path(folder)
    if (folder / "run.sp").is_file():
        return [folder / "run.sp"]
    found = sorted(path for path in folder.glob("*.sp") if path.name not in SIGNOFF_FILES)
    if not found:
        raise CostError(f"{folder}: no deck (run.sp or a command's *.sp)")
    return found


def stamped(text):
    """The deck with a stamp at the start of its control block and after each
    analysis line in it; returns the text and the label of each stamp."""
    lines, labels, inside = [], [], False
    for line in text.split("\n"):
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".endc":
            inside = False
        lines.append(line)
        if word == ".control":
            inside = True
            labels.append("set-up")
        elif inside and word in ANALYSES:
            labels.append(" ".join(line.split()))
        else:
            continue
        # date prints the stamp itself: a $ would be read by ngspice's own shell
        lines.append(f"shell date +{STAMP}_{len(labels) - 1}_%s.%N")
    if not labels:
        raise CostError("the deck has no control block")
    return "\n".join(lines), labels


def segments(output, labels, start, end):
    """Seconds of each labelled part from the stamps in the output; the rest
    after the last stamp is labelled 'after'."""
    stamps = {}
    for index, seconds in STAMP_LINE.findall(output):
        stamps[int(index)] = float(seconds)
    missing = [labels[index] for index in range(len(labels)) if index not in stamps]
    if missing:
        raise CostError(f"no time stamp after: {', '.join(missing)}")
    times = [start] + [stamps[index] for index in range(len(labels))] + [end]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise CostError("the time stamps do not rise")
    parts = list(zip(labels + ["after"], (later - earlier for earlier, later in zip(times, times[1:]))))
    return parts


def profile_deck(deck, init_folder, scratch):
    """Run one deck (a copy of its folder, in scratch) with stamps; return its
    parts and its wall time. ngspice's output stays beside it as NAME.cost.log."""
    deck = Path(deck)
    work = Path(scratch) / deck.parent.name
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(deck.parent, work)
    text, labels = stamped(deck.read_text())
    (work / deck.name).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_folder), OMP_NUM_THREADS="1")
    start = time.time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=env)
    end = time.time()
    output = result.stdout + result.stderr
    (work / f"{deck.stem}.cost.log").write_text(output)
    if result.returncode != 0:
        raise CostError(f"{deck}: ngspice exited with status {result.returncode}")
    return segments(output, labels, start, end), end - start


def report(folder, init_folder, scratch):
    lines = []
    total = 0.0
    for deck in decks_of(folder):
        parts, wall = profile_deck(deck, init_folder, scratch)
        total += wall
        lines.append(f"{Path(folder).name} {deck.name}: {wall:.2f} s")
        lines += [f"  {seconds:7.2f} s  {label}" for label, seconds in parts]
    lines.append(f"{Path(folder).name}: {total:.2f} s in all")
    return lines


def run_seconds(folder):
    """Wall time of one run of a finished signoff run, from its files: its decks
    are written when it starts and its logs last written when it ends."""
    folder = Path(folder)
    starts = [path.stat().st_mtime for path in folder.glob("*.sp")]
    ends = [path.stat().st_mtime for path in folder.glob("*.log")]
    if not starts or not ends:
        raise CostError(f"{folder}: no deck or no log, not a finished run")
    if max(ends) < min(starts):
        raise CostError(f"{folder}: its logs are older than its decks")
    return max(ends) - min(starts)


def slowest(bench_folder, count=3):
    """The count slowest runs under a bench's folder of a signoff run, slowest first."""
    folders = [path for path in Path(bench_folder).iterdir() if path.is_dir()]
    if not folders:
        raise CostError(f"{bench_folder}: no run folder")
    timed = sorted(((run_seconds(folder), folder.name) for folder in folders), reverse=True)
    return timed[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.study.bench_cost", description=__doc__.split("\n\n")[0])
    parser.add_argument("folders", nargs="+", help="run folders of signoff sim, or with --slowest bench folders")
    parser.add_argument("--init", help="the folder of the run's .spiceinit (OUT/spice)")
    parser.add_argument("--slowest", type=int, metavar="N",
                        help="list the N slowest runs of each bench folder, from its files, and run nothing")
    args = parser.parse_args(argv)
    if args.slowest:
        try:
            for folder in args.folders:
                for seconds, name in slowest(folder, args.slowest):
                    print(f"{Path(folder).name} {name}: {seconds:.1f} s")
        except CostError as error:
            print(f"bench_cost: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.init:
        parser.error("--init is needed to run decks")
    if not (Path(args.init) / ".spiceinit").is_file():
        print(f"bench_cost: no .spiceinit in {args.init}", file=sys.stderr)
        return 2
    status = 0
    with tempfile.TemporaryDirectory(prefix="bench_cost_") as scratch:
        for folder in args.folders:
            try:
                print("\n".join(report(folder, args.init, scratch)))
            except CostError as error:
                print(f"bench_cost: {error}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
