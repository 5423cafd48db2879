# ------------------------------------------------------------------------------
# tests/test_generators.py
# Generators refuse bad input and write nothing
# ------------------------------------------------------------------------------

import re

import pytest

from willow import catalog
from willow.build import write_cell
from willow.kits import get_kit
from willow.primitives.diff_pair import DiffPair
from willow.primitives.guard_ring import GuardRing
from willow.primitives.mirror import Mirror

from conftest import attempt

KITS = ["sky130", "sg13g2"]


# ------------------------------------------------------------------------------
# Kit names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factory", [
    lambda: Mirror("nokit", "m", "n", 2000, 1000, 1),
    lambda: DiffPair("nokit", "p", 2000, 1000, 2),
    lambda: GuardRing("nokit", "r", "p", 10000, 10000),
])
def test_nokit_is_refused(factory, tmp_path, probe_dir):
    assert "unknown kit 'nokit'" in attempt(factory, tmp_path, probe_dir)


# ------------------------------------------------------------------------------
# Device sizes at and just below each minimum
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_mirror_width_and_length_limits(kit_name, polarity, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    device = kit.device("nmos" if polarity == "n" else "pmos")
    w, l = device.min_w, device.min_l
    message = attempt(lambda: Mirror(kit, "m", polarity, w - kit.grid, 1000, 1), tmp_path, probe_dir)
    assert "below" in message and "w =" in message
    message = attempt(lambda: Mirror(kit, "m", polarity, 2000, l - kit.grid, 1), tmp_path, probe_dir)
    assert "below" in message and "l =" in message
    at_minimum = Mirror(kit, "m", polarity, w, l, 1)
    assert f"w={kit.spice_length(w)} l={kit.spice_length(l)}" in at_minimum.spice()


@pytest.mark.parametrize("kit_name", KITS)
def test_pair_limits(kit_name, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    device = kit.device("pmos")
    attempt(lambda: DiffPair(kit, "p", device.min_w - kit.grid, 1000, 2), tmp_path, probe_dir)
    attempt(lambda: DiffPair(kit, "p", 2000, device.min_l - kit.grid, 2), tmp_path, probe_dir)
    DiffPair(kit, "p", device.min_w, device.min_l, 2)


@pytest.mark.parametrize("kit_name", KITS)
def test_counts(kit_name, tmp_path, probe_dir):
    message = attempt(lambda: DiffPair(kit_name, "p", 2000, 1000, 3), tmp_path, probe_dir)
    assert "even unit count" in message
    attempt(lambda: DiffPair(kit_name, "p", 2000, 1000, 0), tmp_path, probe_dir)
    attempt(lambda: Mirror(kit_name, "m", "n", 2000, 1000, 0), tmp_path, probe_dir)
    attempt(lambda: Mirror(kit_name, "m", "n", 2000, 1000, 1, units=0), tmp_path, probe_dir)
    attempt(lambda: Mirror(kit_name, "m", "n", 2000, 1000, 1.5), tmp_path, probe_dir)
    attempt(lambda: Mirror(kit_name, "m", "x", 2000, 1000, 1), tmp_path, probe_dir)
    assert DiffPair(kit_name, "p", 2000, 1000, 2).roles() == ["dummy", "A", "B", "B", "A", "dummy"]


def test_off_grid_size_is_refused(tmp_path, probe_dir):
    attempt(lambda: Mirror("sky130", "m", "n", 2002, 1000, 1), tmp_path, probe_dir)


@pytest.mark.parametrize("kit_name", KITS)
def test_guard_ring_too_small_writes_nothing(kit_name, tmp_path, probe_dir):
    message = attempt(lambda: GuardRing(kit_name, "r", "p", 4000, 4000), tmp_path, probe_dir)
    assert "cannot hold" in message
    attempt(lambda: GuardRing(kit_name, "r", "q", 10000, 10000), tmp_path, probe_dir)


def test_deep_nwell_ring_only_on_sky130(tmp_path, probe_dir):
    message = attempt(lambda: GuardRing("sg13g2", "r", "dnw", 20000, 20000), tmp_path, probe_dir)
    assert "deep n-well" in message


# ------------------------------------------------------------------------------
# Schematic and layout ports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_template_and_layout_ports_agree(kit_name, probe_dir):
    for primitive in catalog.cells(kit_name):
        subckt = re.search(r"^\.subckt (\S+) (.*)$", primitive.spice(), re.MULTILINE)
        assert subckt and subckt.group(1) == primitive.name
        schematic_ports = subckt.group(2).split()
        cell = primitive.layout(probe_dir)
        script = cell.script()
        labelled = re.findall(r"^label (\S+) ", script, re.MULTILINE)
        numbers = [int(n) for n in re.findall(r"^port make (\d+)$", script, re.MULTILINE)]
        assert labelled == schematic_ports, primitive.name
        assert numbers == list(range(1, len(labelled) + 1)), primitive.name


@pytest.mark.parametrize("kit_name", KITS)
def test_minimum_sizes_build(kit_name, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    nmos, pmos = kit.device("nmos"), kit.device("pmos")
    write_cell(Mirror(kit, "mirror_min", "n", nmos.min_w, nmos.min_l, 1), tmp_path, probe_dir)
    write_cell(DiffPair(kit, "pair_min", pmos.min_w, pmos.min_l, 2), tmp_path, probe_dir)
    assert (tmp_path / "gds" / "mirror_min.gds").stat().st_size > 0
    assert (tmp_path / "gds" / "pair_min.gds").stat().st_size > 0
    assert ".subckt mirror_min IN OUT VSS" in (tmp_path / "spice" / "mirror_min.spice").read_text()


# ------------------------------------------------------------------------------
# Building named cells
# ------------------------------------------------------------------------------

def test_build_only_named_cells(tmp_path):
    from willow.build import main
    assert main(["--kit", "sg13g2", "--cell", "ring_p_10x10", "--build", str(tmp_path), "--jobs", "1"]) == 0
    assert sorted(p.name for p in (tmp_path / "sg13g2" / "gds").iterdir()) == ["ring_p_10x10.gds"]
    with pytest.raises(SystemExit, match="kit sg13g2 has no cell ring_dnw_16x16"):
        main(["--kit", "sg13g2", "--cell", "ring_dnw_16x16", "--build", str(tmp_path / "other")])
    assert not (tmp_path / "other" / "sg13g2" / "gds").exists()
