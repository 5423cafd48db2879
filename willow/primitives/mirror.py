# ------------------------------------------------------------------------------
# willow/primitives/mirror.py
# Simple NMOS or PMOS 1:N current mirror
# ------------------------------------------------------------------------------

from ..layout.row import Unit, build_row
from .base import Primitive, PrimitiveError

FINGERS = 2


class Mirror(Primitive):
    template = "mirror.spice.j2"

    def __init__(self, kit, name, polarity, w, l, ratio, units=1, degenerated=False):
        super().__init__(kit, name)
        if polarity not in ("n", "p"):
            raise PrimitiveError(f"{name}: polarity must be n or p, not {polarity!r}")
        self.polarity = polarity
        self.kind = "nmos" if polarity == "n" else "pmos"
        self.check_device(self.kind, w, l)
        self.check_count(name, "ratio", ratio)
        self.check_count(name, "units", units)
        self.w, self.l, self.ratio, self.units = w, l, ratio, units
        self.rail = "VSS" if polarity == "n" else "VDD"
        if not isinstance(degenerated, bool):
            raise PrimitiveError(f"{name}: degenerated must be True or False, not {degenerated!r}")
        self.degenerated = degenerated

    def ports(self):
        return ["IN", "OUT"] + (["S"] if self.degenerated else []) + [self.rail]

    def out_source(self):
        """Net of the output units' sources: S, where a resistor degenerates them, or the rail."""
        return "S" if self.degenerated else self.rail

    def roles(self):
        """Dummy, half the outputs, the reference units, the other outputs, dummy."""
        outputs = self.ratio * self.units
        left = outputs // 2
        return ["dummy"] + ["out"] * left + ["ref"] * self.units + ["out"] * (outputs - left) + ["dummy"]

    def context(self):
        return {"polarity": self.polarity, "ratio": self.ratio, "out_source": self.out_source(),
                **self.row_context(FINGERS)}

    def draw(self, cell, cache_dir):
        rail = self.rail
        units = []
        for role in self.roles():
            drain = {"ref": "IN", "out": "OUT", "dummy": rail}[role]
            gate = rail if role == "dummy" else "IN"
            source = self.out_source() if role == "out" else rail
            units.append(Unit(gate=gate, strips=(source, drain, source)))
        bottom = [rail, "IN", "OUT"] + (["S"] if self.degenerated else [])
        build_row(cell, self.kind, self.w, self.l, FINGERS, units,
                  top_nets=["IN", rail], bottom_nets=bottom,
                  rail=rail, ports=self.ports(), cache_dir=cache_dir)
