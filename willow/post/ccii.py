# ------------------------------------------------------------------------------
# willow/post/ccii.py
# Conveyor port figures from the ccii bench data
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

from .command import DeckError, run_deck, signoff_environment

# ------------------------------------------------------------------------------
# Bench settings, shared with the deck generator
# ------------------------------------------------------------------------------

# the fixtures of the bench, one deck each (willow/decks/ccii.py)
PARTS = ("range", "follow", "drive", "track")

# data files, written into the run folder
RANGE_FILES = {"low": "ccii_range_low.txt", "high": "ccii_range_high.txt"}
PSRR_FILE = "ccii_psrr.txt"
RZ_FILE = "ccii_rz.txt"
FOLLOW_FILE = "ccii_follow.txt"
SUPPLY_FILE = "ccii_supply.txt"
DRIVE_FILE = "ccii_drive.txt"
TRAN_FILE = "ccii_track.txt"

# Y ramp: 2 mV per time step within 0.25 V of each rail, 10 mV per step between
COARSE_STEP_V = 0.010
FINE_STEP_V = 0.002
FINE_BAND_V = 0.25
RAMP_STEP_S = 1e-6
RANGE_LOAD_OHM = 100e3

# AC
AC_START_HZ = 1e3
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 20
AC_LOAD_OHM = 5e3

# tracking: a settling span, then the period that is read. A run of two
# periods read the same figure to 0.01 uV at tt, 27 C, 1.32 V, ss, -40 C,
# 1.1 V and ff, 125 C, 1.32 V on both kits (sizing study, section 9).
TRACK_HZ = 100e3
TRACK_AMPLITUDE_V = 0.05
TRACK_SETTLE_S = 2e-6
TRACK_STEP_S = 50e-9


def ramp_rates(step_time=RAMP_STEP_S):
    """Coarse and fine slew of Y in V/s."""
    return COARSE_STEP_V / step_time, FINE_STEP_V / step_time


def track_stop():
    """End of the tracking run: the settling span and one period."""
    return TRACK_SETTLE_S + 1 / TRACK_HZ


TRACK_LIMIT_V = 0.010
REFERENCE_HZ = 1e3
HALF_POWER_DB = 10 * math.log10(2)

# the last period of the tracking run must hold at least this many points
TRACK_MIN_POINTS = 100


class FigureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file with vector names; a name given twice is complex."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FigureError(f"{path.name}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise FigureError(f"{path.name} line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path.name} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path.name} line {number}: {line.strip()!r} is not finite")
        rows.append(values)

    # wrdata writes a complex vector as two columns under one name
    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            table[name] = [row[index] for row in rows]
            index += 1
    return table


def column(table, name, source):
    if name not in table:
        raise FigureError(f"{source}: no column {name}; it has {', '.join(table)}")
    return table[name]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def headroom_mv(vy, vx, vdd, vss=0.0, limit=TRACK_LIMIT_V, mid_step=COARSE_STEP_V,
                end_step=FINE_STEP_V):
    """Low and high headroom of the unbroken range around mid-supply where |Vx - Vy| <= limit."""
    points = sorted(zip(vy, vx))
    if not points:
        raise FigureError("range: no points")
    ys = [y for y, _ in points]
    errors = [abs(x - y) for y, x in points]
    if ys[0] > vss + end_step / 2 or ys[-1] < vdd - end_step / 2:
        raise FigureError(f"range: the sweep runs from {ys[0]:.4f} to {ys[-1]:.4f} V, "
                          f"not from VSS to VDD ({vss:g} to {vdd:g} V)")
    mid = (vdd + vss) / 2
    start = min(range(len(ys)), key=lambda index: abs(ys[index] - mid))
    if abs(ys[start] - mid) > mid_step / 2 + 1e-9:
        raise FigureError(f"range: no point within {mid_step / 2 * 1e3:g} mV of mid-supply {mid:.4f} V")
    # an empty range puts both of its ends at mid-supply, which fails both rows
    # and lets the run's other figures stand
    if errors[start] > limit:
        return (mid - vss) * 1e3, (vdd - mid) * 1e3
    low = start
    while low > 0 and errors[low - 1] <= limit:
        low -= 1
    high = start
    while high < len(ys) - 1 and errors[high + 1] <= limit:
        high += 1
    # to the nanovolt, so that a ramp's end at a rail reads 0 and not a rounding residue
    return round((ys[low] - vss) * 1e3, 6), round((vdd - ys[high]) * 1e3, 6)


