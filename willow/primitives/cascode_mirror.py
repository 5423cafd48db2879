# ------------------------------------------------------------------------------
# willow/primitives/cascode_mirror.py
# Low-voltage NMOS or PMOS 1:N cascode mirror
# ------------------------------------------------------------------------------

from ..layout.row import Row, Unit, build_rows
from .base import Primitive, PrimitiveError
from .mirror import Mirror

FINGERS = 2

# nets between the mirror devices and their cascodes
MIDDLE = {"ref": "MID_REF", "out": "MID_OUT"}


class CascodeMirror(Primitive):
    """Mirror row below, cascode row above, with the same W and unit pattern.

    cascode_l (default l) lets the cascode row be shorter than the mirror row.
    The headroom of a low-voltage cascode is the mirror device's gate-source
    voltage, and it must hold both saturation voltages; on SG13G2 the PMOS
    rows have a window at every corner only with a long mirror device and a
    short cascode (see willow.benches).
    """

    template = "cascode_mirror.spice.j2"

    def __init__(self, kit, name, polarity, w, l, ratio, units=1, cascode_l=None):
        super().__init__(kit, name)
        if polarity not in ("n", "p"):
            raise PrimitiveError(f"{name}: polarity must be n or p, not {polarity!r}")
        self.polarity = polarity
        self.kind = "nmos" if polarity == "n" else "pmos"
        cascode_l = l if cascode_l is None else cascode_l
        self.check_device(self.kind, w, l)
        self.check_device(self.kind, w, cascode_l)
        self.check_count(name, "ratio", ratio)
        self.check_count(name, "units", units)
        self.w, self.l, self.ratio, self.units = w, l, ratio, units
        self.cascode_l = cascode_l
        self.rail = "VSS" if polarity == "n" else "VDD"

    def ports(self):
        return ["IN", "OUT", "VB", self.rail]

    roles = Mirror.roles

    def context(self):
        return {"polarity": self.polarity, "ratio": self.ratio, "middle": MIDDLE,
                "cascode_l": self.kit.spice_length(self.cascode_l), **self.row_context(FINGERS)}

    def rows(self):
        rail = self.rail
        mirror, cascode = [], []
        for role in self.roles():
            if role == "dummy":
                mirror.append(Unit(gate=rail, strips=(rail, rail, rail)))
                cascode.append(Unit(gate=rail, strips=(rail, rail, rail)))
                continue
            middle = MIDDLE[role]
            drain = "IN" if role == "ref" else "OUT"
            mirror.append(Unit(gate="IN", strips=(rail, middle, rail)))
            cascode.append(Unit(gate="VB", strips=(middle, drain, middle)))
        return [
            Row(self.kind, self.w, self.l, FINGERS, tuple(mirror),
                top_nets=("IN", rail), bottom_nets=(rail, "MID_REF", "MID_OUT")),
            Row(self.kind, self.w, self.cascode_l, FINGERS, tuple(cascode),
                top_nets=("VB", rail), bottom_nets=("MID_REF", "MID_OUT", "IN", "OUT", rail)),
        ]

    def draw(self, cell, cache_dir):
        build_rows(cell, self.rows(), self.rail, self.ports(), cache_dir)
