# ------------------------------------------------------------------------------
# willow/checks/gds.py
# GDS reading, net tracing and transistor extraction
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kits import get_kit

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(RuntimeError):
    """A check that cannot run; it counts as a failure."""


# Conducting layers, cuts with the layers they join, and text layers with
# the layer they name. "sd" is diffusion outside the gates.
STACKS = {
    "sky130": {
        "conductors": ["poly", "sd", "tap", "li", "m1", "m2", "m3", "m4"],
        "cuts": [("licon", ("poly", "sd", "tap", "li")), ("mcon", ("li", "m1")),
                 ("via1", ("m1", "m2")), ("via2", ("m2", "m3")), ("via3", ("m3", "m4"))],
        "joins": [("sd", "tap")],
        "labels": [("m1_label", "m1"), ("m2_label", "m2"), ("m3_label", "m3")],
        "poly": "poly", "diff": "diff",
    },
    "sg13g2": {
        "conductors": ["gatpoly", "sd", "m1", "m2", "m3", "m4"],
        "cuts": [("cont", ("gatpoly", "sd", "m1")), ("via1", ("m1", "m2")),
                 ("via2", ("m2", "m3")), ("via3", ("m3", "m4"))],
        "joins": [],
        "labels": [("m1_label", "m1"), ("m2_label", "m2"), ("m3_label", "m3")],
        "poly": "gatpoly", "diff": "activ",
    },
}

# Layers without which no transistor or net can be found
DEVICE_LAYERS = {
    "sky130": ("poly", "diff", "licon", "li", "mcon", "m1"),
    "sg13g2": ("gatpoly", "activ", "cont", "m1"),
}


def read_gds(path):
    """The layout of a GDS file and its single top cell; CheckError otherwise."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CheckError(f"{path}: unreadable GDS: not a GDS stream (it does not start with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise CheckError(f"{path}: unreadable GDS: {exc}") from exc
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); one is needed")
    return layout, tops[0]


@dataclass
class Violation:
    rule: str
    x: float            # um
    y: float            # um
    message: str

    def line(self, source):
        return f"{source}: {self.rule}: at ({self.x:.3f}, {self.y:.3f}) um: {self.message}"


@dataclass
class Transistor:
    gate: db.Polygon
    diffusion: db.Polygon   # the whole active area that the gate crosses
    polarity: str           # "n" or "p"
    gate_net: object
    source_net: object      # left or lower terminal
    drain_net: object       # right or upper terminal

    @property
    def is_dummy(self):
        return self.gate_net == self.source_net == self.drain_net

    def nets_text(self):
        return f"gate {self.gate_net}, source {self.source_net}, drain {self.drain_net}"


class Net:
    """A traced net, equal to another when both are one cluster."""

    def __init__(self, net):
        self.key = net.cluster_id
        self.name = net.expanded_name()

    def __eq__(self, other):
        return isinstance(other, Net) and self.key == other.key

    def __hash__(self):
        return hash(self.key)

    def __str__(self):
        return self.name


class Gds:
    """One flat view of a GDS file's single top cell on one kit."""

    def __init__(self, path, kit):
        self.kit = get_kit(kit)
        self.path = Path(path)
        if self.kit.name not in STACKS:
            raise CheckError(f"kit {self.kit.name} has no net stack for the own checks")
        self.layout, self.top = read_gds(self.path)
        self.dbu = self.layout.dbu
        self._regions = {}
        self._l2n = None
        self._transistors = None

    # units
    def nm(self, value):
        """A length in nm as database units."""
        units = value / (self.dbu * 1000.0)
        if abs(units - round(units)) > 1e-9:
            raise CheckError(f"{self.path}: {value} nm is off the database unit of {self.dbu} um")
        return int(round(units))

    def place(self, box):
        """Centre of a box in um."""
        centre = box.center()
        return centre.x * self.dbu, centre.y * self.dbu

    # layers
    def layer_index(self, name):
        layer, datatype = self.kit.gds_layer(name)
        index = self.layout.find_layer(layer, datatype)
        return index

    def has(self, name):
        index = self.layer_index(name)
        return index is not None and not self.top.begin_shapes_rec(index).at_end()

    def require(self, *names):
        missing = [f"{name} {self.kit.gds_layer(name)[0]}/{self.kit.gds_layer(name)[1]}"
                   for name in names if not self.has(name)]
        if missing:
            raise CheckError(f"{self.path}: no shapes on layer {', '.join(missing)}")

    def region(self, name):
        """Merged flat region of a layer; empty when the file lacks it."""
        if name not in self._regions:
            index = self.layer_index(name)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self._regions[name] = region
        return self._regions[name]

    # net tracing
    def l2n(self):
        if self._l2n is not None:
            return self._l2n
        self.require(*DEVICE_LAYERS[self.kit.name])
        stack = STACKS[self.kit.name]
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        empty = self.layout.layer()
        layers = {}

        def make(name):
            index = self.layer_index(name)
            return l2n.make_layer(index if index is not None else empty, name)

        poly = make(stack["poly"])
        diff = make(stack["diff"])
        layers[stack["poly"]] = poly
        layers["sd"] = diff - poly
        l2n.register(layers["sd"], "sd")
        for name in stack["conductors"]:
            if name not in layers:
                layers[name] = make(name)
        for cut, _ in stack["cuts"]:
            layers[cut] = make(cut)
        for name in stack["conductors"]:
            l2n.connect(layers[name])
        for cut, joined in stack["cuts"]:
            l2n.connect(layers[cut])
            for name in joined:
                l2n.connect(layers[cut], layers[name])
        for a, b in stack["joins"]:
            l2n.connect(layers[a], layers[b])
        for label, conductor in stack["labels"]:
            index = self.layer_index(label)
            if index is None:
                continue
            texts = l2n.make_text_layer(index, label)
            l2n.connect(layers[conductor], texts)
        l2n.extract_netlist()
        self._l2n = l2n
        self._net_layers = layers
        return l2n

    def net_at(self, layer, point):
        """Net of the conducting layer's shape under point."""
        l2n = self.l2n()
        net = l2n.probe_net(self._net_layers[layer], point)
        if net is None:
            raise CheckError(f"{self.path}: no {layer} shape at ({point.x * self.dbu:.3f}, "
                             f"{point.y * self.dbu:.3f}) um to trace a net from")
        return Net(net)

    def net_of(self, layer, polygon):
        return self.net_at(layer, inner_point(polygon))

    # devices
    def transistors(self):
        """Every gate finger with its polarity and terminal nets."""
        if self._transistors is not None:
            return self._transistors
        stack = STACKS[self.kit.name]
        self.l2n()
        poly = self.region(stack["poly"])
        diff = self.region(stack["diff"])
        nwell = self.region("nwell")
        sd = self._net_layers["sd"]
        reach = self.nm(10)
        out = []
        for gate in (poly & diff).each():
            gate_region = db.Region(gate)
            pieces = sorted((gate_region.sized(reach) & sd).each(),
                            key=lambda p: (p.bbox().center().x, p.bbox().center().y))
            place = gate.bbox().center()
            if len(pieces) != 2:
                raise CheckError(f"{self.path}: the gate at ({place.x * self.dbu:.3f}, "
                                 f"{place.y * self.dbu:.3f}) um has {len(pieces)} source/drain "
                                 f"sides, not 2")
            whole = diff.interacting(gate_region)
            polarity = "p" if not nwell.is_empty() and not gate_region.inside(nwell).is_empty() else "n"
            out.append(Transistor(
                gate=gate, diffusion=next(iter(whole.each())), polarity=polarity,
                gate_net=self.net_at(stack["poly"], inner_point(gate)),
                source_net=self.net_of("sd", pieces[0]), drain_net=self.net_of("sd", pieces[1])))
        out.sort(key=lambda t: (t.gate.bbox().bottom, t.gate.bbox().left))
        self._transistors = out
        return out

    def taps(self, kind):
        """Merged p+ ("p") or n+ ("n") tap regions."""
        if self.kit.name == "sky130":
            implant = self.region("psdm" if kind == "p" else "nsdm")
            return (self.region("tap") & implant).merged()
        # SG13G2 taps are Activ without a gate: p+ is pSD outside NWell, n+ is NWell without pSD
        poly = self.region("gatpoly")
        activ = self.region("activ")
        free = activ.not_interacting(activ & poly)
        psd = self.region("psd")
        nwell = self.region("nwell")
        if kind == "p":
            return ((free & psd) - nwell).merged()
        return ((free & nwell) - psd).merged()

    def tap_region(self):
        """Every tap, of either kind, that can split a row."""
        if self.kit.name == "sky130":
            return self.region("tap")
        activ = self.region("activ")
        return activ.not_interacting(activ & self.region("gatpoly"))


