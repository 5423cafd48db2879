# ------------------------------------------------------------------------------
# tests/cases/check_layouts.py
# Test layouts for the own rule checks
# ------------------------------------------------------------------------------

import klayout.db as db

from willow.kits import get_kit
from willow.layout.geometry import Rect
from willow.layout.rings import tap_ring
from willow.layout.row import Row, Unit, build_rows
from willow.layout.runner import build_cell
from willow.layout.tcl import MagicCell
from willow.primitives.diff_pair import DiffPair
from willow.primitives.guard_ring import GuardRing

# Generator cells are drawn by the real generators through Magic; the
# variants below them are klayout.db edits of those GDS files.


# ------------------------------------------------------------------------------
# Generator cells
# ------------------------------------------------------------------------------

class EditedPair(DiffPair):
    """A 1 um by 1 um diff pair whose list of unit roles is edited before it is drawn."""

    def __init__(self, kit, name, edit):
        super().__init__(kit, name, 1000, 1000, 2)
        self.edit = edit

    def roles(self):
        return self.edit(super().roles())


def abba_units(first, last):
    """Pair units A B B A between two end units."""
    units = [first]
    for role in "ABBA":
        drain = "D1" if role == "A" else "D2"
        units.append(Unit(gate="G1" if role == "A" else "G2", strips=("S", drain, "S")))
    return units + [last]


def strip_units():
    """Pair units whose first dummy has its left strip on S instead of VDD."""
    return abba_units(Unit(gate="VDD", strips=("S", "VDD", "VDD")), Unit(gate="VDD", strips=("VDD", "VDD", "VDD")))


def build_primitive(primitive, root, probe_dir):
    cell = primitive.layout(probe_dir)
    return build_cell(primitive.kit, cell, root / "run" / primitive.name,
                      root / "gds" / f"{primitive.name}.gds")


def build_drawing(kit, name, draw, root, probe_dir):
    cell = MagicCell(get_kit(kit), name)
    draw(cell, probe_dir)
    return build_cell(cell.kit, cell, root / "run" / name, root / "gds" / f"{name}.gds")


def pair(kit, name, root, probe_dir, edit=lambda roles: roles):
    return build_primitive(EditedPair(kit, name, edit), root, probe_dir)


def strip_pair(kit, name, root, probe_dir):
    def draw(cell, cache_dir):
        build_rows(cell, [Row("pmos", 1000, 1000, 2, tuple(strip_units()), ("G1", "G2", "VDD"),
                              ("S", "D1", "D2", "VDD"))], "VDD", [], cache_dir)
    return build_drawing(kit, name, draw, root, probe_dir)


def split_pair(kit, name, units, root, probe_dir):
    """A PMOS row of the given units, whose dummies and idle fingers are on VDD."""
    def draw(cell, cache_dir):
        build_rows(cell, [Row("pmos", 1000, 1000, 2, tuple(units), ("G1", "G2", "VDD"),
                              ("S", "D1", "D2", "VDD"))], "VDD", [], cache_dir)
    return build_drawing(kit, name, draw, root, probe_dir)


def half_dummy_units():
    """Pair units whose end units each hold one dummy finger and one idle finger on S."""
    return abba_units(Unit(gate="VDD", strips=("VDD", "VDD", "S")), Unit(gate="VDD", strips=("S", "VDD", "VDD")))


def half_dummies_only():
    """Two units, each a dummy finger outside and an idle finger inside."""
    return [Unit(gate="VDD", strips=("VDD", "VDD", "S")),
            Unit(gate="VDD", strips=("S", "VDD", "VDD"))]


def ring(kit, name, kind, root, probe_dir):
    return build_primitive(GuardRing(kit, name, kind, 16000, 16000), root, probe_dir)


def two_rows(kit, name, bad_row, root, probe_dir):
    """Two PMOS pair rows in one guard; bad_row (0 bottom, 1 top) lacks its right dummy."""
    def draw(cell, cache_dir):
        rows = []
        for index in range(2):
            dummy = Unit(gate="VDD", strips=("VDD", "VDD", "VDD"))
            a = Unit(gate="G1", strips=("S", "D1", "S"))
            b = Unit(gate="G2", strips=("S", "D2", "S"))
            units = [dummy, a, b, b, a] + ([] if index == bad_row else [dummy])
            rows.append(Row("pmos", 1000, 1000, 2, tuple(units), ("G1", "G2", "VDD"),
                            ("S", "D1", "D2", "VDD")))
        build_rows(cell, rows, "VDD", [], cache_dir)
    return build_drawing(kit, name, draw, root, probe_dir)


