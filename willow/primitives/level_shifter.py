# ------------------------------------------------------------------------------
# willow/primitives/level_shifter.py
# Two matched NMOS source followers with their sinks
# ------------------------------------------------------------------------------

from ..layout.geometry import Rect, centered
from ..layout.row import Row, Unit, build_rows
from ..layout.tcl import MagicCell
from ..simulate import read_value, run_ngspice
from .base import Primitive, PrimitiveError

FINGERS = 2
SINK_PATTERN = "ABRRBA"     # two units per sink, two for the reference diode
SINK_UNITS = 2

# conditions of the stated shift
STATE_VDD = 1.2
STATE_HEADROOM = 0.15


class LevelShifter(Primitive):
    """Followers IN1 -> OUT1 and IN2 -> OUT2, each sunk by a copy of the current into IBN.

    On kits with deep n-well every follower is split over two isolated p-well
    pockets, placed A B B A, with its body, the pocket's tap ring and the
    pocket's dummies on its source. Elsewhere the followers share one
    substrate row, A B B A, with dummies on VSS.
    """
    template = "level_shifter.spice.j2"

    def __init__(self, kit, name, w, l, units, current_ua, sink_w, sink_l, rows=1):
        super().__init__(kit, name)
        self.kind = "nmos"
        self.check_device(self.kind, w, l)
        self.check_device(self.kind, sink_w, sink_l)
        self.check_count(name, "units", units, minimum=2)
        if units % 2:
            raise PrimitiveError(f"{name}: each follower needs an even unit count, not {units}")
        if not isinstance(current_ua, (int, float)) or current_ua <= 0:
            raise PrimitiveError(f"{name}: the follower current must be positive")
        self.check_count(name, "rows", rows)
        if (units // 2) % rows:
            raise PrimitiveError(f"{name}: {units} units per follower do not split into {rows} ABBA rows")
        self.w, self.l, self.units, self.rows = w, l, units, rows
        self.sink_w, self.sink_l = sink_w, sink_l
        self.current_ua = current_ua
        self.pockets = self.kit.has_dnwell
        if self.pockets and rows != 1:
            raise PrimitiveError(f"{name}: follower pockets hold one row each, so rows must be 1")
        self.shift = None

    def ports(self):
        return ["IN1", "IN2", "OUT1", "OUT2", "IBN", "VDD", "VSS"]

    # ------------------------------------------------------------------------------
    # Unit plan
    # ------------------------------------------------------------------------------

    def pocket_plan(self):
        """Follower side (1 or 2) of each pocket, left to right."""
        return [1, 2, 2, 1]

    def follower_roles(self):
        """Substrate rows, one after the other: dummy, A B B A repeated, dummy."""
        row = ["dummy"] + list("ABBA" * (self.units // 2 // self.rows)) + ["dummy"]
        return row * self.rows

    def sink_roles(self):
        return ["dummy"] + list(SINK_PATTERN) + ["dummy"]

    def devices(self):
        """(drain, gate, source, body, kind) of every finger, followers first."""
        model = self.kit.device(self.kind).model
        w, l = self.kit.spice_length(self.w), self.kit.spice_length(self.l)
        sw, sl = self.kit.spice_length(self.sink_w), self.kit.spice_length(self.sink_l)
        lines = []
        if self.pockets:
            for side in self.pocket_plan():
                out, gate = f"OUT{side}", f"IN{side}"
                units = ["dummy"] + ["f"] * (self.units // 2) + ["dummy"]
                for unit in units:
                    for _ in range(FINGERS):
                        if unit == "dummy":
                            lines.append((out, out, out, out, model, w, l))
                        else:
                            lines.append(("VDD", gate, out, out, model, w, l))
        else:
            for role in self.follower_roles():
                for _ in range(FINGERS):
                    if role == "dummy":
                        lines.append(("VSS", "VSS", "VSS", "VSS", model, w, l))
                    else:
                        side = 1 if role == "A" else 2
                        lines.append(("VDD", f"IN{side}", f"OUT{side}", "VSS", model, w, l))
        for role in self.sink_roles():
            drain = {"A": "OUT1", "B": "OUT2", "R": "IBN", "dummy": "VSS"}[role]
            gate = "VSS" if role == "dummy" else "IBN"
            for _ in range(FINGERS):
                lines.append((drain, gate, "VSS", "VSS", model, sw, sl))
        return lines

    def context(self):
        return {"devices": self.devices(), "current": self.current_ua,
                "pockets": self.pockets, "shift": self.shift,
                "state_vdd": STATE_VDD, "state_in": STATE_VDD - STATE_HEADROOM}

    # ------------------------------------------------------------------------------
    # Stated shift
    # ------------------------------------------------------------------------------

    def state(self, folder):
        """Simulate the schematic at tt, 27 C and record the shift of follower 1 (V)."""
        deck = "\n".join([
            f"* stated shift of {self.name}",
            self.spice(),
            f"Vdd vdd 0 {STATE_VDD}",
            f"Vin in 0 {STATE_VDD - STATE_HEADROOM}",
            f"Ibn vdd ibn {self.current_ua}u",
            f"X1 in in out1 out2 ibn vdd 0 {self.name}",
            ".temp 27",
            ".control",
            "op",
            "let shift = v(in) - v(out1)",
            "echo \"shift = $&shift\"",
            ".endc",
            ".end",
        ]) + "\n"
        output = run_ngspice(self.kit, deck, folder)
        self.shift = read_value(output, "shift")
        return self.shift

    # ------------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------------

    def sink_row(self):
        units = []
        for role in self.sink_roles():
            if role == "dummy":
                units.append(Unit(gate="VSS", strips=("VSS", "VSS", "VSS")))
            else:
                drain = {"A": "OUT1", "B": "OUT2", "R": "IBN"}[role]
                units.append(Unit(gate="IBN", strips=("VSS", drain, "VSS")))
        # a rail track between the two outputs keeps the shifted gates from coupling
        bottom = ("OUT1", "VSS", "OUT2", "IBN") if not self.pockets else ("VSS", "OUT1", "OUT2", "IBN")
        return Row(self.kind, self.sink_w, self.sink_l, FINGERS, tuple(units),
                   top_nets=("IBN", "VSS"), bottom_nets=bottom)

    def draw(self, cell, cache_dir):
        if self.pockets:
            self.draw_pockets(cell, cache_dir)
        else:
            self.draw_substrate(cell, cache_dir)

    def draw_substrate(self, cell, cache_dir):
        units = []
        for role in self.follower_roles():
            if role == "dummy":
                units.append(Unit(gate="VSS", strips=("VSS", "VSS", "VSS")))
            else:
                side = 1 if role == "A" else 2
                units.append(Unit(gate=f"IN{side}", strips=(f"OUT{side}", "VDD", f"OUT{side}")))
        size = len(units) // self.rows
        followers = [Row(self.kind, self.w, self.l, FINGERS, tuple(units[k:k + size]),
                         top_nets=("IN1", "VSS", "IN2"), bottom_nets=("OUT1", "VDD", "OUT2", "VSS"))
                     for k in range(0, len(units), size)]
        build_rows(cell, [self.sink_row()] + followers, "VSS", self.ports(), cache_dir,
                   taps_between=self.rows > 1)

    def pocket_row(self, side):
        out, gate = f"OUT{side}", f"IN{side}"
        units = [Unit(gate=out, strips=(out, out, out))]
        units += [Unit(gate=gate, strips=(out, "VDD", out))] * (self.units // 2)
        units += [Unit(gate=out, strips=(out, out, out))]
        return Row(self.kind, self.w, self.l, FINGERS, tuple(units),
                   top_nets=(gate, out), bottom_nets=(out, "VDD"))

    def draw_pockets(self, cell, cache_dir):
        kit = cell.kit
        rules = kit.rules
        track = rules["track_width"] + rules["track_space"]
        column = rules["column_width"] + rules["column_space"]

        # sinks in the substrate at the bottom
        sinks = build_rows(cell, [self.sink_row()], "VSS", [], cache_dir, name_prefix="s")

        # pockets share their n-well walls, so one deep n-well holds all four
        trial = build_rows(MagicCell(kit, cell.name), [self.pocket_row(1)], "OUT1", [], cache_dir,
                           guard_kind="dnw")
        width = trial.outer.width
        pitch = width - rules["nwell_ring_width"]
        channel = ["OUT1", "OUT2", "IN1", "IN2", "VDD"]
        channel_y0 = sinks.outer.y1 + rules["group_space"]
        pocket_y0 = channel_y0 + len(channel) * track + rules["group_space"]
        left = sinks.outer.x0
        pockets = []
        for index, side in enumerate(self.pocket_plan()):
            origin = (left + index * pitch - trial.outer.x0, pocket_y0 - trial.outer.y0)
            pockets.append(build_rows(cell, [self.pocket_row(side)], f"OUT{side}", [], cache_dir,
                                      guard_kind="dnw", origin=origin, name_prefix=f"p{index + 1}m"))

        # n-well rings to VDD through the VDD tracks
        side_width = rules["tap_width"] // 2
        for placed in pockets:
            well = placed.rings["NW"]
            for vdd in placed.tracks["VDD"]:
                cell.paint("m2", Rect(well.x0, vdd.y0, well.x1, vdd.y1))
                cell.via1(well.x0 + side_width, vdd.cy)
                cell.via1(well.x1 - side_width, vdd.cy)

        # channel buses between sinks and pockets
        buses = {}
        x1 = left + 3 * pitch + width
        for k, net in enumerate(channel):
            y0 = channel_y0 + k * track
            buses[net] = Rect(left, y0, x1, y0 + rules["track_width"])
            cell.paint("m2", buses[net])

        # drops from each group's tracks to the buses on metal3
        requests = []
        for placed, side in zip(pockets, self.pocket_plan()):
            first = placed.tie.x0 + rules["tap_width"] + rules["ring_to_device"] + column
            xs = range(first, placed.tie.x1 - rules["tap_width"], column)
            for net in (f"IN{side}", f"OUT{side}", "VDD"):
                requests.append((placed.tracks[net][0], buses[net], xs))
        last = sinks.tie.x1 - rules["tap_width"] - rules["ring_to_device"] - column
        xs = range(last, sinks.tie.x0, -column)
        for net in ("OUT1", "OUT2"):
            requests.append((sinks.tracks[net][0], buses[net], xs))
        half = rules["column_width"] // 2
        taken = []
        for source, bus, xs in requests:
            y0, y1 = min(source.y0, bus.y0), max(source.y1, bus.y1)
            space = rules["column_space"]
            x = next((x for x in xs if all(abs(x - other) >= column or y1 + space <= low
                                           or y0 >= high + space for other, low, high in taken)), None)
            if x is None:
                raise PrimitiveError(f"{self.name}: no room for a metal3 drop to the channel")
            taken.append((x, y0, y1))
            cell.paint("m3", Rect(x - half, y0, x + half, y1))
            cell.via2(x, source.cy)
            cell.via2(x, bus.cy)

        # labels
        for net in self.ports():
            if net in buses:
                target = buses[net]
            else:
                target = sinks.tracks[net][0]
            cell.port(net, "m2", centered(target.x1 - 600, target.cy, 400, rules["track_width"]))
