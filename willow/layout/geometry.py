# ------------------------------------------------------------------------------
# willow/layout/geometry.py
# Integer nanometre rectangles
# ------------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)


def centered(cx, cy, width, height):
    return Rect(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


def ring(outer, width):
    """Four rectangles of a closed ring of the given width inside outer."""
    inner_y0, inner_y1 = outer.y0 + width, outer.y1 - width
    return [
        Rect(outer.x0, outer.y0, outer.x1, inner_y0),
        Rect(outer.x0, inner_y1, outer.x1, outer.y1),
        Rect(outer.x0, inner_y0, outer.x0 + width, inner_y1),
        Rect(outer.x1 - width, inner_y0, outer.x1, inner_y1),
    ]


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box
