# ------------------------------------------------------------------------------
# willow/benches.py
# Writes the primitives bench deck for a kit
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from . import catalog
from .kits import get_kit
from .primitives.level_shifter import LevelShifter
from .primitives.mim_array import SECTIONS, MimArray
from .primitives.cascode_mirror import CascodeMirror
from .primitives.mirror import Mirror
from .primitives.resistor_array import RAIL, ResistorArray

RESISTOR_VOLTS = 1.0


@dataclass
class Part:
    """One cell's share of the deck: netlist lines and measures after each analysis."""
    lines: list
    op: list = field(default_factory=list)
    ac: list = field(default_factory=list)


# The cascode gate follows V(IN) at a fixed offset per cell, from
# catalog.cascode_offset_mv. Each offset is the middle of the band in which
# every mirror and cascode finger has |VDS| above its saturation voltage (BSIM4
# vdsat, PSP vdss) at the bench current in tt, ss, ff, sf and fs at -40, 27 and
# 125 C, found by an ngspice sweep of the offset on the schematics while the
# cells were sized; that sweep is not kept, and tests/test_cascode_mirror.py
# checks saturation at the chosen offsets. The band
# is about 0.17 to 0.55 V for the SKY130 NMOS cells and 10 to 70 mV wide for
# SG13G2. The SKY130 pfet_01v8_lvt cells and the smallest SG13G2 PMOS cell
# have no band at every point: at fast PMOS and 125 C their gate-source
# voltage is below the two saturation voltages together. The SKY130 PMOS
# offsets are the middle of the band over the points that have one; the
# smallest SG13G2 PMOS offset is the one with the least shortfall (2 mV).


def mirror_part(kit, mirror, index):
    """A simple or cascode mirror: current into IN, OUT held at V(IN), VB at its offset, S on the rail."""
    kit = get_kit(kit)
    current = catalog.mirror_current_ua(kit, mirror.name)
    nmos = mirror.polarity == "n"
    cascode = "VB" in mirror.ports()
    if cascode:
        offset = catalog.cascode_offset_mv(kit, mirror.name) / 1000
        lines = [f"* {mirror.name}: {current} uA into IN, OUT held at V(IN), "
                 f"VB {offset:g} V {'above' if nmos else 'below'} V(IN)"]
    else:
        lines = [f"* {mirror.name}: {current} uA into the diode, OUT held at V(IN)"]

    # with S on the rail both branches have equal sources, so the ratio row applies
    if "S" in mirror.ports():
        lines[0] += f", S on {mirror.rail}"
    rail = "0" if nmos else "vdd"
    nodes = {"IN": f"in{index}", "OUT": f"out{index}", "VB": f"vb{index}", "S": rail, mirror.rail: rail}
    nets = [nodes[port] for port in mirror.ports()]
    lines += [
        f"I{index} vdd in{index} DC {current}u" if nmos else f"I{index} in{index} 0 DC {current}u",
        f"X{index} {' '.join(nets)} {mirror.name}",
    ]
    if cascode:
        lines += [
            f"Eb{index} follow{index} 0 in{index} 0 1",
            f"Vb{index} vb{index} follow{index} {offset:g}" if nmos
            else f"Vb{index} follow{index} vb{index} {offset:g}",
        ]
    lines += [
        f"E{index} hold{index} 0 in{index} 0 1",
        f"Vout{index} hold{index} out{index} 0" if nmos else f"Vout{index} out{index} hold{index} 0",
    ]
    op = [
        f"let error{index} = (i(vout{index}) / ({mirror.ratio} * {current}e-6) - 1) * 100",
        f"echo \"mirror_error_pct = $&error{index}\"",
    ]
    return Part(lines, op=op)


def shifter_part(kit, shifter, index):
    """Two instances, each with the 1 kHz signal on one follower's input."""
    current = shifter.current_ua
    lines = [f"* {shifter.name}: {current} uA into IBN, inputs at VDD - 0.15 V"]
    measures = []
    for side in (1, 2):
        name = f"{index}f{side}"
        other = 3 - side
        nets = {f"IN{side}": f"in{name}", f"IN{other}": f"hold{name}",
                f"OUT{side}": f"out{name}", f"OUT{other}": f"spare{name}",
                "IBN": f"ibn{name}", "VDD": "vdd", "VSS": "0"}
        lines += [
            f"Ib{name} vdd ibn{name} DC {current}u",
            f"Vin{name} in{name} vdd DC -0.15 AC 1",
            f"Vhold{name} hold{name} vdd DC -0.15",
            f"X{name} {' '.join(nets[port] for port in shifter.ports())} {shifter.name}",
        ]
        measures += [
            f"let gain{name} = mag(v(out{name}))",
            f"echo \"shifter_gain = $&gain{name}\"",
        ]
    return Part(lines, ac=measures)