def ramp_points(times, vy, vx, vdd, direction, vss=0.0, fine_step=FINE_STEP_V,
                coarse_step=COARSE_STEP_V, band=FINE_BAND_V):
    """The (Vy, Vx) points of one ramp from mid-supply to a rail, direction -1 to VSS or +1 to VDD.

    The ramp must start at mid-supply, move one way only, end at its rail, and
    step no more than fine_step within band of the rail and coarse_step elsewhere.
    """
    side = "low" if direction < 0 else "high"
    if len(times) < 2:
        raise FigureError(f"range {side}: fewer than two points")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise FigureError(f"range {side}: time does not rise")
    mid = (vdd + vss) / 2
    rail = vss if direction < 0 else vdd
    tolerance = 1e-6
    if abs(vy[0] - mid) > tolerance:
        raise FigureError(f"range {side}: the ramp starts at {vy[0]:.4f} V, not at mid-supply {mid:.4f} V")
    if abs(vy[-1] - rail) > tolerance:
        raise FigureError(f"range {side}: the ramp ends at {vy[-1]:.4f} V, not at {rail:g} V")
    for before, after in zip(vy, vy[1:]):
        step = (after - before) * direction
        if step < -tolerance:
            raise FigureError(f"range {side}: Y turns back from {before:.4f} to {after:.4f} V")
        near_rail = abs(after - rail) < band - tolerance or abs(before - rail) < band - tolerance
        allowed = fine_step if near_rail else coarse_step
        if step > allowed * 1.01 + tolerance:
            raise FigureError(f"range {side}: a step of {step * 1e3:.2f} mV from {before:.4f} V, "
                              f"coarser than {allowed * 1e3:g} mV")
    return list(zip(vy, vx))


def reference_index(frequencies):
    if len(frequencies) < 2:
        raise FigureError("AC: fewer than two frequencies")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FigureError("AC: frequencies do not rise")
    if abs(frequencies[0] / REFERENCE_HZ - 1) > 1e-3:
        raise FigureError(f"AC: the sweep starts at {frequencies[0]:g} Hz, not at {REFERENCE_HZ:g} Hz")
    return 0


