# ------------------------------------------------------------------------------
# willow/primitives/base.py
# Common parts of every primitive
# ------------------------------------------------------------------------------

from pathlib import Path

import jinja2

from ..kits import get_kit
from ..layout.tcl import MagicCell

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class PrimitiveError(ValueError):
    pass


class Primitive:
    template = None

    def __init__(self, kit, name):
        self.kit = get_kit(kit)
        if not name or not name.replace("_", "").isalnum():
            raise PrimitiveError(f"bad cell name {name!r}")
        self.name = name

    def check_device(self, kind, w, l):
        device = self.kit.device(kind)
        for label, value in (("w", w), ("l", l)):
            if not isinstance(value, int) or value <= 0:
                raise PrimitiveError(f"{self.name}: {label} must be a positive whole number of nm")
            if not self.kit.on_grid(value):
                raise PrimitiveError(f"{self.name}: {label} = {value} nm is off the {self.kit.grid} nm grid")
        if w < device.min_w:
            raise PrimitiveError(f"{self.name}: w = {w} nm is below the {device.min_w} nm minimum of {device.model}")
        if w > device.max_w:
            raise PrimitiveError(f"{self.name}: w = {w} nm is above the {device.max_w} nm finger limit")
        if l < device.min_l:
            raise PrimitiveError(f"{self.name}: l = {l} nm is below the {device.min_l} nm minimum of {device.model}")

    @staticmethod
    def check_count(name, label, value, minimum=1):
        if not isinstance(value, int) or value < minimum:
            raise PrimitiveError(f"{name}: {label} must be a whole number of at least {minimum}")

    def row_context(self, fingers):
        """Template values shared by the one-row primitives."""
        return {
            "units": self.roles(), "fingers": fingers, "rail": self.rail,
            "model": self.kit.device(self.kind).model,
            "w": self.kit.spice_length(self.w), "l": self.kit.spice_length(self.l),
        }

    def ports(self):
        raise NotImplementedError

    def context(self):
        raise NotImplementedError

    def spice(self):
        text = TEMPLATES.get_template(self.template).render(
            name=self.name, ports=self.ports(), kit=self.kit, **self.context())
        return text

    def layout(self, cache_dir):
        cell = MagicCell(self.kit, self.name)
        self.draw(cell, cache_dir)
        labelled = [name for name, _, _ in cell.ports]
        if labelled != self.ports():
            raise PrimitiveError(f"{self.name}: layout ports {labelled} differ from {self.ports()}")
        return cell

    def draw(self, cell, cache_dir):
        raise NotImplementedError

    def finish_gds(self, path):
        """Changes that Magic cannot write, made to the GDS after it is written."""

