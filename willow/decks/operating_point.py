# ------------------------------------------------------------------------------
# willow/decks/operating_point.py
# Conveyor nodesets from its typical operating point
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from ..blocks.conveyor import Conveyor
from ..blocks.layout import LAYOUT_KITS
from ..kits import get_kit
from ..corners import get_corner
from ..simulate import SimulationError, run_ngspice
from ..study.netlist import NetlistError, instance_parts, subcircuits

ROOT = Path(__file__).resolve().parents[2]
KITS = ("sky130", "sg13g2")
TYPICAL = {"corner": "tt", "vdd": 1.2, "temp": 27.0}
INSTANCE = "xdut"


class OperatingPointError(ValueError):
    pass


def values_path(kit, root=ROOT):
    return Path(root) / "willow" / "decks" / f"operating_point_{kit}.toml"


# ------------------------------------------------------------------------------
# Own nets of the netlist
# ------------------------------------------------------------------------------

def own_nets(netlist, top="ccii_top"):
    """Every net inside top, as ngspice names it under INSTANCE, that lies in a
    subcircuit of the netlist and not inside a kit device's model."""
    try:
        cells = {name.lower(): (ports, lines) for name, (ports, lines) in subcircuits(netlist).items()}
    except NetlistError as exc:
        raise OperatingPointError(str(exc)) from exc
    if top not in cells:
        raise OperatingPointError(f"the netlist has no subcircuit {top}")

    nets = set()

    def walk(cell, path):
        ports, lines = cells[cell]
        ports = {port.lower() for port in ports}
        for line in lines:
            if line[0].upper() != "X":
                continue
            name, nodes, child, _ = instance_parts(line)
            for node in (node.lower() for node in nodes):
                if node not in ports and node != "0":
                    nets.add(f"{path}.{node}")
            if child.lower() in cells:
                walk(child.lower(), f"{path}.{name.lower()}")

    walk(top, INSTANCE)
    return nets


# ------------------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------------------

def load_values(kit, path=None):
    path = Path(path) if path else values_path(kit)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise OperatingPointError(f"no operating point file {path}; run python3 -m willow.decks.operating_point") from exc
    except tomllib.TOMLDecodeError as exc:
        raise OperatingPointError(f"{path} is not readable TOML: {exc}") from exc
    vdd, nodes = table.get("vdd"), table.get("nodes")
    if not isinstance(vdd, (int, float)) or isinstance(vdd, bool) or vdd <= 0:
        raise OperatingPointError(f"{path} gives no supply vdd")
    if not isinstance(nodes, dict) or not nodes:
        raise OperatingPointError(f"{path} has no [nodes] table")
    for name, value in nodes.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not -0.1 <= value <= vdd + 0.1:
            raise OperatingPointError(f"{path}: node {name} = {value!r} is not a voltage between the rails")
    return float(vdd), {name: float(value) for name, value in nodes.items()}


def nodeset_terms(vdd, nodes):
    """One v(NODE)=VALUE per node; a node above mid-supply is written from VDD,
    so that it follows the supply of each run."""
    terms = []
    for name in sorted(nodes):
        value = nodes[name]
        if value > vdd / 2:
            terms.append(f"v({name})={{vdd-{vdd - value:.4f}}}")
        else:
            terms.append(f"v({name})={value:.4f}")
    return terms


def flat_name(name):
    """A net below the conveyor instance as the extracted netlist names it (xdut.xcore_hz)."""
    instance, _, rest = name.partition(".")
    return f"{instance}.{rest.replace('.', '_')}" if rest else name


