# ------------------------------------------------------------------------------
# willow/blocks/layout.py
# Placement and channel routing of ccii_top
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..layout.geometry import Rect, bounding, centered
from ..layout.rings import tap_ring
from ..layout.runner import run_magic, MagicError
from ..layout.tcl import MagicCell, um, via_array_widths
from .conveyor import BlockError, Conveyor

TOP = "ccii_top"
LAYOUT_KITS = ("sg13g2",)
PINS = ("VDD", "VSS", "Y", "X", "Z")
# pin risers leftmost, with a rail between X and each other signal
RISER_ORDER = ("VSS", "X", "VDD", "Z", "Y")

# floorplan rows, bottom to top, each the conveyor's cells and then the
# reference's; None leaves the slot for a steering branch beside the shifted
# pair, whose followers sit above it and whose floor followers beside the slot
FLOORPLAN = (
    (("xcore.xcy", "xcore.xcx", "xcore.xon", "xcore.xsink"),
     ("xref.xmn",)),
    (("xcore.xtop", "xcore.xrc", "xcore.xpc", "xcore.xps", None, "xcore.xfl"),
     ("xref.xmp", "xref.xfeed", "xref.xfd", "xref.xsu", "xref.xfs", "xref.xdn", "xref.xss", "xref.xsi")),
    (("xcore.xop", "xcore.xcc", "xcore.xtail", "xcore.xls"),
     ("xref.xrs", "xref.xrbn")),
)
STEERING_SLOT = 30000
REFERENCE_GAP = 6000     # conveyor cells to the reference's guard ring

# via cuts across the straps that carry branch currents or set matched ones:
# the rails, X and Z, the bias lines and the pair sources; a strap is as wide as
# its via array and its pads
CUTS = {"VDD": 3, "VSS": 3, "X": 2, "Z": 2, "bp": 2, "bn": 2, "xcore_sc": 2, "xcore_ss": 2}

# the rails' channel tracks and risers are wider than their via arrays, so that
# the mirrors' sources across the block sit within a millivolt of each other
RAILS = {"VDD": 3000, "VSS": 3000}

# a rail track of a cell longer than this gets one more drop for each such length
DROP_SPAN = 25000
MAX_DROPS = 4

CELL_GAP = 3000
ROW_MARGIN = 1000        # cell edge to the first track of a channel
DROP_PITCH = 900         # metal3 drops and risers
EDGE = 2000              # layout edge beyond cells, risers and tracks


