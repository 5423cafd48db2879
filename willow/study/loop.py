# ------------------------------------------------------------------------------
# willow/study/loop.py
# Phase margin of the unloaded conveyor loop
# ------------------------------------------------------------------------------

import argparse
import cmath
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..blocks.conveyor import BlockError, Conveyor
from ..corners import CornerError
from ..decks.operating_point import OperatingPointError, flat_name, load_values, nodeset_terms, own_nets
from ..kits import KitError, get_kit
from ..simulate import SimulationError, run_ngspice
from .measure import MeasureError, read_columns
from .netlist import NetlistError, instance_parts, subcircuits
from .run import CROSSINGS, StudyError, crossing_corners, folder_name

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "loop"
KITS = ("sky130", "sg13g2")
FLOOR_DEGREES = 52.0
TOP = "ccii_top"
LOOP_TOP = "ccii_loop"
PORTS = ("VDD", "VSS", "Y", "X", "Z")
TIMEOUT = 120

AC_START_HZ = 1.0
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 40

# An operating point with X this far from Y is refused, since its margin would be that of another circuit.
MOST_VX_VY = 0.05

# Both models leave the overlap capacitances out of cgg, so the hand calculation reads them apart.
PARAMETERS = {
    "sky130": {"gm": "gm", "gds": "gds", "cgg": "cgg", "cgd": "cgd", "overlap_s": "cgso",
               "overlap_d": "cgdo", "junction_d": "capbd", "junction_s": "capbs", "gmb": "gmbs"},
    "sg13g2": {"gm": "gm", "gds": "gds", "cgg": "cgg", "cgd": "cgd", "overlap_s": "cgsol",
               "overlap_d": "cgdol", "junction_d": "cjd", "junction_s": "cjs", "gmb": "gmb"},
}
# The BSIM4 cgd is dQg/dVd, negative for a capacitance, so its sign is turned. PSP gives the capacitance.
CGD_SIGN = {"sky130": -1.0, "sg13g2": 1.0}
PREFIX = {"sky130": "m", "sg13g2": "n"}
CHUNK = 40


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Leaf:
    """One element of the flat conveyor: a kit device (X), a MOS model line (M) or a resistor or capacitor."""
    path: str
    nets: tuple
    cell: str
    parameters: str
    letter: str = "X"

    def line(self, nets=None):
        name = self.path if self.path[0].upper() == self.letter else self.letter + self.path
        return " ".join([name, *(nets or self.nets), self.cell, self.parameters]).rstrip()


