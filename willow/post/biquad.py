# ------------------------------------------------------------------------------
# willow/post/biquad.py
# Universal filter deviations from port model and ideal
# ------------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Filter of Figure 12
# ------------------------------------------------------------------------------

# The paper shows Figure 12 only as an image. This circuit was found by a
# numeric search, not kept, over every connection of two CCII+, R1 at X1, R2 at
# X2, C1, C2 and three inputs on up to five inner nets (enough when every input
# is used and every inner net joins two terminals). It is the only one, up to
# renaming of its nets, whose ideal transfer is Equation 12:
#
#   conveyor 1   Y1 = d, X1 = x1, Z1 = c
#   conveyor 2   Y2 = mid-supply, X2 = x2 (a virtual ground), Z2 = d
#   R1           x1 to input V1
#   R2           x2 to c
#   C1           d to input V3
#   C2           c to input V2
#   output       d
#
# V(x1) equals V(d) for ideal conveyors, but it adds Zx1 Ix1, and the X
# impedance of the first SKY130 schematic rises to about 0.9 kohm at 3 MHz.
# That leaks V1 through R1 and floors the low-pass near -16 dB, so the output
# is d, the node of C1. Both nodes are written to the data files.
#
# With Equation 22 ports the denominator is s^2 C1 C2 R1 R2 + s C1 R1 +
# alpha1 alpha2 beta1. Equation 23 prints alpha1 beta1 beta2 instead; beta2
# multiplies the grounded Y2 here and leaves the loop, and alpha2 carries the
# current of R2 into C1. No circuit of the search gives alpha1 beta1 beta2.

REFERENCE = "ref"
INPUTS = ("in1", "in2", "in3")
CONVEYORS = {
    "1": ("d", "x1", "c"),
    "2": (REFERENCE, "x2", "d"),
}
RESISTORS = {
    "R1": ("x1", "in1"),
    "R2": ("x2", "c"),
}
CAPACITORS = {
    "C1": ("d", "in3"),
    "C2": ("c", "in2"),
}
OUTPUT = "d"

PASSIVES = {"R1": 5e3, "R2": 5e3, "C1": 100e-12, "C2": 100e-12}

# Table 3: amplitudes of V1, V2, V3
EXCITATIONS = {
    "lp":    (1, 0, 0),
    "hp":    (0, 1, 1),
    "bp":    (0, 1, 0),
    "notch": (1, 1, 1),
    "ap":    (1, 2, 1),
}

F_LOW = 1e3
F_HIGH = 3e6
WINDOW_DB = -20.0

# ------------------------------------------------------------------------------
# Data files written by the deck
# ------------------------------------------------------------------------------

FILTER_FILES = {name: f"biquad_{name}.dat" for name in EXCITATIONS}
PORT_FILES = {
    "y": "biquad_port_y.dat",
    "x": "biquad_port_x.dat",
    "z": "biquad_port_z.dat",
}

# fixture nets, and the source of each run (X is driven through its resistor)
PORT_NETS = {"y": "port_y", "x": "port_x", "z": "port_z", "r": "port_r"}
PORT_SOURCES = {"y": "vport_y", "x": "vport_r", "z": "vport_z"}


def filter_vectors():
    return [f"v({node})" for node in ("x1", "d")]


def output_vector():
    return f"v({OUTPUT})"


def port_vectors():
    voltages = [f"v({PORT_NETS[key]})" for key in ("y", "x", "z")]
    currents = [f"i({PORT_SOURCES[key]})" for key in ("y", "x", "z")]
    return voltages + currents


class DataError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Port model of Equation 22
# ------------------------------------------------------------------------------

@dataclass
class PortModel:
    """Vx = beta Vy + zx Ix, Iz = alpha Ix + yz Vz, Iy = yy Vy, currents into the terminals."""
    alpha: object = 1.0
    beta: object = 1.0
    zx: object = 0.0
    yz: object = 0.0
    yy: object = 0.0

    def at(self, count):
        """Every term as a complex array of count points."""
        return {name: np.broadcast_to(np.asarray(getattr(self, name), complex), (count,))
                for name in ("alpha", "beta", "zx", "yz", "yy")}


