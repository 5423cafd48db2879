# ------------------------------------------------------------------------------
# willow/layout/row.py
# Rows of generator devices with track routing and a tap ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from .geometry import Rect, centered
from .probe import probe
from .rings import guard, guard_margin, tap_stack


@dataclass(frozen=True)
class Unit:
    gate: str
    strips: tuple       # net of each source/drain strip, left to right


@dataclass(frozen=True)
class Row:
    kind: str
    w: int
    l: int
    nf: int
    units: tuple
    top_nets: tuple     # gate tracks above the row, nearest first
    bottom_nets: tuple  # strip tracks below the row, nearest first


@dataclass
class Placed:
    outer: Rect                                  # guard's outer edge
    tracks: dict = field(default_factory=dict)   # net -> list of metal2 track rects
    tie: Rect = None                             # tap ring that the rail ties to
    rings: dict = field(default_factory=dict)    # other tap rings by net, outer edge


class Translated:
    """A view of a MagicCell whose drawing is moved by (dx, dy)."""

    def __init__(self, cell, dx, dy):
        self.cell, self.dx, self.dy = cell, dx, dy
        self.kit, self.name = cell.kit, cell.name

    def paint(self, layer, rect):
        self.cell.paint(layer, rect.moved(self.dx, self.dy))

    def paint_all(self, layer, rects):
        for rect in rects:
            self.paint(layer, rect)

    def via1(self, cx, cy):
        self.cell.via1(cx + self.dx, cy + self.dy)

    def via2(self, cx, cy):
        self.cell.via2(cx + self.dx, cy + self.dy)

    def device(self, kind, name, x, y, **params):
        self.cell.device(kind, name, x + self.dx, y + self.dy, **params)

    def port(self, name, layer, rect):
        self.cell.port(name, layer, rect.moved(self.dx, self.dy))


def device_params(w, l, nf):
    return {"w": f"{w / 1000:g}", "l": f"{l / 1000:g}", "nf": nf, "m": 1, "guard": 0,
            "topc": 1, "botc": 0, "full_metal": 1}


def build_row(cell, kind, w, l, nf, units, top_nets, bottom_nets, rail, ports, cache_dir,
              guard_kind=None, outer_size=None):
    """One row in its guard; returns the guard's outer box."""
    row = Row(kind, w, l, nf, tuple(units), tuple(top_nets), tuple(bottom_nets))
    return build_rows(cell, [row], rail, ports, cache_dir, guard_kind, outer_size).outer


