# ------------------------------------------------------------------------------
# willow/corners.py
# Corners of the specification tables and their model lines
# ------------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kits import PDK_ROOT, get_kit

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"sky130": ("typ", "low", "high"), "sg13g2": ("typ", "bcs", "wcs")}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def limits_path(kit):
    return ROOT / "signoff" / f"ccii_{get_kit(kit).name}.limits.toml"


def check_corner(kit, corner):
    """Refuse a process or passive corner that the kit does not have."""
    kit = get_kit(kit)
    if corner.process not in PROCESSES:
        raise CornerError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    passives = PASSIVES[kit.name]
    for part in ("res", "cap"):
        if getattr(corner, part) not in passives:
            raise CornerError(f"corner {corner.name}: {part} {getattr(corner, part)!r} is not one of "
                              f"{', '.join(passives)} on {kit.name}")

    # the SKY130 library has passive corners only in pairs
    if kit.name == "sky130" and (corner.res == "typ") != (corner.cap == "typ"):
        raise CornerError(f"corner {corner.name}: on sky130 res and cap are both typ or both not")
    return corner


def load_corners(kit, path=None):
    """Every [[corner]] of the kit's conveyor limits file, by name."""
    kit = get_kit(kit)
    path = Path(path) if path else limits_path(kit)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise CornerError(f"no limits file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise CornerError(f"{path} is not readable TOML: {exc}") from exc
    if table.get("kit") != kit.signoff_kit:
        raise CornerError(f"{path} is for kit {table.get('kit')!r}, not {kit.signoff_kit!r}")
    entries = table.get("corner")
    if not entries:
        raise CornerError(f"{path} has no [[corner]] table")

    found = {}
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as exc:
            raise CornerError(f"{path}: corner {entry.get('name')!r} lacks name, process, vdd or temp") from exc
        if corner.name in found:
            raise CornerError(f"{path}: corner {corner.name} appears twice")
        found[corner.name] = check_corner(kit, corner)
    return found


def get_corner(kit, name, path=None):
    corners = load_corners(kit, path)
    if name not in corners:
        raise CornerError(f"no corner {name!r} for {get_kit(kit).name}; there are {', '.join(corners)}")
    return corners[name]


# ------------------------------------------------------------------------------
# Model lines
# ------------------------------------------------------------------------------

def library_section(path, name):
    """The .param and .include lines of one .lib section, with whole paths, called sections written out."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as exc:
        raise CornerError(f"no model library {path}; is the kit installed under {path.parents[3]}?") from exc
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CornerError(f"{path} has no section {name}")
    lines = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line.strip())
    return lines


def sky130_lines(corner, mismatch, root):
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(library_section(library, section))
    if corner.res != "typ":
        # The kit pairs its passive corners with typical transistors only, so
        # they are swapped into the transistor corner's section here.
        names = ("res_nom", "cap_nom", "res_typical__cap_typical")
        if not all(name in text for name in names):
            raise CornerError(f"section {section} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    lines = text.splitlines()
    for line in lines:
        if line.startswith(".include ") and not Path(line.split()[1]).is_file():
            raise CornerError(f"section {section} names a missing file {line.split()[1]}")
    return lines


def sg13g2_lines(corner, mismatch, root):
    folder = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}{end}"),
                ("cornerRES.lib", f"res_{corner.res}{end}"),
                ("cornerCAP.lib", f"cap_{corner.cap}{end}")]
    lines = []
    for name, section in sections:
        path = folder / name
        if not path.is_file():
            raise CornerError(f"no model library {path}; is the kit installed under {root}?")
        if not re.search(rf"^\.lib {section}[ \t]*$", path.read_text(), re.MULTILINE | re.IGNORECASE):
            raise CornerError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    return lines


def model_lines(kit, corner, mismatch=False, root=None):
    """The lines that load the kit's models at a corner, as the sign-off tool writes them."""
    kit = get_kit(kit)
    check_corner(kit, corner)
    root = root or PDK_ROOT
    if kit.name == "sky130":
        return sky130_lines(corner, mismatch, root)
    return sg13g2_lines(corner, mismatch, root)


def header_lines(kit, corner, seed=None):
    """Models, mismatch seed, temperature and supply of a corner; a seed draws one mismatch sample."""
    lines = model_lines(kit, corner, mismatch=seed is not None)
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def start_file(kit):
    """The kit's own ngspice start-up file, whose modes the sign-off tool also sets.

    SKY130 asks for ngbehavior=hsa, which moves weak-inversion currents by
    about 2.5 %, so a Corner run uses it while the older corner-name runs keep
    their plain mode.
    """
    kit = get_kit(kit)
    path = Path(PDK_ROOT) / "sky130A/libs.tech/ngspice/spinit" if kit.name == "sky130" else Path(kit.spiceinit)
    if not path.is_file():
        raise CornerError(f"no ngspice start-up file {path} for {kit.name}")
    return path