# terminals of the elements that a flat or nested netlist may hold besides subcircuit instances
TERMINALS = {"M": 4, "R": 2, "C": 2}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def leaves(text, top=TOP):
    """Every element below top, nets named by their path from top."""
    try:
        cells = subcircuits(text)
    except NetlistError as exc:
        raise LoopError(str(exc)) from exc
    if top not in cells:
        raise LoopError(f"the netlist has no subckt {top}")
    ports = cells[top][0]
    if [port.upper() for port in ports] != list(PORTS):
        raise LoopError(f"{top} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    found = []

    def walk(cell, mapping, prefix, depth):
        if depth > 10:
            raise LoopError(f"subckt nesting too deep at {prefix}")
        for line in cells[cell][1]:
            letter = line[0].upper()
            words = line.split()
            if letter in TERMINALS:
                count = TERMINALS[letter]
                if len(words) < count + 2:
                    raise LoopError(f"{cell}: too few words in {line!r}")
                nets = tuple(mapping.get(net.upper(), f"{prefix}{net}".lower()) for net in words[1:count + 1])
                found.append(Leaf(f"{prefix}{words[0]}".lower(), nets, words[count + 1], " ".join(words[count + 2:]),
                                  letter))
                continue
            if letter != "X":
                raise LoopError(f"{cell}: {line!r} cannot be flattened")
            name, nets, child, _ = instance_parts(line)
            outer = tuple(mapping.get(net.upper(), f"{prefix}{net}".lower()) for net in nets)
            path = f"{prefix}{name}".lower()
            if child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(nets):
                    raise LoopError(f"{path}: {len(nets)} nets for the {len(child_ports)} ports of {child}")
                walk(child, {port.upper(): net for port, net in zip(child_ports, outer)}, f"{path}.", depth + 1)
            else:
                found.append(Leaf(path, outer, child, " ".join(words[len(nets) + 2:])))

    walk(top, {port.upper(): port.lower() for port in ports}, "", 0)
    return found


def mos_models(kit):
    kit = get_kit(kit)
    return {kit.device("nmos").model, kit.device("pmos").model}


def loop_netlist(text, kit, top=TOP):
    """The conveyor flattened into ccii_loop, whose pin XF takes every MOS gate on X.

    The bench closes the loop through a 0 V source from X to XF, so the output
    devices, Cc and the X-side drains stay on X and the input gates on XF.
    Returns the netlist text and the leaves moved to XF.
    """
    models = mos_models(kit)
    lines, moved = [], []
    for leaf in leaves(text, top):
        nets = list(leaf.nets)
        if leaf.letter == "M" or leaf.cell in models:
            if len(nets) != 4:
                raise LoopError(f"{leaf.path}: a MOS device has four terminals, not {len(nets)}")
            # with wiring resistance a gate sits on a node of X's resistor tree (x__...)
            if nets[1] == "x" or nets[1].startswith("x__"):
                nets[1] = "xf"
                moved.append(leaf)
        lines.append(leaf.line(nets))
    if not moved:
        raise LoopError("no MOS gate on X: the loop has no input to break")
    body = [f".subckt {LOOP_TOP} {' '.join(PORTS)} XF", *lines, f".ends {LOOP_TOP}"]
    return "\n".join([text.rstrip(), "", "* flat conveyor with its loop broken at the input gates", *body, ""]), moved


def nodesets(kit, text):
    """The typical operating point of every net that the netlist shares with the schematic.

    A flat netlist may name xdut.xcore.hz as xdut.xcore_hz, and either name is taken.
    """
    vdd, nodes = load_values(kit)
    nets = own_nets(text)
    shared = {}
    for name, value in nodes.items():
        found = [candidate for candidate in (name, flat_name(name)) if candidate in nets]
        if found:
            shared[found[0]] = value
    return [f".nodeset {term}" for term in nodeset_terms(vdd, shared)], len(shared)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def probe(kit, leaf, parameter):
    kit = get_kit(kit)
    letter = PREFIX[kit.name]
    return f"@{letter}.xdut.{leaf.path}.{letter}{leaf.cell}[{PARAMETERS[kit.name][parameter]}]"


def device_lines(kit, devices):
    lines = []
    for parameter in PARAMETERS[get_kit(kit).name]:
        for start in range(0, len(devices), CHUNK):
            vectors = " ".join(probe(kit, leaf, parameter) for leaf in devices[start:start + CHUNK])
            lines.append(f"wrdata device_{parameter}_{start // CHUNK}.dat {vectors}")
    return lines


def analysis():
    return f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"


def deck(kit, netlist, nodeset, devices=(), follower=None):
    """Operating point and the two injection runs at the break between X and XF.

    devices are the leaves whose operating point the hand calculation reads;
    follower is the shifted gate net, whose response the voltage run also writes.
    """
    voltages = "real(v(x)) imag(v(x)) real(v(xf)) imag(v(xf))"
    if follower:
        voltages += f" real(v(xdut.{follower})) imag(v(xdut.{follower}))"
    lines = [f"* unloaded loop, {get_kit(kit).name}, generated by willow.study.loop", netlist,
             "Vdd vdd 0 {vdd}", "Vmid mid 0 {vdd/2}", "Vy y 0 {vdd/2}",
             "Xdut vdd 0 y x z xf ccii_loop",
             "* X carries no load, Vinj closes the loop at DC and the two runs inject at the break",
             "Vinj xf x dc 0 ac 0", "Iinj 0 xf dc 0 ac 0", "Vz z mid 0",
             ".nodeset v(x)={vdd/2}", *nodeset,
             ".control", "set wr_singlescale", "set numdgt=12", "op", "wrdata loop_op.dat v(x) v(y)",
             *device_lines(kit, list(devices)),
             "alter @vinj[acmag] = 1", analysis(), f"wrdata loop_v.dat {voltages}",
             "alter @vinj[acmag] = 0", "alter @iinj[acmag] = 1", analysis(),
             "wrdata loop_i.dat real(i(vinj)) imag(i(vinj))", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_rows(path, count):
    """Rows of a wrdata file with one scale column: the scale, then count values."""
    try:
        return read_columns(path, count)
    except MeasureError as exc:
        raise LoopError(str(exc)) from None


def complex_rows(path, count):
    rows = read_rows(path, 2 * count)
    return [(row[0], [complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(count)]) for row in rows]


def device_values(kit, folder, devices):
    """path -> parameter -> value from the device_PARAMETER_CHUNK.dat files, cgd as a capacitance."""
    kit = get_kit(kit)
    sign = CGD_SIGN[kit.name]
    values = {leaf.path: {} for leaf in devices}
    for parameter in PARAMETERS[kit.name]:
        for start in range(0, len(devices), CHUNK):
            part = devices[start:start + CHUNK]
            row = read_rows(Path(folder) / f"device_{parameter}_{start // CHUNK}.dat", len(part))[0]
            for leaf, value in zip(part, row[1:]):
                values[leaf.path][parameter] = sign * value if parameter == "cgd" else value
    return values


# ------------------------------------------------------------------------------
# Loop gain and margin
# ------------------------------------------------------------------------------

def loop_gain(v_x, v_xf, i_return):
    """Loop gain at a bilateral break from a voltage and a current injection.

    The voltage run drives 1 V from X to XF; the current run drives 1 A into XF
    with the source at 0 V, of which i_return flows back to X through it. With
    Tv = -v(X)/v(XF) and Ti = i_return/(1 - i_return), the loop gain is
    (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency in negative feedback.
    """
    if v_xf == 0:
        raise LoopError("the voltage run leaves no signal at XF")
    if i_return == 1:
        raise LoopError("the current run sends the whole injection back to X")
    forward = -v_x / v_xf
    backward = i_return / (1 - i_return)
    if forward + backward + 2 == 0:
        raise LoopError("the two runs give no loop gain")
    return (forward * backward - 1) / (forward + backward + 2)


def unwrap(phases):
    found = [phases[0]]
    for value in phases[1:]:
        found.append(value - 360 * round((value - found[-1]) / 360))
    return found


def margin(frequencies, gains):
    """Unity-gain frequency and the least phase margin over every crossing of |T| = 1.

    The phase is unwrapped from the first point, which must be above unity gain
    and within 30 degrees of positive real.
    """
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise LoopError("a margin needs two or more points of equal length")
    if any(not later > earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError("the frequencies do not rise")
    if any(gain == 0 or not cmath.isfinite(gain) for gain in gains):
        raise LoopError("a loop gain is zero or not finite")
    first = gains[0]
    if abs(first) <= 1:
        raise LoopError(f"the loop gain is {abs(first):.3g} at {frequencies[0]:g} Hz, not above one")
    if abs(math.degrees(cmath.phase(first))) > 30:
        raise LoopError(f"the loop gain at {frequencies[0]:g} Hz has a phase of "
                        f"{math.degrees(cmath.phase(first)):.1f} degrees: not negative feedback near DC")
    phases = unwrap([math.degrees(cmath.phase(gain)) for gain in gains])
    crossings = []
    for index in range(1, len(gains)):
        upper, lower = math.log(abs(gains[index - 1])), math.log(abs(gains[index]))
        if (upper >= 0) != (lower >= 0):
            share = upper / (upper - lower)
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            frequency = math.exp(low + share * (high - low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise LoopError(f"the loop gain stays above one up to {frequencies[-1]:g} Hz")
    if abs(gains[-1]) >= 1:
        raise LoopError(f"the loop gain is above one again at {frequencies[-1]:g} Hz")
    degrees, frequency = min(crossings)
    return frequency, degrees


def worst(points):
    """The point of least margin; points are (label, frequency, degrees)."""
    if not points:
        raise LoopError("no point to pick the worst of")
    return min(points, key=lambda point: (point[2], point[0]))


def curve(folder, extra=0):
    """Frequencies, loop gains and the voltage run's rows of one run folder."""
    voltages = complex_rows(Path(folder) / "loop_v.dat", 2 + extra)
    currents = complex_rows(Path(folder) / "loop_i.dat", 1)
    if len(voltages) != len(currents):
        raise LoopError(f"{len(voltages)} voltage and {len(currents)} current points")
    if any(not math.isclose(v[0], i[0], rel_tol=1e-9) for v, i in zip(voltages, currents)):
        raise LoopError("the two runs have different frequencies")
    gains = [loop_gain(v[1][0], v[1][1], i[1][0]) for v, i in zip(voltages, currents)]
    return [row[0] for row in voltages], gains, voltages


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# the leaves that the hand calculation reads: name -> (role, terminal -> net)
HAND_DEVICES = {
    "pair": ("xcore.xpc", {"g": "x", "d": "xcore.fx"}),
    "shifted": ("xcore.xps", {"g": "xcore.xs", "d": "xcore.fx"}),
    "followers": ("xcore.xls", {"g": "x"}),
    "follower_sinks": ("xcore.xls", {"d": "xcore.xs", "s": "vss"}),
    "floor": ("xcore.xfl", {"s": "xcore.xs"}),
    "out_x": ("xcore.xon", {"d": "x"}),
    "out_z": ("xcore.xon", {"d": "z"}),
    "source_x": ("xcore.xop", {"d": "x"}),
    "top": ("xcore.xtop", {"d": "xcore.hz"}),
    "diode": ("xcore.xtop", {"d": "xcore.dx"}),
    "cascode_y": ("xcore.xcy", {"d": "xcore.hz", "s": "xcore.fy"}),
    "cascode_x": ("xcore.xcx", {"d": "xcore.dx", "s": "xcore.fx"}),
    "sink_y": ("xcore.xsink", {"d": "xcore.fy"}),
    "sink_x": ("xcore.xsink", {"d": "xcore.fx"}),
    "pair_y": ("xcore.xpc", {"d": "xcore.fy"}),
    "shifted_y": ("xcore.xps", {"d": "xcore.fy"}),
}
FOLLOWER_NET = "xcore.xs"


@dataclass(frozen=True)
class Hand:
    """Small-signal values of the loop in siemens, farads and ohms.

    The two stages are Gm into HZ and gm_out into X, with Cc and Rc between
    them. FY, FX and the mirror input DX are the folded cascode's own nodes, and
    XS holds the shifted pair's X-side gates behind the follower.
    """
    gm_direct: float
    gm_shifted: float
    gm_out: float
    g_hz: float
    g_x: float
    c_hz: float
    c_x: float
    cc: float
    rc: float
    g_fy: float
    c_fy: float
    g_fx: float
    c_fx: float
    g_dx: float
    c_dx: float
    g_xs: float
    c_xs: float

    @property
    def gm_input(self):
        return self.gm_direct + self.gm_shifted


def hand_groups(text):
    """Name -> the active leaves of each group that the hand calculation reads."""
    found, every = {}, leaves(text)
    for name, (role, nets) in HAND_DEVICES.items():
        chosen = []
        for leaf in every:
            if leaf.letter != "X" or ".".join(leaf.path.split(".")[:2]) != role:
                continue
            terminals = dict(zip("dgsb", leaf.nets))
            if terminals["d"] == terminals["s"] or len(set(leaf.nets)) == 1:
                continue
            if all(terminals[terminal] == net for terminal, net in nets.items()):
                chosen.append(leaf)
        if not chosen:
            raise LoopError(f"no active device of {role} with {nets}")
        found[name] = chosen
    return found


def hand_values(groups, values, follower_gain, cc, rc):
    """The loop model from the operating point of each group.

    Gm is the conventional pair's X side plus the shifted pair's X side times
    the follower gain; HZ sees the top mirror and the Y-side cascode over the
    conductance below it. The gate-drain overlap of the output device at X joins
    Cc. A pair's gate-source capacitance counts half, since the common source
    moves half as far as the gate, and a follower's counts as 1 - gain.
    """
    def total(name, *parameters):
        return sum(values[leaf.path][parameter] for leaf in groups[name] for parameter in parameters)

    def pair_gate(name):
        return total(name, "cgg", "overlap_s") / 2 + total(name, "overlap_d")

    gate = ("cgg", "overlap_s", "overlap_d")
    drain = ("junction_d", "cgd", "overlap_d")
    source = ("cgg", "overlap_s", "junction_s")
    follower_gate = total("followers", "overlap_d") + (1 - follower_gain) * total("followers", "cgg", "overlap_s")
    below = total("sink_y", "gds") + total("pair_y", "gds") + total("shifted_y", "gds")
    return Hand(
        gm_direct=total("pair", "gm"),
        gm_shifted=follower_gain * total("shifted", "gm"),
        gm_out=total("out_x", "gm"),
        g_hz=total("top", "gds") + total("cascode_y", "gds") * below / total("cascode_y", "gm"),
        g_x=total("out_x", "gds") + total("source_x", "gds"),
        c_hz=total("out_x", "cgg", "overlap_s") + total("out_z", *gate) + total("top", *drain)
        + total("cascode_y", *drain),
        c_x=total("out_x", "junction_d") + total("source_x", *drain) + pair_gate("pair") + follower_gate,
        cc=cc + total("out_x", "cgd", "overlap_d"),
        rc=rc,
        g_fy=total("cascode_y", "gm", "gmb"),
        c_fy=total("cascode_y", *source) + total("sink_y", *drain) + total("pair_y", *drain)
        + total("shifted_y", *drain),
        g_fx=total("cascode_x", "gm", "gmb"),
        c_fx=total("cascode_x", *source) + total("sink_x", *drain) + total("pair", *drain)
        + total("shifted", *drain),
        g_dx=total("diode", "gm", "gds"),
        c_dx=total("cascode_x", *drain) + total("diode", "cgg", "overlap_s", "junction_d")
        + total("top", "cgg", "overlap_s"),
        g_xs=total("followers", "gm", "gds") + total("floor", "gm", "gds") + total("follower_sinks", "gds"),
        c_xs=pair_gate("shifted") + total("followers", "junction_s") + total("floor", *source)
        + total("follower_sinks", *drain),
    )


def two_stage_gain(hand, frequency):
    """Loop gain of the two stages alone, with Miller Cc and nulling resistor Rc."""
    s = 2j * math.pi * frequency
    r1, r2, c1, c2, cc, rc = 1 / hand.g_hz, 1 / hand.g_x, hand.c_hz, hand.c_x, hand.cc, hand.rc
    a = r1 * (c1 + cc) + r2 * (c2 + cc) + hand.gm_out * r1 * r2 * cc + rc * cc
    b = r1 * r2 * (c1 * c2 + cc * c1 + cc * c2) + rc * cc * (r1 * c1 + r2 * c2)
    c = r1 * r2 * rc * c1 * c2 * cc
    numerator = hand.gm_input * hand.gm_out * r1 * r2 * (1 - s * cc * (1 / hand.gm_out - rc))
    return numerator / (1 + a * s + b * s ** 2 + c * s ** 3)


def fold(hand, frequency):
    """The input stage's own response: the shifted half behind the follower's pole, half
    of the current straight from FY to HZ and half through FX and the mirror."""
    s = 2j * math.pi * frequency
    straight = 1 / (1 + s * hand.c_fy / hand.g_fy)
    mirrored = 1 / ((1 + s * hand.c_fx / hand.g_fx) * (1 + s * hand.c_dx / hand.g_dx))
    shifted = hand.gm_shifted / (1 + s * hand.c_xs / hand.g_xs)
    return (straight + mirrored) / 2 * (hand.gm_direct + shifted) / hand.gm_input


def hand_gain(hand, frequency, folded=True):
    gain = two_stage_gain(hand, frequency)
    return gain * fold(hand, frequency) if folded else gain


def hand_margin(hand, frequencies, folded=True):
    return margin(frequencies, [hand_gain(hand, frequency, folded) for frequency in frequencies])


HAND_POLES = (("Gm/(2 pi Cc)", "unity"), ("second pole", "second"), ("zero", "zero"), ("third pole", "third"),
              ("FY", "fy"), ("FX", "fx"), ("DX", "dx"), ("XS", "xs"))


def hand_figures(hand):
    """The hand model's margins with and without the input stage's nodes, and its poles in Hz.

    The zero is negative in the right half-plane and infinite when Rc is 1/gm_out.
    """
    frequencies = hand_frequencies()
    two_frequency, two_degrees = hand_margin(hand, frequencies, folded=False)
    frequency, degrees = hand_margin(hand, frequencies)
    c1, c2, cc = hand.c_hz, hand.c_x, hand.cc
    offset = hand.rc - 1 / hand.gm_out
    figures = {
        "two_frequency": two_frequency, "two_degrees": two_degrees, "frequency": frequency, "degrees": degrees,
        "unity": hand.gm_input / (2 * math.pi * cc),
        "second": hand.gm_out * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2))),
        "zero": 1 / (2 * math.pi * cc * offset) if offset else math.inf,
        "third": (c1 + c2) / (2 * math.pi * hand.rc * c1 * c2),
    }
    for name, (conductance, capacitance) in {"fy": (hand.g_fy, hand.c_fy), "fx": (hand.g_fx, hand.c_fx),
                                             "dx": (hand.g_dx, hand.c_dx), "xs": (hand.g_xs, hand.c_xs)}.items():
        figures[name] = conductance / (2 * math.pi * capacitance)
    return figures


def hand_frequencies():
    count = round(AC_POINTS_PER_DECADE * math.log10(AC_STOP_HZ / AC_START_HZ))
    return [AC_START_HZ * 10 ** (index / AC_POINTS_PER_DECADE) for index in range(count + 1)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Point:
    label: str
    frequency: float = math.nan
    degrees: float = math.nan
    error: str = ""
    hand: Hand = None
    hand_figures: dict = None
    seconds: float = 0.0

    @property
    def passed(self):
        return not self.error and self.degrees >= FLOOR_DEGREES


def schematic(kit):
    try:
        return Conveyor(kit).spice()
    except BlockError as exc:
        raise LoopError(f"no schematic of {get_kit(kit).name}: {exc}") from exc


def design_passives(kit):
    """Cc and Rc as the parameter file states them, in farads and ohms."""
    prediction = Conveyor(kit).params.get("prediction", {})
    try:
        return prediction["cc_pf"] * 1e-12, prediction["rc_ohm"]
    except KeyError as exc:
        raise LoopError(f"the parameter file of {get_kit(kit).name} states no {exc}") from exc


def run_point(kit, label, corner, text, folder, hand=False):
    """Margin of one crossing; with hand, also the hand model from its operating point."""
    started = time.monotonic()
    point = Point(label)
    try:
        flat, _ = loop_netlist(text, kit)
        nodeset, _ = nodesets(get_kit(kit).name, text)
        groups = hand_groups(text) if hand else {}
        devices = sorted({leaf for group in groups.values() for leaf in group}, key=lambda leaf: leaf.path)
        run_ngspice(kit, deck(kit, flat, nodeset, devices, FOLLOWER_NET if hand else None), folder,
                    corner=corner, timeout=TIMEOUT)
        vx, vy = read_rows(Path(folder) / "loop_op.dat", 2)[0][1:]
        if abs(vx - vy) > MOST_VX_VY:
            raise LoopError(f"X sits {1e3 * (vx - vy):.1f} mV from Y: the loop is not at its operating point")
        frequencies, gains, voltages = curve(folder, extra=1 if hand else 0)
        point.frequency, point.degrees = margin(frequencies, gains)
        if hand:
            follower_gain = (voltages[0][1][2] / voltages[0][1][1]).real
            cc, rc = design_passives(kit)
            point.hand = hand_values(groups, device_values(kit, folder, devices), follower_gain, cc, rc)
            point.hand_figures = hand_figures(point.hand)
    except (LoopError, SimulationError, OperatingPointError, CornerError, NetlistError, OSError,
            KeyError, ZeroDivisionError) as exc:
        point.error = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
    point.seconds = time.monotonic() - started
    return point


def run_kit(kit, netlist=None, folder=None, only=None, hand=True):
    """Every crossing of the kit; the hand model at tt when the netlist is the schematic."""
    kit = get_kit(kit)
    text = Path(netlist).read_text() if netlist else schematic(kit)
    base = Path(folder or FOLDER) / kit.name
    try:
        corners = crossing_corners(kit)
    except (StudyError, CornerError) as exc:
        raise LoopError(str(exc)) from exc
    points = []
    for label, corner in corners:
        if only and label not in only:
            continue
        points.append(run_point(kit, label, corner, text, base / folder_name(label),
                                hand=hand and not netlist and label == "tt"))
    if not points:
        raise LoopError(f"no crossing of {', '.join(only)}")
    return points


def report(kit, points, out=None):
    """Print one line a point and the worst; True when every point holds the floor."""
    out = out or sys.stdout
    print(f"unloaded loop, {get_kit(kit).name}: phase margin at least {FLOOR_DEGREES:g} degrees", file=out)
    print(f"{'crossing':<12} {'fu (MHz)':>9} {'margin':>8}", file=out)
    for point in points:
        if point.error:
            print(f"{point.label:<12} {'':>9} {'':>8}  FAIL {point.error}", file=out)
        else:
            state = "" if point.passed else "  FAIL under the floor"
            print(f"{point.label:<12} {point.frequency / 1e6:9.2f} {point.degrees:8.1f}{state}", file=out)
    read = [(point.label, point.frequency, point.degrees) for point in points if not point.error]
    if read:
        label, frequency, degrees = worst(read)
        scope = "worst" if len(read) == len(points) else f"worst of the {len(read)} points read"
        print(f"{scope}: {label}, {degrees:.1f} degrees at {frequency / 1e6:.2f} MHz", file=out)
    for point in points:
        if point.hand_figures:
            figures, hand = point.hand_figures, point.hand
            print(f"hand model at {point.label}: two stages {figures['two_degrees']:.1f} degrees at "
                  f"{figures['two_frequency'] / 1e6:.2f} MHz, with the input stage's nodes "
                  f"{figures['degrees']:.1f} degrees at {figures['frequency'] / 1e6:.2f} MHz", file=out)
            print("  " + ", ".join(f"{name} {figures[key] / 1e6:.1f} MHz" for name, key in HAND_POLES), file=out)
            print(f"  Gm {hand.gm_input * 1e6:.1f} uS, gm_out {hand.gm_out * 1e6:.1f} uS, Cc {hand.cc * 1e12:.3f} pF, "
                  f"Rc {hand.rc / 1e3:.2f} kohm, C_HZ {hand.c_hz * 1e15:.0f} fF, C_X {hand.c_x * 1e15:.0f} fF, "
                  f"C_FY {hand.c_fy * 1e15:.0f} fF, C_FX {hand.c_fx * 1e15:.0f} fF, C_DX {hand.c_dx * 1e15:.0f} fF, "
                  f"C_XS {hand.c_xs * 1e15:.0f} fF", file=out)
    return bool(points) and all(point.passed for point in points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.study.loop",
                                     description="phase margin of the unloaded conveyor loop at every crossing")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--netlist", help="a netlist with subckt ccii_top (VDD VSS Y X Z) instead of the schematic")
    parser.add_argument("--run", default=str(FOLDER), help="run folder")
    parser.add_argument("--crossing", action="append", choices=[label for label, *_ in CROSSINGS],
                        help="one crossing (default: all)")
    args = parser.parse_args(argv)
    try:
        points = run_kit(args.kit, args.netlist, args.run, args.crossing)
    except (LoopError, KitError, OSError) as exc:
        print(f"unloaded loop, {args.kit}: FAIL {exc}", file=sys.stderr)
        return 1
    return 0 if report(args.kit, points) else 1


if __name__ == "__main__":
    sys.exit(main())