def inner_point(polygon):
    """A point strictly inside a polygon."""
    region = db.Region(polygon)
    pieces = sorted(region.decompose_convex_to_region().each(), key=lambda p: -p.area())
    for piece in pieces:
        points = list(piece.each_point_hull())
        x = sum(p.x for p in points) // len(points)
        y = sum(p.y for p in points) // len(points)
        point = db.Point(x, y)
        if polygon.inside(point) and not on_edge(polygon, point):
            return point
    raise CheckError(f"no inner point in polygon {polygon}")


def on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


def holes(region):
    """Polygons filling the holes of a region's merged polygons."""
    return region.merged().holes()


def rows(gds, transistors):
    """Fingers side by side in one y band, split where a tap lies between two."""
    taps = gds.tap_region()
    bands = []
    for transistor in sorted(transistors, key=lambda t: t.gate.bbox().bottom):
        box = transistor.gate.bbox()
        if bands and box.bottom < bands[-1][0]:
            bands[-1][0] = max(bands[-1][0], box.top)
            bands[-1][1].append(transistor)
        else:
            bands.append([box.top, [transistor]])
    out = []
    for _, members in bands:
        members.sort(key=lambda t: t.gate.bbox().left)
        row = [members[0]]
        for previous, current in zip(members, members[1:]):
            a, b = previous.gate.bbox(), current.gate.bbox()
            split = previous.polarity != current.polarity
            if not split and b.left > a.right:
                gap = db.Box(a.right, min(a.bottom, b.bottom), b.left, max(a.top, b.top))
                split = not (taps & db.Region(gap)).is_empty()
            if split:
                out.append(row)
                row = []
            row.append(current)
        out.append(row)
    return out
