# ------------------------------------------------------------------------------
# tests/test_catalog.py
# Signoff configurations list exactly the catalogue's cells
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from willow import catalog

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_configuration_lists_every_cell(kit_name):
    config = tomllib.loads((ROOT / "signoff" / f"primitives_{kit_name}.toml").read_text())
    names = [cell.name for cell in catalog.cells(kit_name)]
    assert config["library"]["cells"] == names
    assert len(set(names)) == len(names)
    assert config["include"] == f"signoff/primitives_{kit_name}.limits.toml"


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_three_sizes_or_more_of_each_primitive(kit_name):
    kinds = {}
    for cell in catalog.cells(kit_name):
        key = type(cell).__name__ + getattr(cell, "polarity", "") + getattr(cell, "kind", "")
        kinds[key] = kinds.get(key, 0) + 1
    assert all(count >= 3 for count in kinds.values()), kinds


def test_mirror_currents_are_known():
    for kit_name in ("sky130", "sg13g2"):
        for mirror in catalog.mirrors(kit_name):
            assert catalog.mirror_current_ua(kit_name, mirror.name) > 0
    with pytest.raises(KeyError):
        catalog.mirror_current_ua("sky130", "mirror_none")
