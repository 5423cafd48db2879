# ------------------------------------------------------------------------------
# willow/models.py
# Typical device values from the kits' models
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import uuid
from pathlib import Path

from .kits import get_kit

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


def unit_deck(kit, w, l):
    return "\n".join([
        f"* one bare {kit.device('resistor').model} unit, tt, 27 C",
        *kit.model_lines,
        ".temp 27",
        f"Vprobe top 0 {PROBE_VOLTS}",
        f"XR1 {resistor_line(kit, 'top', '0', '0', w, l)}",
        ".control",
        "op",
        f"let unit = -{PROBE_VOLTS} / i(vprobe)",
        "echo \"unit_ohms = $&unit\"",
        ".endc",
        ".end",
    ]) + "\n"


def run_unit(kit, w, l, folder):
    folder.mkdir(parents=True)
    (folder / "unit.sp").write_text(unit_deck(kit, w, l))
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in kit.spiceinit))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120, stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError as exc:
        raise ModelError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"ngspice timed out on one {kit.name} resistor unit") from exc
    output = result.stdout + result.stderr
    values = re.findall(r"^unit_ohms = (\S+)$", output, re.MULTILINE)
    if result.returncode != 0 or len(values) != 1:
        raise ModelError(f"ngspice gave no unit resistance on {kit.name} (exit {result.returncode}):\n"
                         + output[-1500:])
    try:
        ohms = float(values[0])
    except ValueError as exc:
        raise ModelError(f"ngspice printed an unreadable unit resistance {values[0]!r}") from exc
    if not ohms > 0:
        raise ModelError(f"ngspice gave a unit resistance of {ohms} ohm")
    return ohms


def resistor_ohms(kit, w, l, cache=None):
    """Resistance of one unit at tt, 27 C and a small bias, cached under build/models."""
    kit = get_kit(kit)
    cache = Path(cache) if cache else CACHE
    device = kit.device("resistor")
    key = re.sub(r"[^A-Za-z0-9]+", "_", f"{kit.name}_{device.model}_w{w}_l{l}")
    path = cache / f"{key}.json"
    if path.exists():
        return json.loads(path.read_text())["ohms"]

    # one run folder per worker
    folder = cache / f"run_{os.getpid()}_{uuid.uuid4().hex[:8]}"
    try:
        ohms = run_unit(kit, w, l, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    spare = path.with_suffix(f".{os.getpid()}.tmp")
    spare.write_text(json.dumps({"ohms": ohms, "model": device.model, "w": w, "l": l}))
    spare.replace(path)
    return ohms
