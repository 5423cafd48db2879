# ------------------------------------------------------------------------------
# tests/test_primitive_options.py
# NMOS pairs, degenerated mirrors and sized guarded devices
# ------------------------------------------------------------------------------

import re

import pytest

from willow import catalog
from willow.benches import mirror_part
from willow.build import write_cell
from willow.kits import get_kit
from willow.primitives.base import PrimitiveError
from willow.primitives.diff_pair import DiffPair
from willow.primitives.guard_ring import GuardRing
from willow.primitives.mirror import Mirror

from conftest import attempt

KITS = ["sky130", "sg13g2"]


def subcircuit(text):
    """Ports and device lines (drain, gate, source, body, model, w, l) of a rendered subcircuit."""
    header = re.search(r"^\.subckt \S+ (.*)$", text, re.MULTILINE)
    assert header, text
    devices = re.findall(r"^XM\d+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", text, re.MULTILINE)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == len(lines), text
    return header.group(1).split(), devices


# ------------------------------------------------------------------------------
# NMOS pairs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_nmos_pair_subcircuit(kit_name):
    kit = get_kit(kit_name)
    pair = DiffPair(kit, "p", 2000, 1000, 4, polarity="n")
    ports, devices = subcircuit(pair.spice())
    assert ports == ["D1", "D2", "G1", "G2", "S", "VSS"]

    # ABBAABBA and two dummies, two fingers each
    assert len(devices) == (2 * 4 + 2) * 2
    assert {model for *_, model, _, _ in devices} == {kit.device("nmos").model}
    assert {body for _, _, _, body, *_ in devices} == {"VSS"}
    dummies = [d for d in devices if d[1] == "VSS"]
    assert len(dummies) == 4 and all(d[0] == d[2] == "VSS" for d in dummies)
    active = [d for d in devices if d[1] != "VSS"]
    assert all(source == "S" for _, _, source, *_ in active)
    assert sum(1 for d in active if (d[0], d[1]) == ("D1", "G1")) == 8
    assert sum(1 for d in active if (d[0], d[1]) == ("D2", "G2")) == 8
    assert "VDD" not in pair.spice()


@pytest.mark.parametrize("kit_name", KITS)
def test_pmos_pair_is_unchanged_by_default(kit_name):
    kit = get_kit(kit_name)
    ports, devices = subcircuit(DiffPair(kit, "p", 2000, 1000, 2).spice())
    assert ports[-1] == "VDD"
    assert {model for *_, model, _, _ in devices} == {kit.device("pmos").model}


@pytest.mark.parametrize("polarity", ["x", "N", "", None])
def test_pair_polarity_is_refused(polarity, tmp_path, probe_dir):
    message = attempt(lambda: DiffPair("sky130", "p", 2000, 1000, 2, polarity=polarity), tmp_path, probe_dir)
    assert "polarity must be n or p" in message