def build_rows(cell, rows, rail, ports, cache_dir, guard_kind=None, outer_size=None,
               origin=(0, 0), name_prefix="m", taps_between=False):
    """Draw rows bottom to top inside one guard ring.

    Gates go up to each row's top tracks and strips down to its bottom tracks.
    Every net other than the rail that has more than one track is joined by a
    metal3 column at the left end. The rail's tracks tie to the guard's tap ring
    on both sides. The guard is the tap ring of the devices' well unless
    guard_kind says otherwise; outer_size (width, height) forces its outer size.
    Devices are named name_prefix plus a running number. With taps_between a
    tap strip of the guard's kind crosses the guard between every two rows, so
    that a tall stack of rows keeps its devices near a tie (SG13G2 LU.b).
    """
    kit = cell.kit
    rules = kit.rules
    dx, dy = origin
    view = Translated(cell, dx, dy) if (dx, dy) != (0, 0) else cell
    polarities = {kit.device(row.kind).polarity for row in rows}
    if len(polarities) != 1:
        raise ValueError(f"{cell.name}: rows of both polarities cannot share a guard")
    polarity = polarities.pop()
    shapes = [probe(kit, row.kind, device_params(row.w, row.l, row.nf), cache_dir) for row in rows]
    for row, shape in zip(rows, shapes):
        for unit in row.units:
            if len(unit.strips) != len(shape.terminals):
                raise ValueError(f"{cell.name}: a unit has {len(unit.strips)} strip nets, "
                                 f"the device has {len(shape.terminals)} strips")

    track = rules["track_width"] + rules["track_space"]
    clear = max(rules["track_space"], rules["m1_space"] + 100)
    half_stub = rules["stub_width"] // 2
    pad = rules["via1_m1_pad"]
    counts = {}
    for row in rows:
        for net in list(row.top_nets) + list(row.bottom_nets):
            counts[net] = counts.get(net, 0) + 1
    joined = [net for net in counts if counts[net] > 1 and net != rail]
    column_pitch = rules["column_width"] + rules["column_space"]
    row_x0 = rules["row_margin"] + len(joined) * column_pitch
    span_x0 = rules["column_space"]
    span_x1 = max(row_x0 + len(row.units) * (shape.width + rules["device_gap"]) - rules["device_gap"]
                  for row, shape in zip(rows, shapes)) + rules["row_margin"]

    # rows, bottom to top
    tracks = {}
    count = 0
    row_y0 = 0
    top_edge = 0
    strips = []
    strip_gap = rules["tap_width"] + 2 * rules["ring_to_device"]
    for index, (row, shape) in enumerate(zip(rows, shapes)):
        strip_y0 = min(t.y0 for t in shape.terminals)
        below = strip_y0 - clear - (len(row.bottom_nets) - 1) * track - rules["track_width"]
        if index > 0:
            gap = rules["track_space"]
            if taps_between:
                middle = top_edge + strip_gap // 2
                middle -= middle % kit.grid
                strips.append(middle)
                gap = strip_gap
            row_y0 = top_edge + gap - below
        pitch = shape.width + rules["device_gap"]
        placed = []
        for position, unit in enumerate(row.units):
            count += 1
            x = row_x0 + position * pitch
            view.device(row.kind, f"{name_prefix}{count}", x, row_y0, **device_params(row.w, row.l, row.nf))
            placed.append(x)

        bottom = {}
        for k, net in enumerate(row.bottom_nets):
            y1 = row_y0 + strip_y0 - clear - k * track
            bottom[net] = Rect(span_x0, y1 - rules["track_width"], span_x1, y1)
            view.paint("m2", bottom[net])
        for unit, x in zip(row.units, placed):
            for net, strip in zip(unit.strips, shape.terminals):
                strip = strip.moved(x, row_y0)
                target = bottom[net]
                view.paint("m1", Rect(strip.cx - half_stub, target.y0, strip.cx + half_stub, strip.y0 + 50))
                view.via1(strip.cx, target.cy)

            # neighbouring via pads of one net closer than the metal1 space are joined
            centres = [(net, strip.cx + x) for net, strip in zip(unit.strips, shape.terminals)]
            for (net, left), (other, right) in zip(centres, centres[1:]):
                if net == other and 0 < right - left - pad < rules["m1_space"]:
                    cy = bottom[net].cy
                    view.paint("m1", Rect(left, cy - pad // 2, right, cy + pad // 2))

        top = {}
        gate = shape.gate
        for k, net in enumerate(row.top_nets):
            y0 = row_y0 + gate.y1 + clear + k * track
            top[net] = Rect(span_x0, y0, span_x1, y0 + rules["track_width"])
            view.paint("m2", top[net])
        for unit, x in zip(row.units, placed):
            bar = gate.moved(x, row_y0)
            view.paint("m1", bar)
            target = top[unit.gate]
            view.paint("m1", Rect(bar.cx - half_stub, bar.y1 - 50, bar.cx + half_stub, target.y1))
            view.via1(bar.cx, target.cy)

        for net, rect in list(bottom.items()) + list(top.items()):
            tracks.setdefault(net, []).append(rect)
        top_edge = max(r.y1 for r in top.values())

    # joins between tracks
    for k, net in enumerate(joined):
        cx = rules["row_margin"] + k * column_pitch + rules["column_width"] // 2
        ys = [r.cy for r in tracks[net]]
        view.paint("m3", Rect(cx - rules["column_width"] // 2, min(r.y0 for r in tracks[net]),
                              cx + rules["column_width"] // 2, max(r.y1 for r in tracks[net])))
        for y in ys:
            view.via2(cx, y)

    # guard ring
    if guard_kind is None:
        guard_kind = "p" if polarity == "n" else "n"
    all_tracks = [r for rects in tracks.values() for r in rects]
    content = Rect(0, min(r.y0 for r in all_tracks), span_x1 + rules["column_space"],
                   max(r.y1 for r in all_tracks))
    margin = rules["ring_to_device"] + guard_margin(kit, guard_kind)
    outer = content.grown(margin)
    if outer_size is not None:
        width, height = outer_size
        if width < outer.width or height < outer.height:
            raise ValueError(f"{cell.name}: a guard of {width} x {height} nm cannot hold "
                             f"{outer.width} x {outer.height} nm")
        x0 = outer.cx - width // 2
        y0 = outer.cy - height // 2
        x0 -= x0 % kit.grid
        y0 -= y0 % kit.grid
        outer = Rect(x0, y0, x0 + width, y0 + height)
    if (polarity == "p") != (guard_kind == "n"):
        raise ValueError(f"{cell.name}: a {polarity}-channel row cannot sit in a {guard_kind} guard")
    tie, others = guard(view, outer, guard_kind)
    for middle in strips:
        band = Rect(outer.x0, middle - rules["tap_width"] // 2, outer.x1, middle + rules["tap_width"] // 2)
        for layer, width in tap_stack(kit, "p" if guard_kind == "p" else "n"):
            inset = (rules["tap_width"] - width) // 2
            inset -= inset % kit.grid
            view.paint(layer, Rect(band.x0 + inset, band.y0 + inset, band.x1 - inset, band.y1 - inset))
    side = rules["tap_width"] // 2
    for rail_track in tracks.get(rail, []):
        view.paint("m2", Rect(tie.x0, rail_track.y0, tie.x1, rail_track.y1))
        view.via1(tie.x0 + side, rail_track.cy)
        view.via1(tie.x1 - side, rail_track.cy)

    # port labels on the tracks and on other tap rings
    ring_labels = dict(others)
    for net in ports:
        if net in ring_labels:
            box = ring_labels[net]
            view.port(net, "m1", centered(box.cx - box.cx % kit.grid, box.y0 + side, 400,
                                          rules["tap_m1"] - 2 * kit.grid))
            continue
        if net not in tracks:
            raise ValueError(f"{cell.name}: port {net} has no track")
        t = tracks[net][0]
        view.port(net, "m2", centered(span_x1 - 600, t.cy, 400, rules["track_width"]))

    moved = {net: [r.moved(dx, dy) for r in rects] for net, rects in tracks.items()}
    # the cell keeps every track by net, so that a block can reach each of them
    owner = cell.cell if isinstance(cell, Translated) else cell
    if not hasattr(owner, "tracks"):
        owner.tracks = {}
    for net, rects in moved.items():
        owner.tracks.setdefault(net, []).extend(rects)
    rings = {net: box.moved(dx, dy) for net, box in others}
    return Placed(outer=outer.moved(dx, dy), tracks=moved, tie=tie.moved(dx, dy), rings=rings)
