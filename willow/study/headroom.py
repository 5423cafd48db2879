# ------------------------------------------------------------------------------
# willow/study/headroom.py
# The Y range of a ccii run read again with a finer ramp
# ------------------------------------------------------------------------------

"""Re-runs the range deck of finished ccii bench runs with time steps a factor
shorter at the same ramp rates, so that Y moves by 2 mV / factor per step near
the rails, and prints both headrooms: the run's own, read from its files, and
the finer one. The bench reads the range on steps of 2 mV; this shows how far
that reading lies from a finer one.

    python3 -m willow.study.headroom --factor 8 OUT/spec/ccii/POINT ...

Each folder is one run of the ccii command under signoff, with the header and
cells that signoff wrote into it; ngspice finds its start-up file through
SPICE_USERINIT_DIR, as under signoff (--init OUT/spice sets it).
"""

import argparse
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from ..decks.ccii import range_deck
from ..kits import get_kit
from ..post import ccii as post
from ..post.command import DeckError, run_deck

RANGE_DECK = re.compile(r"^ccii_(\w+)_range\.sp$")


class HeadroomError(RuntimeError):
    pass


def range_points(folder, fine_step, coarse_step):
    """Both ramps of a folder's range files, as (Vy, Vx) points, and the supply."""
    ramps, vdd = [], None
    for side, direction in (("low", -1), ("high", 1)):
        table = post.read_table(Path(folder) / post.RANGE_FILES[side])
        name = post.RANGE_FILES[side]
        vdd = post.column(table, "v(vdd)", name)[0]
        ramps.append(post.ramp_points(post.column(table, "time", name), post.column(table, "v(y)", name),
                                      post.column(table, "v(x)", name), vdd, direction, fine_step=fine_step,
                                      coarse_step=coarse_step))
    return ramps[0] + ramps[1][1:], vdd


def headroom(folder, factor=1):
    """Low and high headroom in mV of the range files in folder, read on the steps of factor."""
    points, vdd = range_points(folder, post.FINE_STEP_V / factor, post.COARSE_STEP_V / factor)
    return post.headroom_mv([y for y, _ in points], [x for _, x in points], vdd,
                            mid_step=post.COARSE_STEP_V / factor, end_step=post.FINE_STEP_V / factor)


def kit_of(folder):
    names = [match[1] for path in Path(folder).glob("*.sp") if (match := RANGE_DECK.match(path.name))]
    if len(names) != 1:
        raise HeadroomError(f"{folder}: not one ccii range deck, so not a ccii run")
    return names[0]


def finer(folder, factor, scratch):
    """Both headrooms of one run: its own and one read with time steps factor shorter."""
    folder = Path(folder)
    if factor < 1 or int(factor) != factor:
        raise HeadroomError(f"a factor of {factor} is not a whole number of 1 or more")
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise HeadroomError(f"{folder}: no {path.name}, not a run of a command bench")
    kit = get_kit(kit_of(folder))
    work = Path(scratch) / folder.name
    work.mkdir(parents=True)
    deck = work / f"ccii_{kit.name}_range.sp"
    deck.write_text("\n".join(range_deck(kit, time_step=post.RAMP_STEP_S / factor)) + "\n")
    try:
        run_deck(deck, work, header, cells)
    except DeckError as error:
        raise HeadroomError(str(error)) from None
    return headroom(folder), headroom(work, factor)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.study.headroom", description=__doc__.split("\n\n")[0])
    parser.add_argument("folders", nargs="+", help="run folders of the ccii bench")
    parser.add_argument("--factor", type=int, default=8, help="how many times shorter the time steps are")
    parser.add_argument("--init", help="the folder of the run's .spiceinit (OUT/spice)")
    args = parser.parse_args(argv)
    if args.init:
        if not (Path(args.init) / ".spiceinit").is_file():
            print(f"headroom: no .spiceinit in {args.init}", file=sys.stderr)
            return 2
        os.environ["SPICE_USERINIT_DIR"] = str(args.init)
    status = 0
    with tempfile.TemporaryDirectory(prefix="headroom_") as scratch:
        for folder in args.folders:
            try:
                own, fine = finer(folder, args.factor, scratch)
            except (HeadroomError, post.FigureError) as error:
                print(f"headroom: {error}", file=sys.stderr)
                status = 1
                continue
            step = post.FINE_STEP_V / args.factor * 1e3
            print(f"{Path(folder).name}: low {own[0]:.3f} mV on 2 mV steps, {fine[0]:.3f} mV on {step:g} mV steps; "
                  f"high {own[1]:.3f} mV, {fine[1]:.3f} mV")
    return status


if __name__ == "__main__":
    sys.exit(main())
