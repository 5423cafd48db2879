# ------------------------------------------------------------------------------
# willow/post/ccii.py
# Conveyor port figures from the ccii bench data
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from ..decks import ccii as bench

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

def headroom_mv(vy, vx, vdd, vss=0.0, limit=TRACK_LIMIT_V, mid_step=bench.COARSE_STEP_V,
                end_step=bench.FINE_STEP_V):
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
    if errors[start] > limit:
        raise FigureError(f"range: |Vx - Vy| is {errors[start] * 1e3:.2f} mV at mid-supply, "
                          f"never within {limit * 1e3:g} mV")
    low = start
    while low > 0 and errors[low - 1] <= limit:
        low -= 1
    high = start
    while high < len(ys) - 1 and errors[high + 1] <= limit:
        high += 1
    return (ys[low] - vss) * 1e3, (vdd - ys[high]) * 1e3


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


def track_error_mv(times, vy, vx, period=1 / bench.TRACK_HZ, periods=bench.TRACK_PERIODS,
                   min_points=TRACK_MIN_POINTS):
    """Largest |Vx - Vy| over the last period of the tracking run."""
    if not times:
        raise FigureError("tracking: no points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise FigureError("tracking: time does not rise")
    end = times[-1]
    if end < periods * period * (1 - 1e-6):
        raise FigureError(f"tracking: the run ends at {end:g} s, before {periods} periods of {period:g} s")
    window = [abs(x - y) for t, y, x in zip(times, vy, vx) if t >= end - period * (1 + 1e-9)]
    if len(window) < min_points:
        raise FigureError(f"tracking: {len(window)} points in the last period, fewer than {min_points}")
    return max(window) * 1e3


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def range_figures(folder):
    vy, vx, supply = [], [], []
    for name in bench.RANGE_FILES:
        table = read_table(folder / name)
        vy += column(table, "v(y_range)", name)
        vx += column(table, "v(x_range)", name)
        supply += column(table, "v(vdd_range)", name)
    if max(supply) - min(supply) > 1e-6:
        raise FigureError("range: the supply of the range fixture is not constant")
    low, high = headroom_mv(vy, vx, supply[0])
    return {"low_headroom_mv": low, "high_headroom_mv": high}


def ac_figures(folder):
    table = read_table(folder / bench.AC_FILE)
    name = bench.AC_FILE
    frequencies = [value.real for value in column(table, "frequency", name)]
    follower = column(table, "vx_vy", name)
    copy = column(table, "iz_ix", name)

    # the sources drive 1 A into X and Z, so the voltages are impedances
    figures = {}
    figures["rx_ohm"] = abs(at_reference(frequencies, column(table, "zx", name)))
    figures["vx_vy_bw_mhz"] = bandwidth_hz(frequencies, follower) / 1e6
    figures["vx_vy_peak_db"] = peaking_db(frequencies, follower)
    figures["iz_ix_gain"] = signed_gain(at_reference(frequencies, copy))
    figures["iz_ix_bw_mhz"] = bandwidth_hz(frequencies, copy) / 1e6
    figures["iz_ix_peak_db"] = peaking_db(frequencies, copy)
    figures["rz_kohm"] = abs(at_reference(frequencies, column(table, "zz", name))) / 1e3
    return figures


def psrr_figures(folder):
    table = read_table(folder / bench.PSRR_FILE)
    name = bench.PSRR_FILE
    frequencies = [value.real for value in column(table, "frequency", name)]
    if len(frequencies) != 1 or abs(frequencies[0] / REFERENCE_HZ - 1) > 1e-3:
        raise FigureError(f"{name}: expected one point at {REFERENCE_HZ:g} Hz")
    ripple = column(table, "v(vdd_follow)", name)[0]
    image = column(table, "v(x_follow)", name)[0]
    return {"vx_psrr_db": psrr_db(ripple, image)}


def supply_figures(folder):
    table = read_table(folder / bench.OP_FILE)
    current = column(table, "idd", bench.OP_FILE)
    if len(current) != 1:
        raise FigureError(f"{bench.OP_FILE}: expected one operating point, found {len(current)}")
    return {"idd_ua": current[0] * 1e6}


def tracking_figures(folder):
    table = read_table(folder / bench.TRAN_FILE)
    name = bench.TRAN_FILE
    times = column(table, "time", name)
    error = track_error_mv(times, column(table, "v(y_follow)", name), column(table, "v(x_follow)", name))
    return {"track_error_mv": error}


PARTS = (range_figures, ac_figures, psrr_figures, supply_figures, tracking_figures)


def figures(folder):
    """Every figure that could be computed, and the reasons of those that could not."""
    found, problems = {}, []
    for part in PARTS:
        try:
            found |= part(Path(folder))
        except FigureError as error:
            problems.append(str(error))
    return found, problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ccii: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    found, problems = figures(folder)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"ccii: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