@pytest.mark.parametrize("kit_name", KITS)
def test_nmos_pair_takes_the_nmos_limits(kit_name, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    nmos = kit.device("nmos")
    message = attempt(lambda: DiffPair(kit, "p", nmos.min_w - kit.grid, 1000, 2, polarity="n"),
                      tmp_path, probe_dir)
    assert "below" in message and "w =" in message and nmos.model in message
    message = attempt(lambda: DiffPair(kit, "p", 2000, nmos.min_l - kit.grid, 2, polarity="n"),
                      tmp_path, probe_dir)
    assert "below" in message and "l =" in message and nmos.model in message
    at_minimum = DiffPair(kit, "p", nmos.min_w, nmos.min_l, 2, polarity="n")
    assert f"w={kit.spice_length(nmos.min_w)} l={kit.spice_length(nmos.min_l)}" in at_minimum.spice()


def test_sky130_nmos_pair_is_shorter_than_the_pmos_minimum(tmp_path, probe_dir):
    kit = get_kit("sky130")
    nmos, pmos = kit.device("nmos"), kit.device("pmos")
    assert nmos.min_l < pmos.min_l
    DiffPair(kit, "p", 2000, nmos.min_l, 2, polarity="n")
    attempt(lambda: DiffPair(kit, "p", 2000, nmos.min_l, 2), tmp_path, probe_dir)


@pytest.mark.parametrize("kit_name", KITS)
def test_nmos_pair_sits_in_a_substrate_ring(kit_name, probe_dir):
    kit = get_kit(kit_name)
    script = DiffPair(kit, "p", 2000, 1000, 2, polarity="n").layout(probe_dir).script()
    assert re.search(rf"^magic::gencell {re.escape(kit.device('nmos').generator)} ", script, re.MULTILINE)
    assert "paint psubdiff" in script
    assert "nsubdiff" not in script and "paint nwell" not in script
    assert re.findall(r"^label (\S+) ", script, re.MULTILINE) == ["D1", "D2", "G1", "G2", "S", "VSS"]


# ------------------------------------------------------------------------------
# Degenerated mirrors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("polarity, rail", [("n", "VSS"), ("p", "VDD")])
@pytest.mark.parametrize("ratio, units", [(4, 1), (8, 1), (3, 2)])
def test_degenerated_mirror_subcircuit(kit_name, polarity, rail, ratio, units):
    mirror = Mirror(kit_name, "m", polarity, 2000, 1000, ratio, units, degenerated=True)
    ports, devices = subcircuit(mirror.spice())
    assert ports == ["IN", "OUT", "S", rail]
    assert len(devices) == (units + ratio * units + 2) * 2

    # sources on S exactly for the output fingers
    for drain, gate, source, body, *_ in devices:
        assert body == rail
        assert (source == "S") == (drain == "OUT"), (drain, gate, source)
    assert sum(1 for d in devices if d[2] == "S") == 2 * ratio * units
    assert sum(1 for d in devices if d[0] == "IN") == 2 * units


@pytest.mark.parametrize("kit_name", KITS)
def test_mirror_without_degeneration_has_no_s(kit_name):
    ports, devices = subcircuit(Mirror(kit_name, "m", "n", 2000, 1000, 4).spice())
    assert ports == ["IN", "OUT", "VSS"]
    assert all(source == "VSS" for _, _, source, *_ in devices)


@pytest.mark.parametrize("value", [1, 0, "yes", None])
def test_degenerated_must_be_a_bool(value, tmp_path, probe_dir):
    message = attempt(lambda: Mirror("sky130", "m", "n", 2000, 1000, 4, degenerated=value), tmp_path, probe_dir)
    assert "degenerated must be True or False" in message


@pytest.mark.parametrize("kit_name", KITS)
def test_degenerated_mirror_layout_ports(kit_name, probe_dir):
    mirror = Mirror(kit_name, "m", "n", 1000, 2000, 8, degenerated=True)
    script = mirror.layout(probe_dir).script()
    assert re.findall(r"^label (\S+) ", script, re.MULTILINE) == ["IN", "OUT", "S", "VSS"]
    assert len(re.findall(r"^magic::gencell ", script, re.MULTILINE)) == 1 + 8 + 2


def test_degenerated_bench_part_ties_s_to_the_rail():
    kit = get_kit("sky130")
    mirror = next(m for m in catalog.mirrors(kit) if m.degenerated)
    part = mirror_part(kit, mirror, 7)
    instance = next(line for line in part.lines if line.startswith("X7 "))
    assert instance.split() == ["X7", "in7", "out7", "0", "0", mirror.name]
    assert "S on VSS" in part.lines[0]


def test_catalog_degenerated_mirrors():
    for kit_name in KITS:
        degenerated = [m for m in catalog.mirrors(kit_name) if m.degenerated]
        assert sorted(m.ratio for m in degenerated) == [4, 8]
        assert {m.polarity for m in degenerated} == {"n"}


# ------------------------------------------------------------------------------
# Sized guarded devices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind, kind_of_device, body", [("n", "pmos", "VDD"), ("p", "nmos", "VSS")])
@pytest.mark.parametrize("w, l", [(420, 20000), (10000, 1000), (1000, 8000)])
def test_guarded_device_size(kit_name, kind, kind_of_device, body, w, l):
    kit = get_kit(kit_name)
    ring = GuardRing(kit, "r", kind, 30000, 20000, w, l)
    ports, devices = subcircuit(ring.spice())
    assert ports == ["D", "G", "S", body]
    model = kit.device(kind_of_device).model
    assert devices == [("D", "G", "S", body, model, kit.spice_length(w), kit.spice_length(l))]


@pytest.mark.parametrize("kit_name", KITS)
def test_guarded_device_default_size(kit_name):
    kit = get_kit(kit_name)
    _, devices = subcircuit(GuardRing(kit, "r", "p", 10000, 10000).spice())
    assert devices[0][5:] == (kit.spice_length(1000), kit.spice_length(500))


@pytest.mark.parametrize("kit_name", KITS)
def test_guarded_device_layout_size(kit_name, probe_dir):
    kit = get_kit(kit_name)
    script = GuardRing(kit, "r", "n", 27000, 7000, 420, 20000).layout(probe_dir).script()
    generator = re.escape(kit.device("pmos").generator)
    assert re.search(rf"^magic::gencell {generator} m1 w 0.42 l 20 nf 1 ", script, re.MULTILINE)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind, kind_of_device", [("n", "pmos"), ("p", "nmos")])
def test_guarded_device_below_the_minimum_is_refused(kit_name, kind, kind_of_device, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    device = kit.device(kind_of_device)
    message = attempt(lambda: GuardRing(kit, "r", kind, 30000, 20000, device.min_w - kit.grid, 1000),
                      tmp_path, probe_dir)
    assert "below" in message and "w =" in message and device.model in message
    message = attempt(lambda: GuardRing(kit, "r", kind, 30000, 20000, 1000, device.min_l - kit.grid),
                      tmp_path, probe_dir)
    assert "below" in message and "l =" in message and device.model in message
    message = attempt(lambda: GuardRing(kit, "r", kind, 30000, 20000, device.max_w + kit.grid, 1000),
                      tmp_path, probe_dir)
    assert "above" in message
    attempt(lambda: GuardRing(kit, "r", kind, 30000, 20000, 1002, 1000), tmp_path, probe_dir)
    attempt(lambda: GuardRing(kit, "r", kind, 30000, 20000, 1000.0, 1000), tmp_path, probe_dir)
    at_minimum = GuardRing(kit, "r", kind, 30000, 20000, device.min_w, device.min_l)
    assert f"w={kit.spice_length(device.min_w)} l={kit.spice_length(device.min_l)}" in at_minimum.spice()


@pytest.mark.parametrize("row", catalog.SIZED_RINGS, ids=lambda row: row[0])
def test_sized_ring_is_the_smallest_whole_micrometre(row, tmp_path, probe_dir):
    """Each catalogue size builds on both kits, and one micrometre less either way fails on one kit."""
    name, kind, width, height, w, l = row
    for kit_name in KITS:
        write_cell(GuardRing(kit_name, name, kind, width, height, w, l), tmp_path / kit_name, probe_dir)
    for smaller in ((width - 1000, height), (width, height - 1000)):
        refused = []
        for kit_name in KITS:
            try:
                GuardRing(kit_name, name, kind, *smaller, w, l).layout(probe_dir)
            except PrimitiveError as error:
                assert "cannot hold" in str(error)
                refused.append(kit_name)
        assert refused, smaller


# ------------------------------------------------------------------------------
# Pairs in several rows, and shielded drains
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_pair_rows_each_end_in_dummies(kit_name):
    pair = DiffPair(get_kit(kit_name), "p", 1600, 2000, 8, rows=2)
    roles = pair.roles()
    assert roles == (["dummy"] + list("ABBA" * 2) + ["dummy"]) * 2
    _, devices = subcircuit(pair.spice())
    assert len(devices) == 2 * len(roles)
    assert sum(1 for d in devices if d[0] == "D1") == sum(1 for d in devices if d[0] == "D2") == 16


@pytest.mark.parametrize("units, rows", [(8, 3), (8, 8), (6, 2), (4, 0)])
def test_pair_rows_that_break_abba_are_refused(units, rows):
    with pytest.raises(PrimitiveError):
        DiffPair(get_kit("sg13g2"), "p", 1600, 2000, units, rows=rows)


@pytest.mark.parametrize("kit_name", KITS)
def test_pair_rows_share_one_guard(kit_name, probe_dir):
    kit = get_kit(kit_name)
    one = DiffPair(kit, "p", 1600, 2000, 8).layout(probe_dir)
    two = DiffPair(kit, "p", 1600, 2000, 8, rows=2).layout(probe_dir)
    width = lambda cell: max(r.x1 for _, r in cell.shapes) - min(r.x0 for _, r in cell.shapes)
    height = lambda cell: max(r.y1 for _, r in cell.shapes) - min(r.y0 for _, r in cell.shapes)
    assert width(two) < 0.7 * width(one)
    assert height(two) > 1.5 * height(one)
    assert [name for name, _, _ in two.ports] == ["D1", "D2", "G1", "G2", "S", "VDD"]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("polarity, rail", [("n", "VSS"), ("p", "VDD")])
def test_shielded_pair_has_its_rail_between_the_drains(kit_name, polarity, rail, probe_dir):
    kit = get_kit(kit_name)
    cell = DiffPair(kit, "p", 1600, 2000, 4, polarity=polarity, shield=True).layout(probe_dir)
    labels = {name: rect for name, _, rect in cell.ports}
    tracks = sorted((rect.cy, net) for net, rect in labels.items() if net in ("S", "D1", "D2", rail))
    order = [net for _, net in tracks]
    assert abs(order.index("D1") - order.index("D2")) == 2
    assert order[(order.index("D1") + order.index("D2")) // 2] == rail
    gates = sorted((rect.cy, net) for net, rect in labels.items() if net in ("G1", "G2"))
    between = [net for net, rect in labels.items() if gates[0][0] < rect.cy < gates[1][0]]
    assert between == [] and gates[1][0] - gates[0][0] > 1.5 * (tracks[1][0] - tracks[0][0])
    plain = DiffPair(kit, "p", 1600, 2000, 4, polarity=polarity).layout(probe_dir)
    labels = {name: rect for name, _, rect in plain.ports}
    assert abs(labels["D1"].cy - labels["D2"].cy) < abs(tracks[0][0] - tracks[-1][0])
    with pytest.raises(PrimitiveError):
        DiffPair(kit, "p", 1600, 2000, 4, shield="yes")


# ------------------------------------------------------------------------------
# Followers in several rows
# ------------------------------------------------------------------------------

def test_follower_rows_each_end_in_dummies_with_a_tie_between_them(probe_dir):
    from willow.primitives.level_shifter import LevelShifter
    kit = get_kit("sg13g2")
    shifter = LevelShifter(kit, "s", 250, 2000, 10, 1.9, 3750, 4000, rows=5)
    assert shifter.follower_roles() == (["dummy"] + list("ABBA") + ["dummy"]) * 5
    cell = shifter.layout(probe_dir)
    strips = [rect for layer, rect in cell.shapes if layer == "ptap" and rect.width > 10 * rect.height]
    # the guard's own top and bottom sides and one strip between each two of the six rows
    assert len(strips) == 2 + 5
    one = LevelShifter(kit, "s", 250, 2000, 10, 1.9, 3750, 4000).layout(probe_dir)
    assert len([r for layer, r in one.shapes if layer == "ptap" and r.width > 10 * r.height]) == 2


@pytest.mark.parametrize("kit_name, units, rows", [("sg13g2", 10, 2), ("sg13g2", 10, 0), ("sky130", 4, 2)])
def test_follower_rows_that_do_not_fit_are_refused(kit_name, units, rows):
    from willow.primitives.level_shifter import LevelShifter
    with pytest.raises(PrimitiveError):
        LevelShifter(get_kit(kit_name), "s", 1000, 2000, units, 1.9, 3750, 4000, rows=rows)