def one_pole(freq, low, pole_hz):
    return low / (1 + 1j * np.asarray(freq) / pole_hz)


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def nodal_response(freq, ports, inputs, passives=PASSIVES, node=OUTPUT):
    """V(node) of the filter with each conveyor as a PortModel (one, or a dict by conveyor)."""
    freq = np.asarray(freq, float)
    count = len(freq)
    s = 2j * np.pi * freq
    if isinstance(ports, PortModel):
        ports = {name: ports for name in CONVEYORS}
    known = {REFERENCE: 0.0, **dict(zip(INPUTS, inputs))}
    nodes = []
    for terminals in list(CONVEYORS.values()) + list(RESISTORS.values()) + list(CAPACITORS.values()):
        nodes += [node for node in terminals if node not in known and node not in nodes]
    index = {node: k for k, node in enumerate(nodes)}
    current = {name: len(nodes) + k for k, name in enumerate(CONVEYORS)}
    size = len(nodes) + len(CONVEYORS)
    matrix = np.zeros((count, size, size), complex)
    vector = np.zeros((count, size), complex)

    def stamp(row, node, coefficient):
        if node in index:
            matrix[:, row, index[node]] += coefficient
        else:
            vector[:, row] -= coefficient * known[node]

    # passive branches, currents leaving each node
    branches = [(ends, np.full(count, 1 / passives[name], complex)) for name, ends in RESISTORS.items()]
    branches += [(ends, s * passives[name]) for name, ends in CAPACITORS.items()]
    for (first, second), admittance in branches:
        for here, there in ((first, second), (second, first)):
            if here in index:
                stamp(index[here], here, admittance)
                stamp(index[here], there, -admittance)

    # conveyors: terminal currents into each node's equation, then Vx = beta Vy + zx Ix
    for name, (y, x, z) in CONVEYORS.items():
        terms = ports[name].at(count)
        column = current[name]
        if x in index:
            matrix[:, index[x], column] += 1
        if z in index:
            matrix[:, index[z], column] += terms["alpha"]
            stamp(index[z], z, terms["yz"])
        if y in index:
            stamp(index[y], y, terms["yy"])
        row = column
        stamp(row, x, np.ones(count))
        stamp(row, y, -terms["beta"])
        matrix[:, row, column] -= terms["zx"]

    solution = np.linalg.solve(matrix, vector[..., None])[..., 0]
    return solution[:, index[node]]


def ideal_response(freq, inputs, passives=PASSIVES):
    """Equation 12."""
    s = 2j * np.pi * np.asarray(freq, float)
    r1, r2, c1, c2 = (passives[name] for name in ("R1", "R2", "C1", "C2"))
    v1, v2, v3 = inputs
    second = s * s * c1 * c2 * r1 * r2 + s * c1 * r1
    return (second * v3 + v1 - v2 * s * c2 * r1) / (second + 1)


def loop_factor(port1, port2):
    """The constant of Equation 23 for this circuit, alpha1 alpha2 beta1, from scalars."""
    return port1.alpha * port2.alpha * port1.beta


def scalar_response(freq, inputs, factor, passives=PASSIVES):
    """Equation 12's numerator over Equation 23's denominator (times C1 C2 R1 R2)."""
    s = 2j * np.pi * np.asarray(freq, float)
    r1, r2, c1, c2 = (passives[name] for name in ("R1", "R2", "C1", "C2"))
    v1, v2, v3 = inputs
    second = s * s * c1 * c2 * r1 * r2 + s * c1 * r1
    return (second * v3 + v1 - v2 * s * c2 * r1) / (second + factor)


def hand_f0_q(factor, passives=PASSIVES):
    """Equations 25 and 24: pole frequency in Hz and quality factor."""
    r1, r2, c1, c2 = (passives[name] for name in ("R1", "R2", "C1", "C2"))
    f0 = math.sqrt(factor / (c1 * c2 * r1 * r2)) / (2 * math.pi)
    q = math.sqrt(factor * c2 * r2 / (c1 * r1))
    return f0, q


# ------------------------------------------------------------------------------
# Deviation
# ------------------------------------------------------------------------------

def decibels(values):
    return 20 * np.log10(np.abs(values))


def window(freq, model):
    """Points from F_LOW to F_HIGH where the model gain is above WINDOW_DB."""
    freq = np.asarray(freq, float)
    return (freq >= F_LOW * (1 - 1e-9)) & (freq <= F_HIGH * (1 + 1e-9)) & (decibels(model) > WINDOW_DB)


