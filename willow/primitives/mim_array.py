# ------------------------------------------------------------------------------
# willow/primitives/mim_array.py
# Common-centroid MiM capacitor array with dummy ring
# ------------------------------------------------------------------------------

from ..kits import Capacitor
from ..layout.geometry import Rect, bounding, centered
from ..layout.probe import probe_capacitor
from ..layout.rings import tap_ring
from .base import Primitive, PrimitiveError

SECTIONS = ("A", "B")


def spread(counts):
    """Interleave len(counts) kinds of items, count each, as evenly as possible."""
    total = sum(counts)
    taken = [0] * len(counts)
    order = []
    for step in range(1, total + 1):
        deficits = [count * step / total - done for count, done in zip(counts, taken)]
        pick = max(range(len(counts)), key=lambda k: (deficits[k], -k))
        taken[pick] += 1
        order.append(pick)
    return order


class MimArray(Primitive):
    """Rows of unit capacitors, one section per row, rows placed as a palindrome.

    Every unit's top plate goes down to a track under its row, so each section
    has one track and one stub per unit: the top plate wiring grows with the
    unit count of its section and the sections keep their ratio. The dummy ring
    is tied to VSS, apart from the bottom plate sheet, because dummy plates on
    BOT would add capacitance only to the sections in the outer rows.
    """
    template = "mim_array.spice.j2"

    def __init__(self, kit, name, w, l, counts, columns):
        super().__init__(kit, name)
        device = self.kit.device("mim")
        if not isinstance(device, Capacitor):
            raise PrimitiveError(f"{name}: kit {self.kit.name} has no MiM capacitor")
        for label, value in (("w", w), ("l", l)):
            if not isinstance(value, int) or value <= 0:
                raise PrimitiveError(f"{name}: {label} must be a positive whole number of nm")
            if not self.kit.on_grid(value):
                raise PrimitiveError(f"{name}: {label} = {value} nm is off the {self.kit.grid} nm grid")
            if value < device.min_size:
                raise PrimitiveError(f"{name}: {label} = {value} nm is below the {device.min_size} nm "
                                     f"minimum of {device.model}")
            if value > device.max_size:
                raise PrimitiveError(f"{name}: {label} = {value} nm is above the {device.max_size} nm "
                                     f"maximum of {device.model}")
        if len(counts) != len(SECTIONS):
            raise PrimitiveError(f"{name}: give the unit count of each of the sections {SECTIONS}")
        for section, count in zip(SECTIONS, counts):
            self.check_count(name, f"count of section {section}", count)
        self.check_count(name, "columns", columns)
        for section, count in zip(SECTIONS, counts):
            if count % columns:
                raise PrimitiveError(f"{name}: {count} units of section {section} do not fill "
                                     f"rows of {columns}, so the array cannot be common-centroid")
        rows = [count // columns for count in counts]
        if sum(row % 2 for row in rows) > 1:
            raise PrimitiveError(f"{name}: row counts {rows} are both odd, so no row order is "
                                 "common-centroid")
        self.device = device
        self.w, self.l, self.counts, self.columns = w, l, tuple(counts), columns
        self.section_rows = rows

    def ports(self):
        return [f"T{section}" for section in SECTIONS] + ["BOT", "VSS"]

    # ------------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------------

    def pattern(self):
        """Section of each active row, bottom to top, as a palindrome."""
        half = spread([rows // 2 for rows in self.section_rows])
        middle = [k for k, rows in enumerate(self.section_rows) if rows % 2]
        order = half + middle + half[::-1]
        return "".join(SECTIONS[k] for k in order)

    def grid(self):
        """Role of every unit, rows bottom to top including the dummy ring."""
        width = self.columns + 2
        out = [["dummy"] * width]
        for section in self.pattern():
            out.append(["dummy"] + [section] * self.columns + ["dummy"])
        out.append(["dummy"] * width)
        return out

    def centroids(self):
        """Mean (row, column) of each section's units in grid()."""
        sums = {section: [0, 0, 0] for section in SECTIONS}
        for row, roles in enumerate(self.grid()):
            for column, role in enumerate(roles):
                if role in sums:
                    sums[role][0] += row
                    sums[role][1] += column
                    sums[role][2] += 1
        return {section: (r / n, c / n) for section, (r, c, n) in sums.items()}

    # ------------------------------------------------------------------------------
    # Values
    # ------------------------------------------------------------------------------

    def unit_capacitance(self):
        """Model card capacitance of one unit at tt, in farads."""
        return self.device.unit_capacitance(self.w, self.l)

    def nominal_values(self):
        """Nominal capacitance of each section at tt, in farads."""
        unit = self.unit_capacitance()
        return {section: count * unit for section, count in zip(SECTIONS, self.counts)}

    def context(self):
        units = [role for roles in self.grid() for role in roles]
        nominal = self.nominal_values()
        return {
            "units": units, "pattern": self.pattern(), "columns": self.columns,
            "model": self.device.model,
            "w": self.kit.spice_length(self.w), "l": self.kit.spice_length(self.l),
            "w_um": f"{self.w / 1000:g}", "l_um": f"{self.l / 1000:g}",
            "unit_ff": f"{self.unit_capacitance() * 1e15:.3f}",
            "sections": [(section, count, f"{nominal[section] * 1e15:.3f}")
                         for section, count in zip(SECTIONS, self.counts)],
        }

    # ------------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------------

    def gencell_params(self):
        return {"w": f"{self.w / 1000:g}", "l": f"{self.l / 1000:g}", "nx": 1, "ny": 1}

    def pitches(self, shape):
        """Unit pitch in x and y; a track runs in the gap under each row."""
        rules = self.kit.rules
        space, track = rules["mim_top_space"], rules["mim_track_width"]
        gap_x = max(0,
                    space - (shape.width - shape.top.x1) - shape.top.x0,
                    rules["mim_cap_space"] - (shape.width - shape.cap.x1) - shape.cap.x0)
        gap_y = max(0,
                    2 * space + track - (shape.height - shape.top.y1) - shape.top.y0,
                    rules["mim_cap_space"] - (shape.height - shape.cap.y1) - shape.cap.y0)
        return shape.width + self.kit.snap(gap_x), shape.height + self.kit.snap(gap_y)

    def draw(self, cell, cache_dir):
        kit = self.kit
        rules = kit.rules
        top, bottom = self.device.top, self.device.bottom
        space, track = rules["mim_top_space"], rules["mim_track_width"]
        ring_gap = rules["mim_ring_gap"]
        half = track // 2
        shape = probe_capacitor(kit, self.gencell_params(), cache_dir)
        pitch_x, pitch_y = self.pitches(shape)
        grid = self.grid()
        rows, columns = len(grid) - 2, len(grid[0]) - 2

        # the bottom plate sheet reaches as far past the first and last stub
        # as the tracks do, and one channel past the first and last row
        plate_x = shape.plate.cx - shape.plate.cx % kit.grid
        stubs_x = [column * pitch_x + plate_x for column in range(columns)]
        reach = max(plate_x, shape.width - plate_x)
        channel = pitch_y - shape.height
        sheet = Rect(stubs_x[0] - reach, -channel,
                     stubs_x[-1] + reach, (rows - 1) * pitch_y + shape.height + channel)

        # units; the dummy ring sits one ring gap outside the sheet
        xs = [sheet.x0 - ring_gap - shape.width] + [c * pitch_x for c in range(columns)] + \
             [sheet.x1 + ring_gap]
        ys = [sheet.y0 - ring_gap - shape.height] + [r * pitch_y for r in range(rows)] + \
             [sheet.y1 + ring_gap]
        count = 0
        for row, roles in enumerate(grid):
            for column, role in enumerate(roles):
                count += 1
                x, y = xs[column], ys[row]
                cell.device("mim", f"c{count}", x, y, **self.gencell_params())
                if role == "dummy":
                    # top plate bridged to the unit's own bottom plate tap
                    plate = shape.plate.moved(x, y)
                    strip = shape.strip.moved(x, y)
                    cy = plate.cy - plate.cy % kit.grid
                    cell.paint(top, Rect(plate.x1 - track, cy - half, strip.x1, cy - half + track))
        cell.paint(bottom, sheet)

        # one track under each active row, one stub per unit
        left = xs[0] + shape.top.x0 - space - track
        right = xs[-1] + shape.top.x1 + space + track
        tracks = {section: [] for section in SECTIONS}
        for row in range(rows):
            section = grid[row + 1][1]
            y1 = ys[row + 1] + shape.top.y0 - space
            y1 -= y1 % kit.grid
            if section == SECTIONS[0]:
                rect = Rect(left, y1 - track, stubs_x[-1] + half, y1)
            else:
                rect = Rect(stubs_x[0] - half, y1 - track, right, y1)
            cell.paint(top, rect)
            tracks[section].append(rect)
            for cx in stubs_x:
                cell.paint(top, Rect(cx - half, y1 - track, cx + half,
                                     ys[row + 1] + shape.plate.y0 + track))

        # spines at both sides
        spines = {}
        for section, x0 in ((SECTIONS[0], left), (SECTIONS[1], right - track)):
            rects = tracks[section]
            spines[section] = Rect(x0, min(r.y0 for r in rects), x0 + track, max(r.y1 for r in rects))
            cell.paint(top, spines[section])

        # substrate tap ring, and the dummies' bottom plates tied to it
        units = Rect(xs[0], ys[0], xs[-1] + shape.width, ys[-1] + shape.height)
        outer = bounding([units] + list(spines.values())).grown(rules["ring_to_device"] + rules["tap_width"])
        tap_ring(cell, outer, "p")
        middle = rules["tap_width"] // 2
        middle -= middle % kit.grid
        line = outer.grown(-middle)
        cover = line.grown(250)
        hole = sheet.grown(ring_gap)
        cell.paint_all(bottom, [
            Rect(cover.x0, cover.y0, cover.x1, hole.y0), Rect(cover.x0, hole.y1, cover.x1, cover.y1),
            Rect(cover.x0, hole.y0, hole.x0, hole.y1), Rect(hole.x1, hole.y0, cover.x1, hole.y1),
        ])
        cx, cy = line.cx - line.cx % kit.grid, line.cy - line.cy % kit.grid
        for x, y in ((cx, line.y0), (cx, line.y1), (line.x0, cy), (line.x1, cy)):
            for via in self.device.tie_vias:
                getattr(cell, via)(x, y)

        # labels
        for section in SECTIONS:
            spine = spines[section]
            cell.port(f"T{section}", top, centered(spine.cx, spine.cy, track - 2 * kit.grid,
                                                  track - 2 * kit.grid))
        cell.port("BOT", bottom, centered(sheet.x0 + 200, sheet.y0 + 200, 200, 200))
        cell.port("VSS", "m1", centered(cx, line.y0, 400, rules["tap_m1"] - 2 * kit.grid))
