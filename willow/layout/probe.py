# ------------------------------------------------------------------------------
# willow/layout/probe.py
# Terminal geometry of kit generator cells
# ------------------------------------------------------------------------------

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .geometry import Rect, bounding
from .runner import run_magic, MagicError

LAMBDA_NM = 10   # one lambda on both kits; "magscale a b" makes a file's unit a/b lambda


@dataclass(frozen=True)
class DeviceShape:
    """A generated device in its own coordinates, nm, origin at the bbox lower left."""
    width: int
    height: int
    gate: Rect
    terminals: tuple      # source/drain metal1 strips, left to right
    diffusion: Rect

    def to_json(self):
        def r(rect):
            return [rect.x0, rect.y0, rect.x1, rect.y1]
        return {"width": self.width, "height": self.height, "gate": r(self.gate),
                "terminals": [r(t) for t in self.terminals], "diffusion": r(self.diffusion)}

    @classmethod
    def from_json(cls, data):
        return cls(data["width"], data["height"], Rect(*data["gate"]),
                   tuple(Rect(*t) for t in data["terminals"]), Rect(*data["diffusion"]))


def mag_unit(text):
    match = re.search(r"^magscale (\d+) (\d+)", text, re.MULTILINE)
    if not match:
        return LAMBDA_NM
    numerator, denominator = int(match.group(1)), int(match.group(2))
    if (LAMBDA_NM * numerator) % denominator:
        raise MagicError(f"magscale {numerator} {denominator} is off the nm grid")
    return LAMBDA_NM * numerator // denominator


def parse_mag(text):
    """Layer name to list of Rect (nm) from a .mag file."""
    unit = mag_unit(text)
    layers = {}
    current = None
    for line in text.splitlines():
        header = re.match(r"<< (\S+) >>", line)
        if header:
            current = header.group(1)
            continue
        if current and line.startswith("rect "):
            x0, y0, x1, y1 = (int(v) * unit for v in line.split()[1:5])
            layers.setdefault(current, []).append(Rect(x0, y0, x1, y1))
    return layers


def parse_use_box(text):
    match = re.search(r"^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text, re.MULTILINE)
    if not match:
        raise MagicError("no instance box in the probe's parent cell")
    return Rect(*(int(v) * mag_unit(text) for v in match.groups()))


def components(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(rect.touches(other) for other in group)]
        merged = [rect]
        for group in joined:
            merged += group
            groups.remove(group)
        groups.append(merged)
    return [bounding(group) for group in groups]


def shape_from_mag(device_text, box, polarity, m1_types=("metal1",)):
    layers = parse_mag(device_text)
    contact = "ndiffc" if polarity == "n" else "pdiffc"
    diffusion_layers = ["ndiff", "nmos", "ndiffc"] if polarity == "n" else \
        ["pdiff", "pmos", "pdiffc", "pmoslvt", "pfetlvt"]
    metal = components([r for name in m1_types for r in layers.get(name, [])])
    polycont = layers.get("polycont", [])
    contacts = layers.get(contact, [])
    gates = [m for m in metal if any(m.touches(p) for p in polycont)]
    strips = [m for m in metal if any(m.touches(c) for c in contacts)]
    if not gates or len(strips) < 2:
        raise MagicError(f"probe found {len(gates)} gate and {len(strips)} terminal metal1 pieces")
    top = max(s.y1 for s in strips)
    if any(g.y0 <= top for g in gates):
        raise MagicError("the generator put a gate contact beside or below the channel; "
                         "the row layout needs every gate contact above it")
    diffusion = bounding(r for name in diffusion_layers for r in layers.get(name, []))
    dx, dy = -box.x0, -box.y0
    return DeviceShape(
        width=box.width, height=box.height,
        gate=bounding(gates).moved(dx, dy),
        terminals=tuple(s.moved(dx, dy) for s in sorted(strips, key=lambda s: s.x0)),
        diffusion=diffusion.moved(dx, dy),
    )


def cache_key(kit, kind, params):
    device = kit.device(kind)
    words = " ".join(f"{key} {value}" for key, value in params.items())
    return re.sub(r"[^A-Za-z0-9]+", "_", f"{kit.name}_{kind}_{words}_{device.params}")


def generate_alone(kit, kind, params, folder):
    """Generate one device in an empty folder; return the parent's and the device's .mag text."""
    device = kit.device(kind)
    words = " ".join(f"{key} {value}" for key, value in params.items())
    script = "\n".join([
        "load probe -silent",
        "box 0 0 0 0",
        f"magic::gencell {device.generator} dev {words} {device.params}".rstrip(),
        "load probe",
        "writeall force probe",
        "foreach child [cellname list children probe] { writeall force $child }",
        "puts \"PROBE-CHILD [cellname list children probe]\"",
    ]) + "\n"
    output = run_magic(kit, script, folder, "probe")
    match = re.search(r"PROBE-CHILD (\S+)", output)
    if not match:
        raise MagicError(f"probe of {kind} made no device cell")
    parent = (Path(folder) / "probe.mag").read_text()
    child = (Path(folder) / f"{match.group(1)}.mag").read_text()
    return parent, child


def cached_shape(kit, kind, params, cache_dir, shape_class, read):
    """The shape of one generator cell, from the cache or from read(child, box) of a new run."""
    key = cache_key(kit, kind, params)
    cache = Path(cache_dir) / f"{key}.json"
    if cache.exists():
        return shape_class.from_json(json.loads(cache.read_text()))
    parent, child = generate_alone(kit, kind, params, Path(cache_dir) / key)
    shape = read(child, parse_use_box(parent))
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(shape.to_json()))
    return shape


