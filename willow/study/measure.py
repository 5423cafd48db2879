# ------------------------------------------------------------------------------
# willow/study/measure.py
# Figures of the sizing study from simulated values
# ------------------------------------------------------------------------------

import cmath
import math
import re
from pathlib import Path


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def read_columns(path, count):
    """Rows of a wrdata file without names: the scale column, then count values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number in {line.strip()!r}") from None
        if len(values) != count + 1:
            raise MeasureError(f"{path.name} line {number}: {len(values) - 1} values, not {count}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path.name}: no data rows")
    return rows


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

def margins(values):
    """Device path -> |VDS| - |VDSAT| in volts, from path -> {vds, vdsat}."""
    found = {}
    for path, entry in values.items():
        try:
            found[path] = abs(entry["vds"]) - abs(entry["vdsat"])
        except KeyError as exc:
            raise MeasureError(f"{path}: no {exc} value") from exc
    return found


def least_per_branch(members, margin):
    """Branch -> (least margin, device path) over the branch's devices."""
    least = {}
    for branch, devices in members.items():
        if not devices:
            raise MeasureError(f"branch {branch} has no devices")
        missing = [device for device in devices if device not in margin]
        if missing:
            raise MeasureError(f"branch {branch}: no margin for {missing[0]}")
        path = min(devices, key=lambda device: (margin[device], device))
        least[branch] = (margin[path], path)
    return least


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(v_x, v_xf, i_series):
    """Loop gain from voltage and current injection at one break (Middlebrook).

    Run one drives a series source from X to XF: Tv = -v(X)/v(XF). Run two
    drives 1 A into XF with the source at 0 V, of which i_series returns to X
    through the source: Ti = i_series / (1 - i_series). Then
    T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency in a loop with
    negative feedback.
    """
    if v_xf == 0:
        raise MeasureError("no voltage at the loop input in the voltage run")
    gate = 1 - i_series
    if gate == 0:
        return -v_x / v_xf
    tv = -v_x / v_xf
    ti = i_series / gate
    denominator = tv + ti + 2
    if denominator == 0:
        raise MeasureError("the injection runs give no loop gain (Tv + Ti = -2)")
    return (tv * ti - 1) / denominator


def unwrap_degrees(phases):
    result = [phases[0]]
    for value in phases[1:]:
        step = value - result[-1]
        value -= 360 * round(step / 360)
        result.append(value)
    return result


def phase_margin(frequencies, gains):
    """Unity-gain frequency and phase margin of a loop gain sampled over frequency.

    gains are complex, positive and real at the lowest frequency; the margin is
    180 degrees plus the unwrapped phase where |T| first falls through one.
    """
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("phase margin needs two or more points of equal length")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    first = gains[0]
    if abs(first) <= 1:
        raise MeasureError(f"loop gain {abs(first):.3g} at {frequencies[0]:g} Hz is not above one")
    if first.real <= 0 or abs(first.imag) > abs(first.real):
        raise MeasureError(f"loop gain {first:.3g} at {frequencies[0]:g} Hz is not near positive real: "
                           "the loop is not negative feedback")
    phases = unwrap_degrees([math.degrees(cmath.phase(gain)) for gain in gains])
    for index in range(1, len(gains)):
        upper, lower = abs(gains[index - 1]), abs(gains[index])
        if upper >= 1 > lower:
            share = math.log(upper) / (math.log(upper) - math.log(lower))
            f_low, f_high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            frequency = math.exp(f_low + share * (f_high - f_low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return frequency, 180 + phase
    raise MeasureError(f"the loop gain stays above one up to {frequencies[-1]:g} Hz")


def peaking_db(frequencies, responses, reference_hz=1e3):
    """Largest rise of |response| in dB above its value at reference_hz (nearest point)."""
    if not responses:
        raise MeasureError("no response points")
    index = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / reference_hz)))
    if abs(math.log(frequencies[index] / reference_hz)) > 0.2:
        raise MeasureError(f"no point near {reference_hz:g} Hz")
    base = abs(responses[index])
    if base == 0:
        raise MeasureError(f"zero response at {frequencies[index]:g} Hz")
    return max(20 * math.log10(abs(value) / base) for value in responses[index:])


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def pelgrom_sigma(a_vt, a_beta, area_um2, id_over_gm):
    """sigma of one device's gate-referred error in volts: A_VT and A_beta over sqrt(WL)."""
    if area_um2 <= 0:
        raise MeasureError(f"device area {area_um2} um2 is not positive")
    return math.sqrt(a_vt ** 2 + (id_over_gm * a_beta) ** 2) / math.sqrt(area_um2)


def group_offset(sides, gm_input):
    """Input-referred sigma in volts of one matched group.

    sides: two (sigma_v, gm_to_input) pairs, one per side, where sigma_v is the
    side's gate-referred sigma and gm_to_input the transconductance through which
    its error reaches the folded nodes; gm_input is the input-stage Gm.
    """
    if gm_input <= 0:
        raise MeasureError(f"input-stage Gm {gm_input} is not positive")
    if len(sides) != 2:
        raise MeasureError(f"a matched group has two sides, not {len(sides)}")
    return math.sqrt(sum((sigma * gm / gm_input) ** 2 for sigma, gm in sides))


def total_sigma(contributions):
    return math.sqrt(sum(value ** 2 for value in contributions.values()))


def sample_sigma(values):
    if len(values) < 2:
        raise MeasureError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# ------------------------------------------------------------------------------
# Floors and limits
# ------------------------------------------------------------------------------

def beyond(value, floor=None, ceiling=None):
    """True when value is below floor or above ceiling."""
    if value is None or not math.isfinite(value):
        return True
    if floor is not None and value < floor:
        return True
    return ceiling is not None and value > ceiling


def mark(value, text, floor=None, ceiling=None):
    return f"{text} (!)" if beyond(value, floor, ceiling) else text


# ------------------------------------------------------------------------------
# Kit constants
# ------------------------------------------------------------------------------

def card_number(text, name):
    match = re.search(rf"^\+?\s*\.?(?:param\s+)?{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"the model file names no {name}")
    return float(match[1])
