# ------------------------------------------------------------------------------
# willow/primitives/guard_ring.py
# Substrate, n-well and deep n-well guard rings
# ------------------------------------------------------------------------------

from ..layout.row import Unit, build_row
from .base import Primitive, PrimitiveError

KINDS = ("p", "n", "dnw")

# The ring is drawn around one guarded transistor, so that the cell has a
# device for LVS and the ring is checked as it is used. Blocks use the same
# cell for single devices, such as start-up and cascode devices, at their own size.
GUARDED_W = 1000
GUARDED_L = 500


class GuardRing(Primitive):
    template = "guard_ring.spice.j2"

    def __init__(self, kit, name, kind, width, height, w=GUARDED_W, l=GUARDED_L):
        super().__init__(kit, name)
        if kind not in KINDS:
            raise PrimitiveError(f"{name}: ring kind must be one of {KINDS}, not {kind!r}")
        if kind == "dnw" and not self.kit.has_dnwell:
            raise PrimitiveError(f"{name}: kit {self.kit.name} has no deep n-well")
        for label, value in (("width", width), ("height", height)):
            if not isinstance(value, int) or value <= 0 or not self.kit.on_grid(value):
                raise PrimitiveError(f"{name}: {label} must be a positive whole number of nm "
                                     f"on the {self.kit.grid} nm grid")
        self.kind, self.width, self.height = kind, width, height
        self.device_kind = "pmos" if kind == "n" else "nmos"
        self.check_device(self.device_kind, w, l)
        self.w, self.l = w, l
        self.body = {"p": "VSS", "n": "VDD", "dnw": "PW"}[kind]

    def ports(self):
        return ["D", "G", "S", self.body] + (["NW"] if self.kind == "dnw" else [])

    def context(self):
        return {"ring": self.kind, "body": self.body,
                "model": self.kit.device(self.device_kind).model,
                "w": self.kit.spice_length(self.w), "l": self.kit.spice_length(self.l)}

    def draw(self, cell, cache_dir):
        units = [Unit(gate="G", strips=("S", "D"))]
        try:
            build_row(cell, self.device_kind, self.w, self.l, 1, units,
                      top_nets=["G"], bottom_nets=["S", "D", self.body], rail=self.body,
                      ports=self.ports(), cache_dir=cache_dir,
                      guard_kind=self.kind, outer_size=(self.width, self.height))
        except ValueError as exc:
            raise PrimitiveError(str(exc)) from exc
