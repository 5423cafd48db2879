# ------------------------------------------------------------------------------
# willow/simulate.py
# Small ngspice runs on the kits' models
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from .corners import header_lines, start_file
from .kits import PDK_ROOT, get_kit


class SimulationError(RuntimeError):
    pass


def model_lines(kit, corner="tt"):
    kit = get_kit(kit)
    if not kit.model_libs:
        raise SimulationError(f"no models for kit {kit.name}")
    return [f".lib {path} {section.format(corner=corner)}" for path, section in kit.model_libs]


def run_ngspice(kit, deck, folder, corner="tt", timeout=120, seed=None):
    """Run deck (title line first, no models) in an emptied folder; return its output.

    corner is a MOS corner name, which loads the kit's typical passives, or a
    willow.corners.Corner, which also sets .temp and .param vdd; a seed then
    draws one mismatch sample.
    """
    kit = get_kit(kit)
    spiceinit = kit.spiceinit
    if isinstance(corner, str):
        if seed is not None:
            raise SimulationError("a mismatch seed needs a Corner, not a corner name")
        header = model_lines(kit, corner)
    else:
        header = header_lines(kit, corner, seed)
        spiceinit = start_file(kit)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    title, rest = deck.split("\n", 1)
    text = "\n".join([title] + header) + "\n" + rest
    (folder / "deck.sp").write_text(text)
    # the kit's .spiceinit finds its files through PDK_ROOT and PDK
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=PDK_ROOT)
    if spiceinit:
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        env["PDK"] = Path(spiceinit).parents[2].name
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice timed out after {timeout} s in {folder}") from exc
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed in {folder}:\n{output[-1500:]}")
    return output


def read_value(output, name):
    """The one value printed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"expected one value of {name}, found {len(values)}")
    try:
        return float(values[0])
    except ValueError as exc:
        raise SimulationError(f"{name} = {values[0]} is not a number") from exc
