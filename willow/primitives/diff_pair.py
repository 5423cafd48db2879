# ------------------------------------------------------------------------------
# willow/primitives/diff_pair.py
# Common-centroid NMOS or PMOS differential pair
# ------------------------------------------------------------------------------

from ..layout.row import Unit, build_row
from .base import Primitive, PrimitiveError

FINGERS = 2


class DiffPair(Primitive):
    template = "diff_pair.spice.j2"

    def __init__(self, kit, name, w, l, units=2, polarity="p"):
        super().__init__(kit, name)
        if polarity not in ("n", "p"):
            raise PrimitiveError(f"{name}: polarity must be n or p, not {polarity!r}")
        self.polarity = polarity
        self.kind = "nmos" if polarity == "n" else "pmos"
        self.check_device(self.kind, w, l)
        self.check_count(name, "units", units, minimum=2)
        if units % 2:
            raise PrimitiveError(f"{name}: an ABBA pair needs an even unit count per side, not {units}")
        self.w, self.l, self.units = w, l, units
        self.rail = "VSS" if polarity == "n" else "VDD"

    def ports(self):
        return ["D1", "D2", "G1", "G2", "S", self.rail]

    def roles(self):
        return ["dummy"] + list("ABBA" * (self.units // 2)) + ["dummy"]

    def context(self):
        pattern = "".join(role for role in self.roles() if role != "dummy")
        return {"pattern": pattern, "polarity": self.polarity, **self.row_context(FINGERS)}

    def draw(self, cell, cache_dir):
        rail = self.rail
        units = []
        for role in self.roles():
            if role == "dummy":
                units.append(Unit(gate=rail, strips=(rail, rail, rail)))
            else:
                drain = "D1" if role == "A" else "D2"
                units.append(Unit(gate="G1" if role == "A" else "G2", strips=("S", drain, "S")))
        build_row(cell, self.kind, self.w, self.l, FINGERS, units,
                  top_nets=["G1", "G2", rail], bottom_nets=["S", "D1", "D2", rail],
                  rail=rail, ports=self.ports(), cache_dir=cache_dir)
