# ------------------------------------------------------------------------------
# willow/full/digest.py
# Input digest of a conveyor sign-off configuration
# ------------------------------------------------------------------------------

import ast
import hashlib
import os
import shlex
from pathlib import Path

from ..corners import Corner, CornerError, check_corner, model_lines, start_file
from ..kits import PDK_ROOT, get_kit
from . import ROOT, FullError, read_toml

KIT_NAMES = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}


def sha256(data):
    return hashlib.sha256(data).hexdigest()


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config(path, root=ROOT):
    """The merged tables of a configuration and its includes, and every file read, in order."""
    root = Path(root)
    merged = {"files": [], "corner": [], "spec": [], "bench": [], "library": {}, "spice": {}}

    def read(relative):
        table = read_toml(root / relative, "configuration file")
        merged["files"].append(str(relative))
        includes = table.pop("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(name)
        for key in ("corner", "spec", "bench"):
            merged[key] += table.pop(key, [])
        for key in ("library", "spice"):
            merged[key].update(table.pop(key, {}))
        for key, value in table.items():
            merged.setdefault(key, value)

    read(Path(path).relative_to(root) if Path(path).is_absolute() else Path(path))
    if merged.get("kit") not in KIT_NAMES:
        raise FullError(f"{path}: kit {merged.get('kit')!r} is not one of {', '.join(KIT_NAMES)}")
    if not merged["bench"]:
        raise FullError(f"{path} names no bench")
    return merged


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def without_comments(text):
    """SPICE text without comment lines and blank lines.

    Inline comments stay, because a ';' or '$' inside an echo string would
    otherwise cut a line whose change matters.
    """
    lines = [line.rstrip() for line in text.splitlines()]
    return "\n".join(line for line in lines if line and not line.lstrip().startswith("*")) + "\n"


def module_files(module, root=ROOT):
    """Source files of a willow module and of every willow module it imports, package files included."""
    root = Path(root)
    found, queue = [], [module]
    while queue:
        name = queue.pop()
        parts = name.split(".")
        if parts[0] != "willow":
            continue
        for depth in range(1, len(parts) + 1):
            package = root.joinpath(*parts[:depth], "__init__.py")
            if depth < len(parts) and package.is_file() and package not in found:
                found.append(package)
        path = root.joinpath(*parts).with_suffix(".py")
        if not path.is_file():
            path = root.joinpath(*parts, "__init__.py")
        if not path.is_file():
            raise FullError(f"no source of module {name}")
        if path in found and path.name != "__init__.py":
            continue
        if path not in found:
            found.append(path)
        package_parts = parts if path.name == "__init__.py" else parts[:-1]
        tree = ast.parse(path.read_text(), filename=str(path))
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                queue += [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = package_parts[:len(package_parts) - node.level + 1] if node.level else []
                stem = base + (node.module.split(".") if node.module else [])
                queue.append(".".join(stem))
                for alias in node.names:
                    candidate = ".".join(stem + [alias.name])
                    if root.joinpath(*candidate.split(".")).with_suffix(".py").is_file():
                        queue.append(candidate)
    return sorted(set(found))


def command_modules(command):
    """Modules that a post or command line runs with python3 -m."""
    words = shlex.split(command)
    return [words[index + 1] for index, word in enumerate(words[:-1]) if word == "-m"]


def command_decks(command):
    """The SPICE decks that a command line names (words that end in .sp)."""
    return [word for word in shlex.split(command) if word.lower().endswith(".sp")]


def model_files(kit, corners, pdk_root=None):
    """Every model, start-up and OSDI file that the corners load, followed through .include and .lib."""
    pdk_root = Path(pdk_root or PDK_ROOT)
    queue = []
    for corner in corners:
        for mismatch in (False, True):
            try:
                lines = model_lines(kit, corner, mismatch=mismatch, root=pdk_root)
            except CornerError as exc:
                raise FullError(str(exc)) from None
            for line in lines:
                words = line.split()
                if words[0].lower() in (".include", ".lib"):
                    queue.append(Path(os.path.normpath(words[1].strip("\"'"))))
    start = Path(start_file(kit))
    found = {start}
    for line in start.read_text().splitlines():
        words = line.split()
        if words and words[0] == "osdi":
            name = words[1].strip("\"'").replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", "ihp-sg13g2")
            queue.append(Path(name))
    while queue:
        path = queue.pop()
        if path in found:
            continue
        if not path.is_file():
            raise FullError(f"model file {path} is missing")
        found.add(path)
        if path.suffix == ".osdi":
            continue
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            # a .lib with one word opens a section; with two it calls one from a file
            keyword = words[0].lower()
            if (keyword in (".include", ".inc") and len(words) >= 2) or (keyword == ".lib" and len(words) >= 3):
                named = Path(words[1].strip("\"'"))
                queue.append(Path(os.path.normpath(named if named.is_absolute() else path.parent / named)))
    return sorted(found)


def corner_list(config, kit):
    corners = []
    for entry in config["corner"]:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as exc:
            raise FullError(f"corner {entry.get('name')!r} lacks name, process, vdd or temp") from exc
        corners.append(check_corner(kit, corner))
    if not corners:
        raise FullError("the configuration has no corner")
    return corners


def canonical_netlist(text):
    """An extracted netlist with its element names and the numbering of each net's
    resistor nodes (NET__suffix) taken out, lines sorted: Magic numbers those nodes
    anew in every run, while the devices, values and nets stay the same."""
    lines = []
    for line in without_comments(text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("."):
            lines.append(" ".join(words))
            continue
        nets = [word if "=" in word else word.split("__")[0] for word in words[1:]]
        lines.append(" ".join([words[0][0].upper()] + nets))
    return "\n".join(sorted(lines)) + "\n"


def extracted_netlist(config_path, cell, root=ROOT):
    """The netlist that signoff extracts from the built layout of a cell, wiring included."""
    import subprocess
    layout = Path(root) / "build" / "extracted" / f"{cell}.spice"
    layout.unlink(missing_ok=True)
    try:
        result = subprocess.run(["signoff", "extract", str(config_path), cell], cwd=root,
                                capture_output=True, text=True, timeout=900)
    except FileNotFoundError as exc:
        raise FullError("signoff is not on PATH, so the layout's netlist cannot be extracted") from exc
    except subprocess.TimeoutExpired as exc:
        raise FullError(f"signoff extract of {cell} timed out") from exc
    if result.returncode != 0 or not layout.is_file():
        raise FullError(f"signoff extract of {cell} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return layout.read_text()


def inputs(config_path, root=ROOT, pdk_root=None):
    """Label -> SHA-256 of every input of a configuration's run."""
    root = Path(root)
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT") or PDK_ROOT)
    config = load_config(config_path, root)
    kit = get_kit(KIT_NAMES[config["kit"]])
    found = {}

    for name in config["files"]:
        found[f"config:{name}"] = sha256((root / name).read_bytes())

    library = config["library"]
    schematic = root / library.get("schematic", "")
    if not library.get("schematic") or not schematic.is_file():
        raise FullError(f"{config_path}: no schematic netlist {library.get('schematic')!r}; build it first")
    found[f"netlist:{library['schematic']}"] = sha256(without_comments(schematic.read_text()).encode())
    if library.get("layout"):
        for cell in library.get("cells", []):
            text = extracted_netlist(config_path, cell, root)
            found[f"extracted:{cell}"] = sha256(canonical_netlist(text).encode())

    modules = []
    for bench in config["bench"]:
        if bench.get("deck"):
            deck = root / bench["deck"]
            if not deck.is_file():
                raise FullError(f"bench {bench.get('name')}: no deck {bench['deck']}")
            found[f"deck:{bench['deck']}"] = sha256(without_comments(deck.read_text()).encode())
        for key in ("post", "command"):
            if bench.get(key):
                named = command_modules(bench[key])
                if not named:
                    raise FullError(f"bench {bench.get('name')}: {key} {bench[key]!r} runs no python3 -m module")
                modules += named
        # a command runs decks of its own, which it names
        for deck in command_decks(bench.get("command", "")):
            if not (root / deck).is_file():
                raise FullError(f"bench {bench.get('name')}: no deck {deck}")
            found[f"deck:{deck}"] = sha256(without_comments((root / deck).read_text()).encode())
    for module in sorted(set(modules)):
        for path in module_files(module, root):
            found[f"source:{path.relative_to(root)}"] = sha256(path.read_bytes())

    for path in model_files(kit, corner_list(config, kit), pdk_root):
        label = path.relative_to(pdk_root) if path.is_relative_to(pdk_root) else path
        found[f"model:{label}"] = sha256(path.read_bytes())
    return found


def digest(found):
    """One digest of every input, by label and content."""
    text = "".join(f"{label} {value}\n" for label, value in sorted(found.items()))
    return sha256(text.encode())


def differences(recorded, current):
    """Labels that were added, removed or changed between two input tables."""
    changed = []
    for label in sorted(set(recorded) | set(current)):
        if label not in current:
            changed.append(f"{label}: gone")
        elif label not in recorded:
            changed.append(f"{label}: new")
        elif recorded[label] != current[label]:
            changed.append(f"{label}: changed")
    return changed
