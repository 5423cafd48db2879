# ------------------------------------------------------------------------------
# willow/layout/row.py
# One row of generator devices with track routing and a tap ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .geometry import Rect, centered
from .probe import probe
from .rings import guard, guard_margin


@dataclass(frozen=True)
class Unit:
    gate: str
    strips: tuple       # net of each source/drain strip, left to right


def device_params(w, l, nf):
    return {"w": f"{w / 1000:g}", "l": f"{l / 1000:g}", "nf": nf, "m": 1, "guard": 0,
            "topc": 1, "botc": 0, "full_metal": 1}


def build_row(cell, kind, w, l, nf, units, top_nets, bottom_nets, rail, ports, cache_dir,
              guard_kind=None, outer_size=None):
    """Draw units left to right, gates up to top_nets tracks, strips down to bottom_nets.

    Every net in both track lists is joined by a metal3 column at the left end.
    The rail net is tied to the guard's tap ring on both sides. The guard is the tap
    ring of the device's well unless guard_kind says otherwise; outer_size (width,
    height) forces its outer size. Returns the guard's outer box.
    """
    kit = cell.kit
    rules = kit.rules
    polarity = kit.device(kind).polarity
    shape = probe(kit, kind, device_params(w, l, nf), cache_dir)
    for unit in units:
        if len(unit.strips) != len(shape.terminals):
            raise ValueError(f"{cell.name}: a unit has {len(unit.strips)} strip nets, "
                             f"the device has {len(shape.terminals)} strips")

    # devices
    pitch = shape.width + rules["device_gap"]
    joined = [net for net in top_nets if net in bottom_nets and net != rail]
    column_pitch = rules["column_width"] + rules["column_space"]
    row_x0 = rules["row_margin"] + len(joined) * column_pitch
    row_y0 = 0
    placed = []
    for index, unit in enumerate(units):
        x = row_x0 + index * pitch
        cell.device(kind, f"m{index + 1}", x, row_y0, **device_params(w, l, nf))
        placed.append(x)

    track = rules["track_width"] + rules["track_space"]
    clear = max(rules["track_space"], rules["m1_space"] + 100)
    half_stub = rules["stub_width"] // 2
    row_x1 = placed[-1] + shape.width
    span_x0 = rules["column_space"]
    span_x1 = row_x1 + rules["row_margin"]

    # bottom tracks
    strip_y0 = min(t.y0 for t in shape.terminals)
    bottom = {}
    for k, net in enumerate(bottom_nets):
        y1 = row_y0 + strip_y0 - clear - k * track
        bottom[net] = Rect(span_x0, y1 - rules["track_width"], span_x1, y1)
        cell.paint("m2", bottom[net])
    for unit, x in zip(units, placed):
        for net, strip in zip(unit.strips, shape.terminals):
            strip = strip.moved(x, row_y0)
            target = bottom[net]
            cell.paint("m1", Rect(strip.cx - half_stub, target.y0, strip.cx + half_stub, strip.y0 + 50))
            cell.via1(strip.cx, target.cy)

    # top tracks
    top = {}
    gate = shape.gate
    for k, net in enumerate(top_nets):
        y0 = row_y0 + gate.y1 + clear + k * track
        top[net] = Rect(span_x0, y0, span_x1, y0 + rules["track_width"])
        cell.paint("m2", top[net])
    for unit, x in zip(units, placed):
        bar = gate.moved(x, row_y0)
        cell.paint("m1", bar)
        target = top[unit.gate]
        cell.paint("m1", Rect(bar.cx - half_stub, bar.y1 - 50, bar.cx + half_stub, target.y1))
        cell.via1(bar.cx, target.cy)

    # joins between top and bottom tracks
    for k, net in enumerate(joined):
        cx = rules["row_margin"] + k * column_pitch + rules["column_width"] // 2
        cell.paint("m3", Rect(cx - rules["column_width"] // 2, bottom[net].y0,
                              cx + rules["column_width"] // 2, top[net].y1))
        cell.via2(cx, bottom[net].cy)
        cell.via2(cx, top[net].cy)

    # guard ring
    if guard_kind is None:
        guard_kind = "p" if polarity == "n" else "n"
    content = Rect(0, min(r.y0 for r in bottom.values()), span_x1 + rules["column_space"],
                   max(r.y1 for r in top.values()))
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
        raise ValueError(f"{cell.name}: a {kind} row cannot sit in a {guard_kind} guard")
    tie, others = guard(cell, outer, guard_kind)
    side = rules["tap_width"] // 2
    for tracks in (top, bottom):
        if rail in tracks:
            rail_track = tracks[rail]
            cell.paint("m2", Rect(tie.x0, rail_track.y0, tie.x1, rail_track.y1))
            cell.via1(tie.x0 + side, rail_track.cy)
            cell.via1(tie.x1 - side, rail_track.cy)

    # port labels on the tracks and on other tap rings
    ring_labels = dict(others)
    for net in ports:
        if net in ring_labels:
            box = ring_labels[net]
            cell.port(net, "m1", centered(box.cx - box.cx % kit.grid, box.y0 + side, 400,
                                          rules["tap_m1"] - 2 * kit.grid))
            continue
        tracks = [t for t in (bottom.get(net), top.get(net)) if t is not None]
        if not tracks:
            raise ValueError(f"{cell.name}: port {net} has no track")
        t = tracks[0]
        cell.port(net, "m2", centered(span_x1 - 600, t.cy, 400, rules["track_width"]))
    return outer
