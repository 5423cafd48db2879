# ------------------------------------------------------------------------------
# willow/study/netlist.py
# Conveyor devices, branches and the study's netlist variants
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One MOS finger of the flattened conveyor; nets are named as seen from the bench."""
    path: str               # instance path below the top cell, as xcore.xpc.xm3
    model: str
    w_um: float
    l_um: float
    nets: dict = field(hash=False)      # d g s b -> flattened net
    local: dict = field(hash=False)     # d g s b -> net inside the primitive

    @property
    def role(self):
        return ".".join(self.path.split(".")[:2])

    @property
    def dummy(self):
        return self.nets["d"] == self.nets["s"] or len(set(self.nets.values())) == 1


# branches of stacked devices: (role, terminal filter) pairs; a filter maps a
# terminal to the flattened net it must sit on
BRANCHES = (
    ("tail, pair, sink", (("xcore.xtail", {"d": "xcore.sc"}), ("xcore.xpc", {}), ("xcore.xsink", {}))),
    ("tail, shifted pair, sink", (("xcore.xtail", {"d": "xcore.ss"}), ("xcore.xps", {}),
                                  ("xcore.xsink", {}))),
    ("follower, sink", (("xcore.xls", {}),)),
    ("cascode, top mirror", (("xcore.xtop", {}), ("xcore.xcy", {}), ("xcore.xcx", {}), ("xcore.xsink", {}))),
    ("output stage", (("xcore.xon", {"d": "x"}), ("xcore.xop", {"d": "x"}))),
    ("Z copy", (("xcore.xon", {"d": "z"}), ("xcore.xop", {"d": "z"}))),
    ("reference branches", (("xref.xmp", {}), ("xref.xmn", {}))),
    ("bias branch", (("xref.xfeed", {}), ("xref.xdn", {}))),
)

# devices meant to be off once the reference runs
START_UP = ("xref.xsu", "xref.xss", "xref.xsi")
INJECTOR = "xref.xsi"
PULL_UP = "xref.xsu"


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Name -> (ports, instance lines) of every .subckt of a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"subckt {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"stray .ends: {line!r}")
            current = None
        elif current:
            found[current][1].append(line)
    if current:
        raise NetlistError(f"subckt {current} has no .ends")
    return found


def instance_parts(line):
    """Name, nets, cell and parameters of an X line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    if len(positional) < 3:
        raise NetlistError(f"instance line too short: {line!r}")
    return positional[0], positional[1:-1], positional[-1], parameters


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|m)?", text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number in um")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1.0}[match[2]]
    return float(match[1]) * scale


