# ------------------------------------------------------------------------------
# willow/blocks/conveyor.py
# Conveyor, reference and top cell from the parameter file
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import jinja2

from ..kits import get_kit
from ..primitives.cascode_mirror import CascodeMirror
from ..primitives.diff_pair import DiffPair
from ..primitives.guard_ring import GuardRing
from ..primitives.level_shifter import LevelShifter
from ..primitives.mim_array import MimArray
from ..primitives.mirror import Mirror
from ..primitives.resistor_array import ResistorArray

ROOT = Path(__file__).resolve().parent.parent.parent
PARAMS = ROOT / "willow" / "sizing"

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

# Ring outer size around a single guarded device: the device plus this on each
# side; the kit generators draw L across the row and W along the gate, so the
# ring's width follows L and its height W
RING_MARGIN = 4000


class BlockError(ValueError):
    pass


def params_path(kit):
    return PARAMS / f"params_{get_kit(kit).name}.toml"


def load_params(kit, path=None):
    path = Path(path) if path else params_path(kit)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise BlockError(f"no parameter file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise BlockError(f"{path} is not TOML: {exc}") from exc


def guarded(kit, name, kind, w, l):
    """One device in the tap ring of its well, sized with a margin on each side."""
    grid = kit.grid
    width = -(-(l + 2 * RING_MARGIN) // grid) * grid
    height = -(-(w + 2 * RING_MARGIN) // grid) * grid
    ring = "n" if kind == "pmos" else "p"
    return GuardRing(kit, name, ring, max(width, 10000), max(height, 10000), w, l)


def build(role, kit, spec):
    """The primitive of one role of the parameter file."""
    name = f"cv_{role}"
    kind = spec["type"]
    if kind == "mirror":
        return Mirror(kit, name, spec["polarity"], spec["w"], spec["l"], spec["ratio"], spec["units"],
                      degenerated=spec.get("degenerated", False))
    if kind == "pair":
        return DiffPair(kit, name, spec["w"], spec["l"], spec["units"], spec["polarity"],
                        spec.get("rows", 1), spec.get("shield", False))
    if kind == "device":
        return guarded(kit, name, spec["kind"], spec["w"], spec["l"])
    if kind == "shifter":
        return LevelShifter(kit, name, spec["w"], spec["l"], spec["units"], spec["current_ua"],
                            spec["sink_w"], spec["sink_l"], spec.get("rows", 1))
    if kind == "cascode":
        return CascodeMirror(kit, name, spec["polarity"], spec["w"], spec["l"], spec["ratio"],
                             spec["units"], spec["cascode_l"])
    if kind == "resistor":
        return ResistorArray(kit, name, spec["arrangement"], spec["w"], spec["l"], spec["count"])
    if kind == "mim":
        return MimArray(kit, name, spec["w"], spec["l"], tuple(spec["counts"]), spec["columns"])
    raise BlockError(f"role {role}: unknown primitive type {kind!r}")


ROLES = ("ref_p", "ref_n", "rs", "start_pullup", "start_sense", "start_inject", "feed", "rbn",
         "cn_diode", "fl_diode", "fl_sink", "pair", "shifter", "floor", "tail", "sink", "cascode_n", "top", "out_n", "out_p", "rc", "cc")


class Conveyor:
    def __init__(self, kit, params=None):
        self.kit = get_kit(kit)
        self.params = params if params is not None else load_params(self.kit)
        cells = self.params.get("cells", {})
        missing = [role for role in ROLES if role not in cells]
        if missing:
            raise BlockError(f"parameter file has no cells {missing}")
        try:
            self.cells = {role: build(role, self.kit, cells[role]) for role in ROLES}
        except KeyError as exc:
            raise BlockError(f"parameter file lacks {exc}") from exc

    def names(self):
        return {role: cell.name for role, cell in self.cells.items()}

    def spice(self):
        reference = self.params["reference"]
        context = {"cells": self.names(), "kit": self.kit.name,
                   "iref_ua": reference["iref_ua"], "vdd": self.params["supply"]["vdd_nominal"],
                   "rc_series": self.cells["rc"].arrangement == "series"}
        bias_ref = TEMPLATES.get_template("bias_ref.spice.j2").render(**context)
        ccii = TEMPLATES.get_template("ccii.spice.j2").render(**context)
        primitives = [cell.spice() for cell in self.cells.values()]
        return TEMPLATES.get_template("ccii_top.spice.j2").render(
            primitives=primitives, bias_ref=bias_ref, ccii=ccii, **context)

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "ccii_top.spice"
        path.write_text(self.spice())
        return path
