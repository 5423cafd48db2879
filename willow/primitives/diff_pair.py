# ------------------------------------------------------------------------------
# willow/primitives/diff_pair.py
# Common-centroid NMOS or PMOS differential pair
# ------------------------------------------------------------------------------

from ..layout.row import Row, Unit, build_row, build_rows
from .base import Primitive, PrimitiveError

FINGERS = 2


class DiffPair(Primitive):
    template = "diff_pair.spice.j2"

    def __init__(self, kit, name, w, l, units=2, polarity="p", rows=1, shield=False):
        super().__init__(kit, name)
        if polarity not in ("n", "p"):
            raise PrimitiveError(f"{name}: polarity must be n or p, not {polarity!r}")
        self.polarity = polarity
        self.kind = "nmos" if polarity == "n" else "pmos"
        self.check_device(self.kind, w, l)
        self.check_count(name, "units", units, minimum=2)
        if units % 2:
            raise PrimitiveError(f"{name}: an ABBA pair needs an even unit count per side, not {units}")
        self.check_count(name, "rows", rows)
        if units % rows or (units // rows) % 2:
            raise PrimitiveError(f"{name}: {units} units per side do not split into {rows} ABBA rows")
        if not isinstance(shield, bool):
            raise PrimitiveError(f"{name}: shield must be True or False, not {shield!r}")
        self.w, self.l, self.units, self.rows, self.shield = w, l, units, rows, shield
        self.rail = "VSS" if polarity == "n" else "VDD"

    def ports(self):
        return ["D1", "D2", "G1", "G2", "S", self.rail]

    def roles(self):
        """Every row is dummy, ABBA..., dummy; rows follow each other."""
        row = ["dummy"] + list("ABBA" * (self.units // self.rows // 2)) + ["dummy"]
        return row * self.rows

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
        # a shielded pair keeps its rail's track between the two drains and between
        # the two gates, for sides that must not couple (X and Z, the folded nodes)
        top_nets, bottom_nets = ["G1", "G2", rail], ["S", "D1", "D2", rail]
        if self.shield:
            top_nets, bottom_nets = ["G1", rail, "G2"], ["S", "D1", rail, "D2"]
        if self.rows == 1:
            build_row(cell, self.kind, self.w, self.l, FINGERS, units, top_nets=top_nets,
                      bottom_nets=bottom_nets, rail=rail, ports=self.ports(), cache_dir=cache_dir)
            return
        size = -(-len(units) // self.rows)
        rows = [Row(self.kind, self.w, self.l, FINGERS, tuple(units[k:k + size]), tuple(top_nets),
                    tuple(bottom_nets)) for k in range(0, len(units), size)]
        build_rows(cell, rows, rail, self.ports(), cache_dir)