# Follower pocket: dummy, follower, dummy, as the level shifter draws it
def dummy(net):
    return Unit(gate=net, strips=(net, net, net))


FOLLOWER = Unit(gate="IN", strips=("OUT", "VDD", "OUT"))


def pocket_row(units, extra=()):
    return Row("nmos", 1000, 1000, 2, tuple(units), ("IN", "OUT") + tuple(extra),
               ("OUT", "VDD") + tuple(extra))


def pockets(name, root, probe_dir, rows, rail="OUT"):
    """Deep n-well pockets side by side, one per row, on SKY130."""
    def draw(cell, cache_dir):
        x = 0
        for index, row in enumerate(rows):
            placed = build_rows(cell, [row], rail, [], cache_dir, guard_kind="dnw",
                                origin=(x, 0), name_prefix=f"p{index}m")
            x = placed.outer.x1 + 2000
            x -= x % cell.kit.grid
    return build_drawing("sky130", name, draw, root, probe_dir)


def pocket_on_substrate(name, root, probe_dir):
    """A pocket whose ring, dummies and follower source are all on the substrate net VSS."""
    def draw(cell, cache_dir):
        row = Row("nmos", 1000, 1000, 2,
                  (dummy("VSS"), Unit(gate="IN", strips=("VSS", "VDD", "VSS")), dummy("VSS")),
                  ("IN", "VSS"), ("VSS", "VDD"))
        pocket = build_rows(cell, [row], "VSS", [], cache_dir, guard_kind="dnw")
        x = pocket.outer.x1 + 2000
        x -= x % cell.kit.grid
        substrate = build_rows(cell, [row], "VSS", [], cache_dir, origin=(x, 0), name_prefix="s")
        left, right = pocket.tracks["VSS"][0], substrate.tracks["VSS"][0]
        cell.paint("m2", Rect(left.x1 - 100, right.y0, right.x0 + 100, right.y1))
    return build_drawing("sky130", name, draw, root, probe_dir)


def pocket_in_ring(name, root, probe_dir, row):
    """A follower pocket inside a substrate p+ ring."""
    def draw(cell, cache_dir):
        placed = build_rows(cell, [row], "OUT", [], cache_dir, guard_kind="dnw")
        tap_ring(cell, placed.outer.grown(1500), "p")
    return build_drawing("sky130", name, draw, root, probe_dir)


# ------------------------------------------------------------------------------
# klayout.db edits of built cells
# ------------------------------------------------------------------------------