def resistor_part(kit, array, index):
    """One instance per connection: 1 V across its two terminals, the rest open, VSS at 0."""
    lines = [f"* {array.name}: {RESISTOR_VOLTS:g} V across each stated connection, "
             f"other terminals open, {RAIL} at 0"]
    op = []
    for number, ((first, second), ohms) in enumerate(array.connections().items(), start=1):
        tag = f"{index}_{number}"
        nodes = []
        for port in array.ports():
            if port == first:
                nodes.append(f"r{tag}")
            elif port in (second, RAIL):
                nodes.append("0")
            else:
                nodes.append(f"open{tag}_{port.lower()}")
        lines += [
            f"* {first} to {second}, stated {ohms:.7g} ohm",
            f"Vr{tag} r{tag} 0 {RESISTOR_VOLTS:g}",
            f"X{tag} {' '.join(nodes)} {array.name}",
        ]
        # the source's current flows into its plus node, so it is negative here
        op += [
            f"let rerror{tag} = ({-RESISTOR_VOLTS:g} / i(vr{tag}) / {ohms:.7g} - 1) * 100",
            f"echo \"resistor_error_pct = $&rerror{tag}\"",
        ]
    return Part(lines, op=op)


def mim_part(kit, array, index):
    """One instance per section: 1 V AC on its top plate, current read at BOT."""
    lines = [f"* {array.name}: each section's top plate driven, the others and VSS at ground"]
    for section in SECTIONS:
        tag = f"{index}{section.lower()}"
        nodes = [f"t{tag}" if other == section else "0" for other in SECTIONS]
        lines += [
            f"Vt{tag} t{tag} 0 DC 0 AC 1",
            f"Vb{tag} b{tag} 0 DC 0",
            f"X{tag} {' '.join(nodes)} b{tag} 0 {array.name}",
        ]
    total = sum(array.counts)
    tags = [f"{index}{section.lower()}" for section in SECTIONS]
    ac = [f"let c{tag} = abs(imag(i(vb{tag}))) / (2 * pi * real(frequency))" for tag in tags]
    ac.append(f"let sum{index} = " + " + ".join(f"c{tag}" for tag in tags))
    for tag, count in zip(tags, array.counts):
        ac += [
            f"let error{tag} = (c{tag} / ({count} / {total} * sum{index}) - 1) * 100",
            f"echo \"capacitor_error_pct = $&error{tag}\"",
        ]
    return Part(lines, ac=ac)


# bench writer of each primitive class that the deck measures
PARTS = {
    Mirror: mirror_part,
    CascodeMirror: mirror_part,
    LevelShifter: shifter_part,
    ResistorArray: resistor_part,
    MimArray: mim_part,
}


def bench_cells(kit):
    return [cell for cell in catalog.cells(kit) if type(cell) in PARTS]


def primitives_bench(kit, names=None):
    """The deck for every measured cell of kit, or for the cells named."""
    kit = get_kit(kit)
    cells = bench_cells(kit)
    if names is not None:
        unknown = set(names) - {cell.name for cell in cells}
        if unknown:
            raise KeyError(f"no measured cell {sorted(unknown)} on {kit.name}")
        cells = [cell for cell in cells if cell.name in names]
    lines = [
        f"* primitives bench, {kit.name}: mirror, follower, resistor and capacitor errors",
        f"* generated by willow.benches (python3 -m willow.build --kit {kit.name} --bench-only);",
        "* edit the generator, not this file",
        "",
        "Vdd vdd 0 {vdd}",
    ]
    parts = []
    for index, cell in enumerate(cells, start=1):
        part = PARTS[type(cell)](kit, cell, index)
        lines += [""] + part.lines
        parts.append(part)
    control = ["", ".control"]
    op = [line for part in parts for line in part.op]
    ac = [line for part in parts for line in part.ac]
    if op:
        control += ["op"] + op
    if ac:
        control += ["ac lin 1 1k 1k"] + ac
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_primitives_bench(kit, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(primitives_bench(kit))
    return path