def deviation_db(freq, simulated, reference, model):
    """Largest |dB| difference of simulated from reference inside the model's window."""
    inside = window(freq, model)
    if not inside.any():
        raise DataError(f"no point from {F_LOW:g} to {F_HIGH:g} Hz has a model gain above {WINDOW_DB:g} dB")
    difference = np.abs(decibels(simulated[inside]) - decibels(reference[inside]))
    if not np.all(np.isfinite(difference)):
        raise DataError("a deviation is not a finite number")
    return float(difference.max())


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Frequencies and the complex vectors named, from wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path} holds fewer than two data rows")
    header = lines[0]
    if header[0] != "frequency" or (len(header) - 1) % 2:
        raise DataError(f"{path} has no header of complex vectors: {' '.join(header[:6])}")
    columns = header[1::2]
    if columns != header[2::2]:
        raise DataError(f"{path} has a vector without its imaginary column")
    missing = [name for name in names if name not in columns]
    if missing:
        raise DataError(f"{path} lacks {', '.join(missing)}")
    if any(len(row) != len(header) for row in lines[1:]):
        raise DataError(f"{path} has rows of unequal length")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path} has a line that is not numbers: {error}") from None
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path} holds a value that is not a finite number")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise DataError(f"{path} has frequencies out of order")
    vectors = {}
    for name in names:
        k = 1 + 2 * columns.index(name)
        vectors[name] = table[:, k] + 1j * table[:, k + 1]
    return freq, vectors


# ------------------------------------------------------------------------------
# Port model from the fixture
# ------------------------------------------------------------------------------

def measure_ports(runs):
    """PortModel from the fixture's three runs (Y, the X resistor, Z driven in turn)."""
    terms = {}
    for key, vectors in runs.items():
        # a source's current flows from its plus node through it, so a terminal draws -i
        terms[key] = {
            "vy": vectors[f"v({PORT_NETS['y']})"],
            "vx": vectors[f"v({PORT_NETS['x']})"],
            "vz": vectors[f"v({PORT_NETS['z']})"],
            "iy": -vectors[f"i({PORT_SOURCES['y']})"],
            "ix": -vectors[f"i({PORT_SOURCES['x']})"],
            "iz": -vectors[f"i({PORT_SOURCES['z']})"],
        }
    y, x, z = terms["y"], terms["x"], terms["z"]

    def pair(first, second, rows, result):
        a = np.stack([np.stack([rows[0][first], rows[0][second]], -1),
                      np.stack([rows[1][first], rows[1][second]], -1)], -2)
        b = np.stack([rows[0][result], rows[1][result]], -1)
        if np.any(np.abs(np.linalg.det(a)) == 0):
            raise DataError("the fixture runs do not separate the port terms")
        return np.linalg.solve(a, b[..., None])[..., 0].T

    beta, zx = pair("vy", "ix", (y, x), "vx")
    alpha, yz = pair("ix", "vz", (x, z), "iz")
    yy = y["iy"] / y["vy"]
    model = PortModel(alpha=alpha, beta=beta, zx=zx, yz=yz, yy=yy)
    for name, values in model.at(len(yy)).items():
        if not np.all(np.isfinite(values)):
            raise DataError(f"the fixture gives a {name} that is not a finite number")
    return model


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    first = FILTER_FILES[next(iter(EXCITATIONS))]
    freq, vectors = read_wrdata(folder / first, [output_vector()])
    if freq[0] > F_LOW * (1 + 1e-9) or freq[-1] < F_HIGH * (1 - 1e-9):
        raise DataError(f"the sweep runs from {freq[0]:g} to {freq[-1]:g} Hz, "
                        f"not over {F_LOW:g} to {F_HIGH:g} Hz")

    def same_grid(filename, names):
        other, vectors = read_wrdata(folder / filename, names)
        if other.shape != freq.shape or not np.allclose(other, freq, rtol=1e-9):
            raise DataError(f"{filename} has another frequency grid than {first}")
        return vectors

    outputs = {name: same_grid(filename, [output_vector()])[output_vector()]
               for name, filename in FILTER_FILES.items()}
    ports = measure_ports({key: same_grid(filename, port_vectors()) for key, filename in PORT_FILES.items()})

    model_deviation = 0.0
    ideal_deviation = 0.0
    for name, inputs in EXCITATIONS.items():
        simulated = outputs[name]
        model = nodal_response(freq, ports, inputs)
        ideal = ideal_response(freq, inputs)
        if not np.all(np.isfinite(model)):
            raise DataError(f"the nodal model of {name} is not finite")
        try:
            model_deviation = max(model_deviation, deviation_db(freq, simulated, model, model))
            ideal_deviation = max(ideal_deviation, deviation_db(freq, simulated, ideal, model))
        except DataError as error:
            raise DataError(f"{name}: {error}") from None

    low = PortModel(alpha=abs(ports.at(len(freq))["alpha"][0]),
                    beta=abs(ports.at(len(freq))["beta"][0]))
    f0, q = hand_f0_q(loop_factor(low, low))
    return {
        "model_dev_db": model_deviation,
        "ideal_dev_db": ideal_deviation,
        "hand_f0_khz": f0 / 1e3,
        "hand_q": q,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("biquad: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except DataError as error:
        print(f"biquad: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