def flat(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    return layout, top


def layer_region(layout, top, spec):
    index = layout.find_layer(*spec)
    return db.Region(top.shapes(index)) if index is not None else db.Region()


def ring_box(kit, path, kind, index=0):
    """Bounding box (nm) of a merged p+ or n+ tap ring with a hole; index 0 is the largest."""
    kit = get_kit(kit)
    layout, top = flat(path)
    if kit.name == "sky130":
        tap = layer_region(layout, top, kit.gds_layer("tap"))
        tap &= layer_region(layout, top, kit.gds_layer("psdm" if kind == "p" else "nsdm"))
    else:
        activ = layer_region(layout, top, kit.gds_layer("activ"))
        tap = activ.not_interacting(activ & layer_region(layout, top, kit.gds_layer("gatpoly")))
        nwell = layer_region(layout, top, kit.gds_layer("nwell"))
        tap = tap - nwell if kind == "p" else tap & nwell
    rings = sorted((p for p in tap.merged().each() if p.holes()), key=lambda p: -p.area())
    box = rings[index].bbox()
    return Rect(box.left, box.bottom, box.right, box.top)


def cut(kit, source, target, box, layer_name):
    """Copy of source with box (nm) removed from one layer."""
    kit = get_kit(kit)
    layout, top = flat(source)
    index = layout.find_layer(*kit.gds_layer(layer_name))
    region = db.Region(top.shapes(index)) - db.Region(db.Box(box.x0, box.y0, box.x1, box.y1))
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    layout.write(str(target))
    return target


def tap_layer(kit):
    return "tap" if get_kit(kit).name == "sky130" else "activ"


def gap(kit, source, target, kind, left_over=0, side="left", index=0):
    """A slot of one grid step across a tap ring; left_over nm of tap stay at its outer edge."""
    kit = get_kit(kit)
    outer = ring_box(kit, source, kind, index)
    step = kit.grid
    width = kit.rules["tap_width"]
    if side == "left":
        y = outer.cy - outer.cy % step
        box = Rect(outer.x0 + left_over, y, outer.x0 + width + 100, y + step)
    else:
        x = outer.cx - outer.cx % step
        box = Rect(x, outer.y1 - width - 100, x + step, outer.y1 - left_over)
    return cut(kit, source, target, box, tap_layer(kit))


def gate_layers(kit):
    return ("poly", "diff") if get_kit(kit).name == "sky130" else ("gatpoly", "activ")


def finger_boxes(kit, layout, top, length):
    kit = get_kit(kit)
    poly_name, diff_name = gate_layers(kit)
    poly = layer_region(layout, top, kit.gds_layer(poly_name))
    diff = layer_region(layout, top, kit.gds_layer(diff_name))
    boxes = [gate.bbox() for gate in (poly & diff).each() if gate.bbox().width() == length]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def gate_boxes(kit, path, length):
    """Gates of one gate length (nm) in a cell, left to right."""
    layout, top = flat(path)
    return finger_boxes(kit, layout, top, length)


def edit_finger(kit, source, target, index, length, change):
    """Copy of source with change(poly, diffusion, gate) giving the new poly and diffusion regions.

    The gate is the index-th of the gates of that length, left to right.
    """
    kit = get_kit(kit)
    layout, top = flat(source)
    gate = db.Region(finger_boxes(kit, layout, top, length)[index])
    layers = [layout.find_layer(*kit.gds_layer(name)) for name in gate_layers(kit)]
    regions = [db.Region(top.shapes(layer)) for layer in layers]
    for layer, region in zip(layers, change(*regions, gate)):
        top.shapes(layer).clear()
        top.shapes(layer).insert(region.merged())
    layout.write(str(target))
    return target


def drop_gate(kit, source, target, index, length):
    """The poly finger of one gate removed."""
    return edit_finger(kit, source, target, index, length,
                       lambda poly, diff, gate: (poly - poly.interacting(gate), diff))


def move_gate(kit, source, target, index, length, dx):
    """The poly finger of one gate moved by dx nm."""
    def change(poly, diff, gate):
        finger = poly.interacting(gate)
        return poly - finger + finger.moved(dx, 0), diff
    return edit_finger(kit, source, target, index, length, change)


def move_unit(kit, source, target, index, length, dx):
    """The diffusion of one gate moved by dx nm with every poly finger on it."""
    def change(poly, diff, gate):
        unit = diff.interacting(gate)
        fingers = poly.interacting(unit)
        return poly - fingers + fingers.moved(dx, 0), diff - unit + unit.moved(dx, 0)
    return edit_finger(kit, source, target, index, length, change)


def shorten_gate(kit, source, target, index, length):
    """The poly finger of one gate cut back to cross only the upper half of its diffusion."""
    def change(poly, diff, gate):
        box = gate.bbox()
        below = db.Box(box.left - 100, box.bottom - 1000, box.right + 100, box.center().y)
        return poly - db.Region(below), diff
    return edit_finger(kit, source, target, index, length, change)


def drop_layer(kit, source, target, layer_name):
    kit = get_kit(kit)
    layout, top = flat(source)
    index = layout.find_layer(*kit.gds_layer(layer_name))
    if index is not None:
        layout.delete_layer(index)
    layout.write(str(target))
    return target


def side_by_side(sources, target, space=3000):
    """One top cell holding the given cells left to right."""
    layout = db.Layout()
    top = layout.create_cell("TOP")
    x = 0
    for source in sources:
        part = db.Layout()
        part.read(str(source))
        child = layout.create_cell(part.top_cell().name)
        child.copy_tree(part.top_cell())
        box = child.bbox()
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x - box.left, 0)))
        x += box.width() + space
    layout.write(str(target))
    return target


def only_layer(kit, target, layer_name):
    """A GDS whose one top cell has a box on one layer only."""
    layout = db.Layout()
    top = layout.create_cell("ONLY")
    top.shapes(layout.layer(*get_kit(kit).gds_layer(layer_name))).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(target))
    return target


def two_tops(source, target):
    layout = db.Layout()
    layout.read(str(source))
    layout.create_cell("SECOND").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(target))
    return target


def no_cell(target):
    db.Layout().write(str(target))
    return target