class LayoutError(BlockError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str          # flat name, "xcore.xpc"
    cell: str
    nets: dict         # port -> flat net


def subcircuits(text):
    """Subcircuit name -> (ports, [(instance, nets, cell)]) of a SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            words = [w for w in words if "=" not in w]
            found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def flat_net(prefix, net):
    return f"{prefix}_{net.lower()}" if prefix else net


def instances(conveyor):
    """Primitive instances of ccii_top with their flat nets, by flat name."""
    circuits = subcircuits(conveyor.spice())
    primitives = {cell.name: cell for cell in conveyor.cells.values()}
    top_ports, top_instances = circuits[TOP]
    out = {}
    for name, nets, block in top_instances:
        ports, inner = circuits[block]
        if len(ports) != len(nets):
            raise LayoutError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {block}")
        outer = dict(zip(ports, nets))
        prefix = name.lower()
        for child, child_nets, cell in inner:
            if cell not in primitives:
                raise LayoutError(f"{name}.{child}: {cell} is no primitive of the parameter file")
            cell_ports = primitives[cell].ports()
            if len(cell_ports) != len(child_nets):
                raise LayoutError(f"{name}.{child}: {len(child_nets)} nets for the ports {cell_ports}")
            flat = [outer.get(net, flat_net(prefix, net)) for net in child_nets]
            flat = [net if net in top_ports else net.lower() if net in outer.values() else net
                    for net in flat]
            full = f"{prefix}.{child.lower()}"
            out[full] = Instance(full, cell, dict(zip(cell_ports, flat)))
    return out


# ------------------------------------------------------------------------------
# Cells and pins
# ------------------------------------------------------------------------------

@dataclass
class Drawn:
    cell: MagicCell
    box: Rect                      # bounding box in the cell's own coordinates
    pins: dict                     # port -> (layer, shape)
    labels: dict                   # port -> label box
    metal3: list                   # the cell's own metal3
    tracks: dict                   # port -> every metal2 track of its net


def drawn(primitive, cache_dir):
    cell = primitive.layout(cache_dir)
    box = bounding(rect for _, rect in cell.shapes)
    pins, labels = {}, {}
    for name, layer, label in cell.ports:
        labels[name] = label
        shapes = [rect for kind, rect in cell.shapes if kind == layer and rect.touches(label)
                  and rect.x0 <= label.cx <= rect.x1 and rect.y0 <= label.cy <= rect.y1]
        if not shapes:
            raise LayoutError(f"{cell.name}: port {name} lies on no {layer} shape")
        pins[name] = (layer, max(shapes, key=lambda r: r.width * r.height))
    metal3 = [rect for kind, rect in cell.shapes if kind == "m3"]
    tracks = {port: getattr(cell, "tracks", {}).get(port, []) for port in pins}
    return Drawn(cell, box, pins, labels, metal3, tracks)


@dataclass
class Pin:
    net: str
    instance: str
    port: str
    layer: str
    shape: Rect          # placed
    cell_box: Rect       # placed
    row: int
    target: int = None   # preferred x of the drop
    cuts: int = 1        # via cuts across the drop
    choices: tuple = ()
    channel: int = None
    x: int = None
    y: int = None        # where the drop meets the pin


@dataclass
class Channel:
    y0: int = 0
    y1: int = 0
    used: list = field(default_factory=list)       # (x0, x1) of metal3 crossing the channel
    nets: dict = field(default_factory=dict)       # net -> [x, ...] of drops and risers
    tracks: dict = field(default_factory=dict)     # net -> Rect


# nets whose tracks must not lie side by side in a channel: the two sides of
# the folded stage, of the shifted pair's gates, and the outputs
APART = ({"xcore_fx", "xcore_fy"}, {"xcore_xs", "xcore_ys"}, {"X", "Z"}, {"X", "Y"})


def track_order(kit, nets):
    """Wide tracks first, then by name, with no pair of APART next to each other."""
    order = sorted(nets, key=lambda n: (-width_of(kit, n), n))
    for _ in range(len(order)):
        clash = next((k for k in range(len(order) - 1) if {order[k], order[k + 1]} in APART), None)
        if clash is None:
            break
        moved = order.pop(clash + 1)
        spots = [k for k in range(len(order) + 1)
                 if not any({moved, order[j]} in APART for j in (k - 1, k) if 0 <= j < len(order))]
        order.insert(spots[-1] if spots else len(order), moved)
    return order


def cuts_of(net):
    return CUTS.get(net, 1)


def strap_width(kit, cuts):
    """A metal3 strap or drop as wide as a line of metal2-metal3 cuts and its pads, at least a track."""
    return max(kit.rules["track_width"], via_array_widths(kit, 2, cuts)[1])


def width_of(kit, net):
    """Strap width of channel tracks and risers: the rails' own, else that of the net's cuts."""
    return RAILS[net] if net in RAILS else strap_width(kit, cuts_of(net))


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

class TopLayout:
    def __init__(self, kit, params=None, floorplan=None):
        self.conveyor = Conveyor(kit, params)
        self.kit = self.conveyor.kit
        self.instances = instances(self.conveyor)
        floorplan = floorplan or FLOORPLAN
        placed = [name for row in floorplan for part in row for name in part if name]
        missing = sorted(set(self.instances) - set(placed))
        extra = sorted(set(placed) - set(self.instances))
        if missing or extra:
            raise LayoutError(f"floorplan lacks {missing} and names unknown {extra}")
        self.floorplan = floorplan

    def draw(self, cache_dir):
        kit = self.kit
        rules = kit.rules
        self.cells = {}
        for primitive in self.conveyor.cells.values():
            if primitive.name not in self.cells:
                self.cells[primitive.name] = drawn(primitive, Path(cache_dir))
        self.top = MagicCell(kit, TOP)

        nets = sorted({net for inst in self.instances.values() for net in inst.nets.values()})
        self.place(nets)
        self.assign()
        self.size_channels()
        self.route()
        return self.top

    # placement ----------------------------------------------------------------

    def place(self, nets):
        multi = self.channel_nets_estimate()
        self.risers = {}
        x = EDGE
        for net in sorted(multi, key=lambda n: (RISER_ORDER.index(n) if n in RISER_ORDER else len(RISER_ORDER), n)):
            half = width_of(self.kit, net) // 2
            x += half
            self.risers[net] = x
            x += half + DROP_PITCH - 400
        self.cells_x0 = x + CELL_GAP
        self.origin = {}
        self.row_heights = []

        def lay(names, x):
            height = 0
            for name in names:
                if name is None:
                    x += STEERING_SLOT
                    continue
                box = self.cells[self.instances[name].cell].box
                self.origin[name] = (x - box.x0, -box.y0)      # row y added later
                x += box.width + CELL_GAP
                height = max(height, box.height)
            return x - CELL_GAP, height

        ends = [lay(core, self.cells_x0) for core, _ in self.floorplan]
        self.reference_x0 = max(end for end, _ in ends) + REFERENCE_GAP
        start = self.reference_x0 + REFERENCE_GAP
        for (core, reference), (_, height) in zip(self.floorplan, ends):
            end, tall = lay(reference, start)
            self.row_heights.append(max(height, tall))
            self.reference_x1 = max(getattr(self, "reference_x1", 0), end + REFERENCE_GAP)

    def channel_nets_estimate(self):
        """Nets that need a riser: every net, since a net's channels are known only later."""
        return sorted({net for inst in self.instances.values() for net in inst.nets.values()})

    def placed_box(self, name, dy):
        box = self.cells[self.instances[name].cell].box
        ox, oy = self.origin[name]
        return box.moved(ox, oy + dy)

    def assign(self):
        """Pins to channels: per net the fewest channels that reach all its pins.

        A drop can run up or down through its own cell on metal3, so each pin
        reaches the channel above and the one below its row. The MiM plates are
        taken down, and TB joins TA on TopMetal1.
        """
        self.pins = []
        for row_index, (core, reference) in enumerate(self.floorplan):
            for name in core + reference:
                if name is None:
                    continue
                inst = self.instances[name]
                cell = self.cells[inst.cell]
                ox, oy = self.origin[name]
                box = cell.box.moved(ox, oy)
                for port, (layer, shape) in cell.pins.items():
                    if layer == "tm1" and port != "TA":
                        continue
                    net = inst.nets[port]
                    shapes = [shape.moved(ox, oy)]
                    if net in RAILS and layer == "m2":
                        shapes += [track.moved(ox, oy) for track in cell.tracks[port] if track != shape]
                    for placed in shapes:
                        self.pins += self.rail_pins(net, name, port, layer, placed, box, row_index)
                    if layer in ("tm1", "m5"):
                        self.pins[-1].shape = cell.labels[port].moved(ox, oy) if layer == "m5" else shapes[0]
                        self.pins[-1].choices = (row_index,)

        by_net = {}
        for pin in self.pins:
            by_net.setdefault(pin.net, []).append(pin)
        for net, pins in by_net.items():
            open_pins = list(pins)
            chosen = []
            while open_pins:
                counts = {}
                for pin in open_pins:
                    for rank, channel in enumerate(pin.choices):
                        hits, near = counts.get(channel, (0, 0))
                        counts[channel] = (hits + 1, near + (rank == 0))
                best = max(counts, key=lambda c: (counts[c], -c))
                chosen.append(best)
                open_pins = [pin for pin in open_pins if best not in pin.choices]
            for pin in pins:
                pin.channel = next(c for c in pin.choices if c in chosen)
                # the rails run in every channel, so each rail pin takes the nearer one
                if net in RAILS:
                    pin.channel = pin.choices[0]

    @staticmethod
    def rail_pins(net, name, port, layer, shape, box, row):
        """One pin, or several along a long rail track, each reaching up or down."""
        drops = 1
        if net in RAILS and layer == "m2":
            drops = min(MAX_DROPS, 1 + shape.width // DROP_SPAN)
        up = shape.cy - box.y0 > box.y1 - shape.cy
        pins = []
        for k in range(drops):
            pin = Pin(net, name, port, layer, shape, box, row)
            pin.target = shape.x1 - (2 * k + 1) * shape.width // (2 * drops)
            pin.choices = (row + 1, row) if up else (row, row + 1)
            pins.append(pin)
        return pins

    def size_channels(self):
        """Channel heights from the nets crossing each, and every row's height."""
        count = len(self.floorplan) + 1
        per_channel = [set() for _ in range(count)]
        for pin in self.pins:
            per_channel[pin.channel].add(pin.net)
        self.net_channels = {}
        for index, nets in enumerate(per_channel):
            for net in nets:
                self.net_channels.setdefault(net, set()).add(index)
        for net in PINS:
            self.net_channels.setdefault(net, set())
        self.channels = []
        y = EDGE
        self.row_y = []
        for index in range(count):
            channel = Channel()
            channel.y0 = y
            y += ROW_MARGIN
            for net in track_order(self.kit, per_channel[index]):
                w = width_of(self.kit, net)
                channel.tracks[net] = Rect(0, y, 0, y + w)
                y += w + 400
            y += ROW_MARGIN - 400
            channel.y1 = y
            self.channels.append(channel)
            if index < len(self.floorplan):
                self.row_y.append(y)
                y += self.row_heights[index]
        self.height = y + EDGE
        for name in self.origin:
            ox, oy = self.origin[name]
            row = next(i for i, (core, reference) in enumerate(self.floorplan) if name in core + reference)
            self.origin[name] = (ox, oy + self.row_y[row])
        for pin in self.pins:
            dy = self.row_y[pin.row]
            pin.shape = pin.shape.moved(0, dy)
            pin.cell_box = pin.cell_box.moved(0, dy)

    # routing ------------------------------------------------------------------

    def route(self):
        kit = self.kit
        top = self.top
        rules = kit.rules

        for name in self.origin:
            ox, oy = self.origin[name]
            top.lines.append(f"box {um(ox)} {um(oy)} {um(ox)} {um(oy)}")
            top.lines.append(f"getcell {self.instances[name].cell} child 0 0 parent {um(ox)} {um(oy)}")
            top.lines.append(f"identify {name.replace('.', '_')}")

        # drops, cell by cell, each at its own x clear of other metal3
        self.metal3 = []
        for name in self.origin:
            ox, oy = self.origin[name]
            self.metal3 += [(None, r.moved(ox, oy)) for r in self.cells[self.instances[name].cell].metal3]
        for pin in sorted(self.pins, key=lambda p: (p.layer not in ("m5", "tm1"), p.shape.width)):
            channel = self.channels[pin.channel]
            pin.x = self.drop_x(pin)
            channel.nets.setdefault(pin.net, []).append(pin.x)
            self.draw_drop(pin)

        # risers join a net's channels at the left and carry the pins to the edges
        width = max(self.risers.values()) + EDGE
        for pin in self.pins:
            width = max(width, pin.cell_box.x1 + EDGE)
        self.width = width
        # the reference's guard ring, tied to every VSS track that crosses its left side
        tap = rules["tap_width"]
        self.reference_ring = Rect(self.reference_x0, self.channels[0].y0 + 200,
                                   self.reference_x1, self.channels[-1].y1 - 200)
        tap_ring(top, self.reference_ring, "p")
        tie_x = self.reference_x0 + tap // 2

        for net, channels in sorted(self.net_channels.items()):
            riser = len(channels) > 1 or net in PINS
            for index in channels:
                xs = self.channels[index].nets[net]
                if riser:
                    xs = xs + [self.risers[net]]
                if net == "VSS":
                    xs = xs + [tie_x]
                    top.via_array(1, tie_x, self.channels[index].tracks[net].cy, 1, cuts_of(net))
                track = self.channels[index].tracks[net]
                rect = Rect(min(xs) - 300, track.y0, max(xs) + 300, track.y1)
                self.channels[index].tracks[net] = rect
                top.paint("m2", rect)
            if not riser:
                continue
            x = self.risers[net]
            half = width_of(self.kit, net) // 2
            ys = [self.channels[i].tracks[net].cy for i in channels]
            if net in PINS:
                edge = 0 if net == "VSS" else self.height
                ys.append(edge)
            y0, y1 = min(ys), max(ys)
            top.paint("m3", Rect(x - half, y0 - (0 if y0 == 0 else half), x + half,
                                 y1 + (0 if y1 == self.height else half)))
            for i in channels:
                top.via_array(2, x, self.channels[i].tracks[net].cy, cuts_of(net), cuts_of(net))
            if net in PINS:
                top.port(net, "m3", Rect(x - half, edge - 500 if edge else 0, x + half,
                                         edge if edge else 500))
        self.label_nets()

    def drop_width(self, pin):
        return strap_width(self.kit, pin.cuts)

    def drop_span(self, pin, x):
        track = self.channels[pin.channel].tracks[pin.net]
        y = pin.shape.cy
        if pin.layer == "tm1":
            y = pin.cell_box.y0 - 1500
        half = self.drop_width(pin) // 2
        return Rect(x - half, min(y, track.cy) - 400, x + half, max(y, track.cy) + 400)

    def drop_x(self, pin):
        """x of the drop, with as many of the net's cuts as find a free column."""
        for cuts in range(cuts_of(pin.net) if pin.layer == "m2" else 1, 0, -1):
            pin.cuts = cuts
            x = self.free_column(pin)
            if x is not None:
                return x
        raise LayoutError(f"{pin.instance}.{pin.port}: no free column for a drop to channel {pin.channel}")

    def free_column(self, pin):
        shape = pin.shape
        half = self.drop_width(pin) // 2
        lo, hi = shape.x0 + half + 100, shape.x1 - half - 100
        if pin.layer in ("m5", "tm1") or (pin.layer == "m1" and shape.width < 800):
            lo = hi = shape.cx - shape.cx % 5
        if hi < lo:
            lo = hi = shape.cx - shape.cx % 5
        target = min(max(pin.target if pin.target is not None else hi, lo), hi)
        candidates = sorted(range(lo - lo % 5, hi + 1, 100), key=lambda x: (abs(x - target), x)) or [lo]
        shared = [other.cx for net, other in self.metal3
                  if net == pin.net and other.width == 2 * half and lo <= other.cx <= hi]
        candidates = shared + candidates
        # a pin may jog out of its cell on metal2 to a free column beside it
        if pin.layer in ("m1", "m2"):
            candidates = list(candidates) + [pin.cell_box.x1 + half + 300, pin.cell_box.x0 - half - 300]
        for x in candidates:
            x -= x % 5
            span = self.drop_span(pin, x)
            clear = span.grown(300)
            # drops of one net may share a column exactly, never half overlap
            if not any(clear.overlaps(other) and not (net == pin.net and (other.x0, other.x1) == (span.x0, span.x1))
                       for net, other in self.metal3):
                self.metal3.append((pin.net, span))
                return x
        return None

    def draw_drop(self, pin):
        top = self.top
        track = self.channels[pin.channel].tracks[pin.net]
        x = pin.x
        y = pin.shape.cy - pin.shape.cy % 5
        cuts = pin.cuts
        if pin.layer == "m1" and pin.shape.x0 <= x <= pin.shape.x1:
            top.via1(x, y)
            top.via2(x, y)
        elif pin.layer == "m1":
            pad = pin.shape.cx - pin.shape.cx % 5
            top.via1(pad, y)
            top.paint("m2", Rect(min(x, pad) - 200, y - 200, max(x, pad) + 200, y + 200))
            top.via2(x, y)
        elif pin.layer == "m2":
            if not pin.shape.x0 <= x <= pin.shape.x1:
                end = pin.shape.x1 if x > pin.shape.x1 else pin.shape.x0
                top.paint("m2", Rect(min(x, end), pin.shape.y0, max(x, end), pin.shape.y1))
            top.via_array(2, x, y, cuts)
        elif pin.layer == "m5":
            top.via4(x, y)
            top.via3(x, y)
        elif pin.layer == "tm1":
            y = self.plate_strap(pin)
        else:
            raise LayoutError(f"{pin.instance}.{pin.port}: no way down from {pin.layer}")
        ty = track.cy
        half = self.drop_width(pin) // 2
        top.paint("m3", Rect(x - half, min(y, ty) - 200, x + half, max(y, ty) + 200))
        top.via_array(2, x, ty, cuts, min(cuts, cuts_of(pin.net)))

    def plate_strap(self, pin):
        """TopMetal1 from both top-plate spines down below the array, then a stack to metal3."""
        top = self.top
        rules = self.kit.rules
        cell = self.cells[self.instances[pin.instance].cell]
        ox, oy = self.origin[pin.instance]
        spines = [shape.moved(ox, oy) for layer, shape in cell.pins.values() if layer == "tm1"]
        half = rules["via5_tm1_pad"] // 2
        y = pin.cell_box.y0 - 1500
        for spine in spines:
            top.paint("tm1", Rect(spine.x0, y - half, spine.x1, spine.y1))
        top.paint("tm1", Rect(min(s.x0 for s in spines), y - half, max(s.x1 for s in spines), y + half))
        x = pin.x
        top.paint("tm1", centered(x, y, rules["via5_tm1_pad"], rules["via5_tm1_pad"]))
        top.paint("m5", centered(x, y, rules["via5_m5_pad"], rules["via5_m5_pad"]))
        top.paint("via5", centered(x, y, rules["via5_size"], rules["via5_size"]))
        top.via4(x, y)
        top.via3(x, y)
        return y

    def label_nets(self):
        for net, channels in sorted(self.net_channels.items()):
            if net in PINS or not channels:
                continue
            track = self.channels[min(channels)].tracks[net]
            self.top.lines.append(f"box {um(track.x0)} {um(track.y0)} {um(track.x0 + 400)} {um(track.y1)}")
            self.top.lines.append(f"label {net} FreeSans 0.2um 0 0 0 c metal2")


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def script(layout):
    """One Magic session: every primitive cell, then the top that places them."""
    parts = []
    for drawn_cell in layout.cells.values():
        text = drawn_cell.cell.script()
        parts.append("\n".join(line for line in text.splitlines() if not line.startswith("gds write")))
    parts.append(layout.top.script())
    return "\n".join(parts) + "\n"


def build(kit, root, params=None, timeout=600):
    """Write ccii_top's GDS under root (gds/, run/) and return its path."""
    root = Path(root)
    layout = TopLayout(kit, params)
    layout.draw(root / "probe")
    folder = root / "run" / TOP
    run_magic(layout.kit, script(layout), folder, TOP, timeout=timeout)
    gds = folder / f"{TOP}.gds"
    if not gds.exists() or gds.stat().st_size == 0:
        raise MagicError(f"magic wrote no GDS for {TOP}")
    for primitive in layout.conveyor.cells.values():
        primitive.finish_gds(gds)
    out = root / "gds" / f"{TOP}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(gds.read_bytes())
    return out, layout