def probe(kit, kind, params, cache_dir):
    """Generate one device alone and return its DeviceShape, cached by parameters."""
    polarity = kit.device(kind).polarity
    return cached_shape(kit, kind, params, cache_dir, DeviceShape,
                        lambda child, box: shape_from_mag(child, box, polarity, kit.m1_mag_types))


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorShape:
    """A generated straight resistor in its own coordinates, nm, origin at the bbox lower left."""
    width: int
    height: int
    ends: tuple           # metal1 of the bottom and the top terminal

    def to_json(self):
        return {"width": self.width, "height": self.height,
                "ends": [[e.x0, e.y0, e.x1, e.y1] for e in self.ends]}

    @classmethod
    def from_json(cls, data):
        return cls(data["width"], data["height"], tuple(Rect(*e) for e in data["ends"]))


def resistor_from_mag(device_text, box, m1_types=("metal1",)):
    layers = parse_mag(device_text)
    metal = components([r for name in m1_types for r in layers.get(name, [])])
    if len(metal) != 2:
        raise MagicError(f"probe found {len(metal)} metal1 pieces on a resistor, not its two ends")
    bottom, top = sorted(metal, key=lambda m: m.y0)
    if bottom.y1 >= top.y0 or abs(bottom.cx - top.cx) > 10:
        raise MagicError("the resistor's ends are not one above the other; only straight units are used")
    dx, dy = -box.x0, -box.y0
    return ResistorShape(width=box.width, height=box.height,
                         ends=(bottom.moved(dx, dy), top.moved(dx, dy)))


def probe_resistor(kit, params, cache_dir):
    """Generate one resistor alone and return its ResistorShape, cached by parameters."""
    return cached_shape(kit, "resistor", params, cache_dir, ResistorShape,
                        lambda child, box: resistor_from_mag(child, box, kit.m1_mag_types))


# ------------------------------------------------------------------------------
# MiM capacitors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CapacitorShape:
    """A generated MiM unit in its own coordinates, nm, origin at the bbox lower left."""
    width: int
    height: int
    cap: Rect             # capacitor layer
    plate: Rect           # top plate metal over the contact
    strip: Rect           # top metal tap of the bottom plate, right of the plate
    top: Rect             # all top metal
    bottom: Rect          # bottom plate metal

    def to_json(self):
        def r(rect):
            return [rect.x0, rect.y0, rect.x1, rect.y1]
        return {"width": self.width, "height": self.height,
                **{key: r(getattr(self, key)) for key in ("cap", "plate", "strip", "top", "bottom")}}

    @classmethod
    def from_json(cls, data):
        return cls(data["width"], data["height"],
                   *(Rect(*data[key]) for key in ("cap", "plate", "strip", "top", "bottom")))


def capacitor_shape_from_mag(device_text, box, top_types, bottom_type):
    layers = parse_mag(device_text)
    contact = layers.get("mimcapcontact", [])
    cap = layers.get("mimcap", []) + contact
    if not contact or not cap:
        raise MagicError("probe found no MiM cap or contact")
    pieces = components([r for name in top_types for r in layers.get(name, [])])
    plates = [p for p in pieces if any(p.touches(c) for c in contact)]
    strips = [p for p in pieces if p not in plates]
    if len(plates) != 1 or len(strips) != 1:
        raise MagicError(f"probe found {len(plates)} top plates and {len(strips)} bottom plate taps")
    bottom = layers.get(bottom_type, [])
    if not bottom:
        raise MagicError(f"probe found no {bottom_type} bottom plate")
    dx, dy = -box.x0, -box.y0
    return CapacitorShape(
        width=box.width, height=box.height,
        cap=bounding(cap).moved(dx, dy), plate=plates[0].moved(dx, dy),
        strip=strips[0].moved(dx, dy), top=bounding(pieces).moved(dx, dy),
        bottom=bounding(bottom).moved(dx, dy),
    )


def probe_capacitor(kit, params, cache_dir):
    """Generate one MiM unit alone and return its CapacitorShape, cached by parameters."""
    device = kit.device("mim")
    return cached_shape(kit, "mim", params, cache_dir, CapacitorShape,
                        lambda child, box: capacitor_shape_from_mag(child, box, device.mag_top_types,
                                                                    kit.layer(device.bottom)))