def nodeset_lines(kit, netlist=None, path=None, per_line=4, instance=INSTANCE, flat=None):
    """The .nodeset card of the kit's conveyor nets, checked against the netlist,
    for a conveyor instance of that name (the values file names them under xdut).

    A kit whose benches run on the extracted netlist gets the flat names of
    that netlist, unless flat says otherwise; ngspice refuses a nodeset whose
    value is an expression on a net that the netlist lacks.
    """
    if flat is None:
        flat = get_kit(kit).name in LAYOUT_KITS
    vdd, nodes = load_values(kit, path)
    nets = own_nets(netlist if netlist is not None else Conveyor(kit).spice())
    unknown = sorted(set(nodes) - nets)
    if unknown:
        raise OperatingPointError(f"operating point of {kit} names nets that the netlist lacks: {', '.join(unknown)}; "
                                  "run python3 -m willow.decks.operating_point")
    if not re.fullmatch(r"x\w*", instance, re.IGNORECASE):
        raise OperatingPointError(f"{instance!r} is not the name of a subcircuit instance")
    prefix = f"{INSTANCE}."
    nodes = {instance.lower() + name[len(INSTANCE):]: value for name, value in nodes.items() if name.startswith(prefix)}
    if flat:
        # nets inside a primitive carry no label, so the extraction names them anew
        nodes = {flat_name(name): value for name, value in nodes.items() if name.count(".") <= 2}
    terms = nodeset_terms(vdd, nodes)
    rows = [" ".join(terms[start:start + per_line]) for start in range(0, len(terms), per_line)]
    return [f".nodeset {rows[0]}"] + [f"+ {row}" for row in rows[1:]]


# ------------------------------------------------------------------------------
# Typical operating point
# ------------------------------------------------------------------------------

def fixture(netlist):
    """The offset bench's fixture at DC, printing every node."""
    return "\n".join([
        "* conveyor operating point for the nodesets of the benches",
        netlist,
        "Vdd vdd 0 {vdd}", "Vy y 0 {vdd/2}", "Vmid mid 0 {vdd/2}", "Vz z 0 {vdd/2}",
        "Rload x mid 5k", "Xdut vdd 0 y x_pin z ccii_top", "Vx_sense x x_pin 0",
        ".nodeset v(x)={vdd/2}",
        ".control", "op", "print all", ".endc", ".end"]) + "\n"


def operating_point(kit, folder):
    netlist = Conveyor(kit).spice()
    corner = replace(get_corner(kit, TYPICAL["corner"]), vdd=TYPICAL["vdd"], temp=TYPICAL["temp"])
    output = run_ngspice(kit, fixture(netlist), folder, corner=corner)
    nets = own_nets(netlist)
    found = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", output, re.MULTILINE):
        if name.lower() in nets:
            try:
                found[name.lower()] = float(value)
            except ValueError as exc:
                raise SimulationError(f"{name} = {value} is not a number") from exc
    missing = sorted(nets - set(found))
    if missing:
        raise SimulationError(f"the operating point of {kit} printed no value of {', '.join(missing)}")
    return found


def write_values(kit, nodes, path=None):
    path = Path(path) if path else values_path(kit)
    lines = [
        "# Generated by python3 -m willow.decks.operating_point; do not edit.",
        f"# Conveyor nets of {kit} at {TYPICAL['corner']}, {TYPICAL['temp']:g} C, {TYPICAL['vdd']:g} V without",
        "# mismatch, for the nodesets of the bench decks",
        "",
        f"vdd = {TYPICAL['vdd']}",
        "",
        "[nodes]",
    ]
    keys = {name: '"' + name + '"' for name in nodes}
    width = max(len(key) for key in keys.values())
    lines += [f"{keys[name]:<{width}} = {nodes[name]:.4f}" for name in sorted(nodes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.decks.operating_point",
                                     description="write the conveyor's typical operating point for the nodesets")
    parser.add_argument("--kit", action="append", choices=KITS, help="a kit (default: both)")
    parser.add_argument("--run", default=str(ROOT / "build" / "operating_point"), help="run folder")
    args = parser.parse_args(argv)
    for kit in args.kit or KITS:
        path = write_values(kit, operating_point(kit, Path(args.run) / kit))
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