def decibels(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise FigureError("AC: a zero magnitude has no decibel value")
    return 20 * math.log10(magnitude)


def bandwidth_hz(frequencies, response):
    """First -3 dB (half-power) crossing against the 1 kHz value, log-frequency interpolation."""
    reference = reference_index(frequencies)
    levels = [decibels(value) for value in response]
    threshold = levels[reference] - HALF_POWER_DB
    for index in range(reference + 1, len(levels)):
        if levels[index] < threshold:
            share = (levels[index - 1] - threshold) / (levels[index - 1] - levels[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return 10 ** (low + share * (high - low))
    raise FigureError(f"AC: no -3 dB crossing up to {frequencies[-1]:g} Hz; the bandwidth lies beyond "
                      "the top of the sweep")


def peaking_db(frequencies, response):
    """Largest rise above the 1 kHz value in dB, zero if there is none."""
    reference = reference_index(frequencies)
    levels = [decibels(value) for value in response]
    return max(0.0, max(levels[reference:]) - levels[reference])


def at_reference(frequencies, response):
    return response[reference_index(frequencies)]


def signed_gain(value):
    """|Iz/Ix| carrying the sign of its real part, so a swapped output reads negative."""
    return math.copysign(abs(value), complex(value).real)


def psrr_db(ripple, image):
    if abs(image) == 0:
        raise FigureError("PSRR: no ripple reaches X, so the ratio is unbounded")
    return decibels(ripple) - decibels(image)


def track_error_mv(times, vy, vx, period=1 / TRACK_HZ, settle=TRACK_SETTLE_S,
                   min_points=TRACK_MIN_POINTS):
    """Largest |Vx - Vy| over the last period of the tracking run, which must
    settle for settle seconds before it."""
    if not times:
        raise FigureError("tracking: no points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise FigureError("tracking: time does not rise")
    end = times[-1]
    if end < (settle + period) * (1 - 1e-6):
        raise FigureError(f"tracking: the run ends at {end:g} s, before {settle:g} s of settling "
                          f"and a period of {period:g} s")
    window = [abs(x - y) for t, y, x in zip(times, vy, vx) if t >= end - period * (1 + 1e-9)]
    if len(window) < min_points:
        raise FigureError(f"tracking: {len(window)} points in the last period, fewer than {min_points}")
    return max(window) * 1e3


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def range_figures(folder):
    ramps = {}
    supply = []
    for side, direction in (("low", -1), ("high", 1)):
        name = RANGE_FILES[side]
        table = read_table(folder / name)
        supply += column(table, "v(vdd)", name)
        ramps[side] = (column(table, "time", name), column(table, "v(y)", name), column(table, "v(x)", name),
                       direction)
    if max(supply) - min(supply) > 1e-6:
        raise FigureError("range: the supply of the range fixture is not constant")
    vdd = supply[0]
    low, high = (ramp_points(times, vy, vx, vdd, direction) for times, vy, vx, direction in ramps.values())

    # both ramps start at mid-supply; the low one keeps that point
    points = low + high[1:]
    low_mv, high_mv = headroom_mv([y for y, _ in points], [x for _, x in points], vdd)
    return {"low_headroom_mv": low_mv, "high_headroom_mv": high_mv}


def sweep(folder, name, *vectors):
    """Frequencies and the named vectors of one AC file."""
    table = read_table(folder / name)
    frequencies = [value.real for value in column(table, "frequency", name)]
    return frequencies, [column(table, vector, name) for vector in vectors]


def single_point(folder, name, *vectors):
    """The named vectors of an AC file that holds the 1 kHz point alone."""
    frequencies, found = sweep(folder, name, *vectors)
    if len(frequencies) != 1 or abs(frequencies[0] / REFERENCE_HZ - 1) > 1e-3:
        raise FigureError(f"{name}: the point is not {REFERENCE_HZ:g} Hz alone")
    return [values[0] for values in found]


def ac_figures(folder):
    frequencies, (follower,) = sweep(folder, FOLLOW_FILE, "vx_vy")
    figures = {"vx_vy_bw_mhz": bandwidth_hz(frequencies, follower) / 1e6,
               "vx_vy_peak_db": peaking_db(frequencies, follower)}

    # 1 A into X makes its voltage an impedance
    frequencies, (zx, copy) = sweep(folder, DRIVE_FILE, "zx", "iz_ix")
    figures["rx_ohm"] = abs(at_reference(frequencies, zx))
    figures["iz_ix_gain"] = signed_gain(at_reference(frequencies, copy))
    figures["iz_ix_bw_mhz"] = bandwidth_hz(frequencies, copy) / 1e6
    figures["iz_ix_peak_db"] = peaking_db(frequencies, copy)
    return figures


def port_figures(folder):
    """Rz and PSRR, each from its own 1 kHz run of the range fixture; zz is already a ratio."""
    (zz,) = single_point(folder, RZ_FILE, "zz")
    ripple, image = single_point(folder, PSRR_FILE, "ripple", "image")
    return {"rz_kohm": abs(zz) / 1e3, "vx_psrr_db": psrr_db(ripple, image)}


def supply_figures(folder):
    table = read_table(folder / SUPPLY_FILE)
    values = column(table, "idd", SUPPLY_FILE)
    if len(values) != 1:
        raise FigureError(f"{SUPPLY_FILE}: {len(values)} values, not the one of the operating point")
    return {"idd_ua": values[0] * 1e6}


def tracking_figures(folder):
    table = read_table(folder / TRAN_FILE)
    name = TRAN_FILE
    times = column(table, "time", name)
    return {"track_error_mv": track_error_mv(times, column(table, "v(y)", name), column(table, "v(x)", name))}


FIGURE_PARTS = (range_figures, ac_figures, port_figures, supply_figures, tracking_figures)


def figures(folder, tracking=True):
    """Every figure that could be computed, and the reasons of those that could not;
    tracking=False leaves out the tracking run, which was not run."""
    found, problems = {}, []
    for part in FIGURE_PARTS:
        if part is tracking_figures and not tracking:
            continue
        try:
            found |= part(Path(folder))
        except FigureError as error:
            problems.append(str(error))
    return found, problems


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_parts(decks):
    """Each deck file by its part, from the name's last word (benches/ccii_KIT_PART.sp)."""
    parts = {}
    for deck in decks:
        part = Path(deck).stem.rsplit("_", 1)[-1]
        if part not in PARTS:
            raise DeckError(f"{deck}: not one of the parts {', '.join(PARTS)}")
        if part in parts:
            raise DeckError(f"two {part} decks: {parts[part]} and {deck}")
        parts[part] = Path(deck)
    missing = [part for part in PARTS if part not in parts]
    if missing:
        raise DeckError(f"no {', '.join(missing)} deck")
    return parts


def run_bench(decks, tracking_corners=None, environ=None):
    """Run the decks of one signoff run; the tracking deck only at tracking_corners
    when they are given. Returns the run folder and whether tracking ran."""
    folder, header, netlist, corner = signoff_environment(environ)
    parts = deck_parts(decks)
    tracking = not tracking_corners or corner in tracking_corners
    for part in PARTS:
        if part == "track" and not tracking:
            print(f"ccii: no tracking run at {corner}; the tracking row is judged at {', '.join(tracking_corners)}")
            continue
        run_deck(parts[part], folder, header, netlist)
    return folder, tracking


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.post.ccii",
                                     description="the ccii bench's figures; with --deck, run its decks first")
    parser.add_argument("folder", nargs="?", help="a run folder with the data files (default: $SIGNOFF_DIR)")
    parser.add_argument("--deck", action="append", default=[], help="a deck of the bench, run under signoff")
    parser.add_argument("--tracking-corner", action="append", default=[],
                        help="a corner at which the tracking deck runs (default: every corner)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    tracking = True
    if args.deck:
        if args.folder:
            parser.error("give a run folder or decks, not both")
        try:
            folder, tracking = run_bench(args.deck, args.tracking_corner)
        except DeckError as error:
            print(f"ccii: {error}", file=sys.stderr)
            return 1
    else:
        if args.tracking_corner:
            parser.error("--tracking-corner needs the decks")
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ccii: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
            return 2
    found, problems = figures(folder, tracking)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"ccii: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
