# ------------------------------------------------------------------------------
# willow/models.py
# Typical device values from the kits' models
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import uuid
from pathlib import Path

from .kits import get_kit
from .simulate import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "models"

# Small enough that the voltage coefficient of the SKY130 body stays below 0.01 %
PROBE_VOLTS = 0.1


class ModelError(RuntimeError):
    pass


def resistor_size(kit, w, l):
    """Instance parameters of the kit's resistor; some kits fix w in the subcircuit."""
    size = f"l={kit.spice_length(l)}"
    if not kit.device("resistor").width_in_model:
        size = f"w={kit.spice_length(w)} {size}"
    return size


def resistor_line(kit, plus, minus, body, w, l):
    """One SPICE instance line of the kit's resistor, without its name."""
    return f"{plus} {minus} {body} {kit.device('resistor').model} {resistor_size(kit, w, l)}"


def unit_deck(kit, sizes):
    """One bare unit of each (w, l), each on its own source, in one run of the models."""
    lines = [f"* bare {kit.device('resistor').model} units, tt, 27 C", ".temp 27"]
    for number, (w, l) in enumerate(sizes, start=1):
        lines += [f"Vprobe{number} top{number} 0 {PROBE_VOLTS}",
                  f"XR{number} {resistor_line(kit, f'top{number}', '0', '0', w, l)}"]
    lines += [".control", "op"]
    for number, _ in enumerate(sizes, start=1):
        lines += [f"let unit{number} = -{PROBE_VOLTS} / i(vprobe{number})",
                  f"echo \"unit_ohms {number} = $&unit{number}\""]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_units(kit, sizes, folder):
    """Resistance of each (w, l) in sizes, from one ngspice run in folder."""
    try:
        output = run_ngspice(kit, unit_deck(kit, sizes), folder)
    except SimulationError as exc:
        raise ModelError(f"ngspice gave no unit resistance on {kit.name}: {exc}") from exc
    found = re.findall(r"^unit_ohms (\d+) = (\S+)$", output, re.MULTILINE)
    if [int(n) for n, _ in found] != list(range(1, len(sizes) + 1)):
        raise ModelError(f"ngspice gave no unit resistance on {kit.name}:\n" + output[-1500:])
    values = []
    for _, text in found:
        try:
            ohms = float(text)
        except ValueError as exc:
            raise ModelError(f"ngspice printed an unreadable unit resistance {text!r}") from exc
        if not ohms > 0:
            raise ModelError(f"ngspice gave a unit resistance of {ohms} ohm")
        values.append(ohms)
    return values


def cache_path(kit, cache, w, l):
    key = re.sub(r"[^A-Za-z0-9]+", "_", f"{kit.name}_{kit.device('resistor').model}_w{w}_l{l}")
    return cache / f"{key}.json"


def resistor_ohms(kit, w, l, cache=None, also=()):
    """Resistance of one unit at tt, 27 C and a small bias, cached under build/models.

    Sizes in also that are not cached yet are simulated in the same run, since
    loading the SKY130 models takes several seconds.
    """
    kit = get_kit(kit)
    cache = Path(cache) if cache else CACHE
    path = cache_path(kit, cache, w, l)
    if path.exists():
        return json.loads(path.read_text())["ohms"]
    sizes = [(w, l)] + [size for size in dict.fromkeys(also)
                        if size != (w, l) and not cache_path(kit, cache, *size).exists()]

    # one run folder per worker
    folder = cache / f"run_{os.getpid()}_{uuid.uuid4().hex[:8]}"
    try:
        values = run_units(kit, sizes, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    model = kit.device("resistor").model
    for (size_w, size_l), ohms in zip(sizes, values):
        target = cache_path(kit, cache, size_w, size_l)
        spare = target.with_suffix(f".{os.getpid()}.tmp")
        spare.write_text(json.dumps({"ohms": ohms, "model": model, "w": size_w, "l": size_l}))
        spare.replace(target)
    return values[0]