def flatten(text, top, mos_models):
    """Every MOS finger below top, ports named in lower case as the top cell's ports."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subckt {top} in the netlist")
    devices = []

    def walk(cell, mapping, prefix, depth):
        if depth > 10:
            raise NetlistError(f"subckt nesting too deep at {prefix}")
        ports, lines = cells[cell]
        for line in lines:
            if not line[0].upper() == "X":
                continue
            name, nets, child, parameters = instance_parts(line)
            outer = [mapping.get(net.upper(), f"{prefix}{net}".lower()) for net in nets]
            path = f"{prefix}{name}".lower()
            if child in mos_models:
                if len(nets) != 4:
                    raise NetlistError(f"{path}: a MOS finger has four terminals, not {len(nets)}")
                try:
                    w_um, l_um = number(parameters["w"]), number(parameters["l"])
                except KeyError as exc:
                    raise NetlistError(f"{path}: no {exc} on the device line") from exc
                devices.append(Device(path, child, w_um, l_um, dict(zip("dgsb", outer)),
                                      dict(zip("dgsb", [net.upper() for net in nets]))))
            elif child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(nets):
                    raise NetlistError(f"{path}: {len(nets)} nets for the {len(child_ports)} ports of {child}")
                walk(child, {port.upper(): net for port, net in zip(child_ports, outer)},
                     f"{path}.", depth + 1)

    ports = cells[top][0]
    walk(top, {port.upper(): port.lower() for port in ports}, "", 0)
    if not devices:
        raise NetlistError(f"no MOS device of {sorted(mos_models)} below {top}")
    return devices


def active(devices):
    return [device for device in devices if not device.dummy]


def role_devices(devices, role):
    return [device for device in active(devices) if device.role == role]


def branch_members(devices):
    """Branch name -> its active devices; a branch with a role that has none fails."""
    members = {}
    for branch, parts in BRANCHES:
        chosen = []
        for role, terminals in parts:
            found = [device for device in role_devices(devices, role)
                     if all(device.nets[terminal] == net for terminal, net in terminals.items())]
            if not found:
                raise NetlistError(f"branch {branch}: no device of {role} with {terminals or 'any nets'}")
            chosen += found
        members[branch] = chosen
    return members


# ------------------------------------------------------------------------------
# Netlist variants
# ------------------------------------------------------------------------------

def block(text, name):
    """Start and end line index of one .subckt block in the raw text."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(start) != 1:
        raise NetlistError(f"{len(start)} subckt blocks named {name}")
    for index in range(start[0] + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return start[0], index
    raise NetlistError(f"subckt {name} has no .ends")


def copy_block(text, name, new_name, change):
    """The text of block name renamed to new_name, each body line passed through change."""
    lines = text.splitlines()
    start, end = block(text, name)
    header = lines[start].split()
    header[1] = new_name
    body = [change(line) for line in lines[start + 1:end]]
    return "\n".join([" ".join(header)] + body + [lines[end]])


def study_netlist(text, names):
    """The schematic with a loop-break pin XF and an ammeter in the injector's drain.

    ccii_study_top has the pins of ccii_top plus XF, which feeds every input
    of the pair and shifter cells that ccii_top ties to X; the bench closes the
    loop through a 0 V source from X to XF. The drain currents of the start-up
    injector and pull-up run through sources vsi and vsu inside bias_ref_study.
    """
    counts = {"pair": 0, "shifter": 0}

    def loop_break(line):
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].upper() != "X":
            return line
        for role in counts:
            if words[-1] == names[role] and "X" in words[1:-1]:
                counts[role] += 1
                return " ".join(["XF" if word == "X" else word for word in words])
        return line

    core = copy_block(text, "ccii", "ccii_study", loop_break)
    if not all(counts.values()):
        raise NetlistError(f"ccii: no input of the pair or shifter cell on X ({counts})")
    core_lines = core.splitlines()
    core_lines[0] += " XF"

    injected = {"start_inject": [], "start_pullup": []}
    sources = {"start_inject": ("Vsi", "SID"), "start_pullup": ("Vsu", "SUD")}

    def ammeter(line):
        words = line.split()
        for role, (source, node) in sources.items():
            if words and words[0][0].upper() == "X" and words[-1] == names[role]:
                injected[role].append(words[1])
                return "\n".join([" ".join([words[0], node] + words[2:]), f"{source} {words[1]} {node} 0"])
        return line

    reference = copy_block(text, "bias_ref", "bias_ref_study", ammeter)
    for role, found in injected.items():
        if len(found) != 1:
            raise NetlistError(f"bias_ref: {len(found)} instances of the {role} cell {names[role]}")

    def top_line(line):
        words = line.split()
        if words and words[-1] == "ccii":
            return " ".join(words[:-1] + ["XF", "ccii_study"])
        if words and words[-1] == "bias_ref":
            return " ".join(words[:-1] + ["bias_ref_study"])
        return line

    top = copy_block(text, "ccii_top", "ccii_study_top", top_line).splitlines()
    top[0] += " XF"
    if not any(line.split()[-1:] == ["ccii_study"] for line in top):
        raise NetlistError("ccii_top instantiates no ccii")
    return "\n".join([text.rstrip(), "", "* study variants", "\n".join(core_lines), reference,
                      "\n".join(top), ""])


def linear_resistors(text, cells, model, values, tc1, tc2, tnom):
    """The netlist with every model instance inside cells made a linear resistor.

    values maps the unit's l (as written) to its resistance in ohms.
    """
    lines = text.splitlines()
    replaced = 0
    for cell in cells:
        start, end = block(text, cell)
        for index in range(start + 1, end):
            words = lines[index].split()
            if words and words[0][0].upper() == "X" and model in words:
                name, nets, child, parameters = instance_parts(lines[index])
                if child != model or "l" not in parameters:
                    raise NetlistError(f"{cell}: resistor line {lines[index]!r} is not model and l")
                if parameters["l"] not in values:
                    raise NetlistError(f"{cell}: no resistance for l = {parameters['l']}")
                lines[index] = (f"R{name[1:]} {nets[0]} {nets[1]} study_linear r={values[parameters['l']]:.8g}")
                replaced += 1
    if not replaced:
        raise NetlistError(f"no {model} instance in {', '.join(cells)}")
    card = f".model study_linear r tc1={tc1:.6g} tc2={tc2:.6g} tnom={tnom:g}"
    return "\n".join(lines + [card, ""]), replaced


def unit_lengths(text, cells, model):
    """The distinct l values of model instances inside cells, as written."""
    found = set()
    for cell in cells:
        start, end = block(text, cell)
        for line in text.splitlines()[start + 1:end]:
            words = line.split()
            if words and words[0][0].upper() == "X" and model in words:
                parameters = instance_parts(line)[3]
                if "l" not in parameters:
                    raise NetlistError(f"{cell}: {line!r} has no l")
                found.add(parameters["l"])
    if not found:
        raise NetlistError(f"no {model} instance in {', '.join(cells)}")
    return sorted(found)


def fixture_netlist(text):
    """The schematic with ccii_fix_top, whose extra pin HZ is the conveyor's high-impedance node."""
    core = copy_block(text, "ccii", "ccii_fix", lambda line: line).splitlines()
    core[0] += " HZ"

    def top_line(line):
        words = line.split()
        if words and words[-1] == "ccii":
            return " ".join(words[:-1] + ["HZ", "ccii_fix"])
        return line

    top = copy_block(text, "ccii_top", "ccii_fix_top", top_line).splitlines()
    top[0] += " HZ"
    if not any(line.split()[-1:] == ["ccii_fix"] for line in top):
        raise NetlistError("ccii_top instantiates no ccii")
    return "\n".join([text.rstrip(), "", "* fixture variants", "\n".join(core), "\n".join(top), ""])
