# ------------------------------------------------------------------------------
# willow/primitives/resistor_array.py
# Series or parallel array of unit resistors
# ------------------------------------------------------------------------------

from ..layout.geometry import Rect, centered
from ..layout.probe import probe_resistor
from ..layout.rings import guard
from ..models import resistor_ohms, resistor_size
from .base import Primitive, PrimitiveError

ARRANGEMENTS = ("series", "parallel")
RAIL = "VSS"


def unit_params(w, l):
    return {"w": f"{w / 1000:g}", "l": f"{l / 1000:g}"}


class ResistorArray(Primitive):
    template = "resistor_array.spice.j2"

    def __init__(self, kit, name, arrangement, w, l, count):
        super().__init__(kit, name)
        if arrangement not in ARRANGEMENTS:
            raise PrimitiveError(f"{name}: arrangement must be one of {ARRANGEMENTS}, not {arrangement!r}")
        self.kind = "resistor"
        self.arrangement = arrangement
        self.check_device(self.kind, w, l)
        self.check_count(name, "count", count, minimum=2)
        if arrangement == "series" and count % 2:
            raise PrimitiveError(f"{name}: a series string with a middle tap needs an even count, not {count}")
        self.w, self.l, self.count = w, l, count
        self.companions = ()    # other (w, l) sizes whose unit values one run may share

    def ports(self):
        if self.arrangement == "series":
            return ["A", "M", "B", RAIL]
        return ["A", "B", RAIL]

    def unit_nets(self):
        """Bottom and top net of every unit, dummies included, left to right.

        A series string zigzags: each unit joins the next at the top, then at
        the bottom, so every join is a short strap between neighbours.
        """
        units = [(RAIL, RAIL)]
        if self.arrangement == "parallel":
            units += [("B", "A")] * self.count
        else:
            nodes = ["A"] + [f"n{k}" for k in range(1, self.count)] + ["B"]
            nodes[self.count // 2] = "M"
            for k in range(self.count):
                first, second = nodes[k], nodes[k + 1]
                # the string enters unit k + 1 at the bottom when k is even
                units.append((first, second) if k % 2 == 0 else (second, first))
        units.append((RAIL, RAIL))
        return units

    def unit_ohms(self):
        return resistor_ohms(self.kit, self.w, self.l, also=self.companions)

    def connections(self):
        """Nominal resistance (ohm) between each pair of terminals that the bench measures."""
        unit = self.unit_ohms()
        if self.arrangement == "parallel":
            return {("A", "B"): unit / self.count}
        half = self.count // 2
        return {("A", "M"): unit * half, ("M", "B"): unit * (self.count - half),
                ("A", "B"): unit * self.count}

    def context(self):
        return {"arrangement": self.arrangement, "count": self.count, "rail": RAIL,
                "model": self.kit.device(self.kind).model,
                "size": resistor_size(self.kit, self.w, self.l), "units": self.unit_nets(),
                "unit_ohms": self.unit_ohms(), "connections": self.connections(),
                "w_um": f"{self.w / 1000:g}", "l_um": f"{self.l / 1000:g}"}

    def pad(self, end):
        """An end's metal1, made tall enough for the metal1 minimum area."""
        height = self.kit.rules["resistor_pad"]
        if end.height >= height:
            return end
        y0 = end.cy - height // 2
        y0 -= y0 % self.kit.grid
        return Rect(end.x0, y0, end.x1, y0 + height)

    def draw(self, cell, cache_dir):
        kit = self.kit
        rules = kit.rules
        shape = probe_resistor(kit, unit_params(self.w, self.l), cache_dir)
        nets = self.unit_nets()
        pitch = shape.width + rules["resistor_gap"]
        margin = rules["ring_to_device"] + rules["tap_width"]

        # units, dummies at both ends
        ends = []
        for index in range(len(nets)):
            x = margin + index * pitch
            cell.device(self.kind, f"r{index + 1}", x, margin, **unit_params(self.w, self.l))
            ends.append(tuple(self.pad(end.moved(x, margin)) for end in shape.ends))
        content = Rect(margin, margin, margin + len(nets) * pitch - rules["resistor_gap"],
                       margin + shape.height)
        outer = content.grown(margin)
        guard(cell, outer, "p")

        # metal1 over every end, joined to its neighbour where the nets agree
        for side in (0, 1):
            for index, unit in enumerate(nets):
                cell.paint("m1", ends[index][side])
                if index + 1 < len(nets) and unit[side] != RAIL and unit[side] == nets[index + 1][side]:
                    left, right = ends[index][side], ends[index + 1][side]
                    cell.paint("m1", Rect(left.x0, left.y0, right.x1, left.y1))

        # dummies strap out to the ring on their own side
        half_tap = rules["tap_width"] // 2
        for side in (0, 1):
            first, last = ends[0][side], ends[-1][side]
            cell.paint("m1", Rect(outer.x0 + half_tap, first.y0, first.x1, first.y1))
            cell.paint("m1", Rect(last.x0, last.y0, outer.x1 - half_tap, last.y1))

        # labels: each terminal on the first end that carries it
        places = {}
        for index, unit in enumerate(nets[1:-1], start=1):
            for side in (0, 1):
                places.setdefault(unit[side], ends[index][side])
        for net in self.ports():
            if net == RAIL:
                cell.port(net, "m1", centered(outer.cx - outer.cx % kit.grid, outer.y0 + half_tap,
                                              400, rules["tap_m1"] - 2 * kit.grid))
                continue
            end = places[net]
            size = min(end.width, end.height, 300) // (2 * kit.grid) * 2 * kit.grid
            cell.port(net, "m1", centered(end.cx - end.cx % kit.grid, end.cy - end.cy % kit.grid,
                                          size, size))

    def finish_gds(self, path):
        """Add EXTBlock over the units on SG13G2, which Magic does not write."""
        if "extblock" not in (self.kit.gds or {}):
            return
        import klayout.db as kdb
        layout = kdb.Layout()
        layout.read(str(path))
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PrimitiveError(f"{self.name}: {path} has {len(tops)} top cells")
        # in a block's GDS the array is a subcell of its own name
        top = layout.cell(self.name) if layout.has_cell(self.name) else tops[0]
        unit_area = kdb.Region()
        for name in ("psd", "gatpoly"):
            index = layout.find_layer(*self.kit.gds_layer(name))
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            shapes.min_depth = 1    # the units' own shapes, not the tap ring's
            region = kdb.Region(shapes)
            unit_area += region if name == "psd" else region.sized(180)
        if unit_area.is_empty():
            raise PrimitiveError(f"{self.name}: no resistor implant in {path} to put EXTBlock over")
        block = layout.layer(*self.kit.gds_layer("extblock"))
        top.shapes(block).insert(unit_area.bbox())
        layout.write(str(path))
