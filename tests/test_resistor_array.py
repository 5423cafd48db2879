# ------------------------------------------------------------------------------
# tests/test_resistor_array.py
# Resistor array generator, stated values and bench part
# ------------------------------------------------------------------------------

import dataclasses
import re

import numpy
import pytest

from willow import catalog
from willow.benches import primitives_bench
from willow.build import write_cell
from willow.kits import get_kit
from willow.layout.probe import resistor_from_mag
from willow.layout.geometry import Rect
from willow.layout.runner import MagicError
from willow.models import ModelError, resistor_ohms, resistor_size
from willow.primitives.resistor_array import ResistorArray

from conftest import attempt, run_deck

KITS = ["sky130", "sg13g2"]

# planted errors just past the 2 % limit, in both senses, one per array,
# and just inside it
PLANTED = [2.05, -2.05, 2.05, -2.05]
INSIDE = [-1.95, 1.95, -1.95, 1.95]


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

def test_nokit_is_refused(tmp_path, probe_dir):
    message = attempt(lambda: ResistorArray("nokit", "r", "series", 690, 10000, 4), tmp_path, probe_dir)
    assert "unknown kit 'nokit'" in message


@pytest.mark.parametrize("kit_name", KITS)
def test_unit_below_the_device_minimum_is_refused(kit_name, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    device = kit.device("resistor")
    w, l = device.min_w, device.min_l
    message = attempt(lambda: ResistorArray(kit, "r", "series", w, l - kit.grid, 2), tmp_path, probe_dir)
    assert "l =" in message and "below" in message
    message = attempt(lambda: ResistorArray(kit, "r", "series", w - kit.grid, l, 2), tmp_path, probe_dir)
    assert "w =" in message and "below" in message
    at_minimum = ResistorArray(kit, "r", "series", w, l, 2)
    assert resistor_size(kit, at_minimum.w, at_minimum.l).endswith(f"l={kit.spice_length(l)}")


def test_sky130_width_is_the_subcircuit_width(tmp_path, probe_dir):
    attempt(lambda: ResistorArray("sky130", "r", "series", 695, 10000, 2), tmp_path, probe_dir)


@pytest.mark.parametrize("kit_name", KITS)
def test_counts_and_arrangements(kit_name, tmp_path, probe_dir):
    w = get_kit(kit_name).device("resistor").min_w
    for arrangement in ("series", "parallel"):
        message = attempt(lambda: ResistorArray(kit_name, "r", arrangement, w, 10000, 1), tmp_path, probe_dir)
        assert "count" in message
        attempt(lambda: ResistorArray(kit_name, "r", arrangement, w, 10000, 0), tmp_path, probe_dir)
        attempt(lambda: ResistorArray(kit_name, "r", arrangement, w, 10000, 2.0), tmp_path, probe_dir)
    message = attempt(lambda: ResistorArray(kit_name, "r", "series", w, 10000, 5), tmp_path, probe_dir)
    assert "even count" in message
    attempt(lambda: ResistorArray(kit_name, "r", "ladder", w, 10000, 4), tmp_path, probe_dir)
    ResistorArray(kit_name, "r", "series", w, 10000, 2)
    ResistorArray(kit_name, "r", "parallel", w, 10000, 2)


# ------------------------------------------------------------------------------
# Ports and stated values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_template_ports_equal_the_layout_labels(kit_name, probe_dir):
    for array in catalog.resistors(kit_name):
        subckt = re.search(r"^\.subckt (\S+) (.*)$", array.spice(), re.MULTILINE)
        assert subckt and subckt.group(1) == array.name
        labelled = re.findall(r"^label (\S+) ", array.layout(probe_dir).script(), re.MULTILINE)
        assert labelled == subckt.group(2).split() == array.ports()


def netlist_resistance(text, first, second, unit):
    """Resistance between two nodes of a rendered subcircuit, each unit line worth unit ohm."""
    lines = re.findall(r"^XR\d+ (\S+) (\S+) \S+ ", text, re.MULTILINE)
    nodes = sorted({node for line in lines for node in line})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b in lines:
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            matrix[index[x], index[x]] += 1 / unit
            matrix[index[x], index[y]] -= 1 / unit
    # ground the second node and drive one ampere into the first
    keep = [k for k in range(len(nodes)) if k != index[second]]
    current = numpy.zeros(len(keep))
    current[keep.index(index[first])] = 1.0
    volts = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)] + numpy.eye(len(keep)) * 1e-15, current)
    return volts[keep.index(index[first])]


@pytest.mark.parametrize("arrangement, count, expected", [
    ("series", 8, {("A", "M"): 4, ("M", "B"): 4, ("A", "B"): 8}),
    ("series", 2, {("A", "M"): 1, ("M", "B"): 1, ("A", "B"): 2}),
    ("parallel", 4, {("A", "B"): 0.25}),
    ("parallel", 3, {("A", "B"): 1 / 3}),
])
@pytest.mark.parametrize("kit_name", KITS)
def test_stated_values(kit_name, arrangement, count, expected):
    w = get_kit(kit_name).device("resistor").min_w
    array = ResistorArray(kit_name, "r", arrangement, w, 4000, count)
    unit = array.unit_ohms()
    stated = array.connections()
    assert list(stated) == list(expected)
    text = array.spice()
    for (first, second), units in expected.items():
        assert stated[(first, second)] == pytest.approx(units * unit, rel=1e-12)
        # the rendered netlist realises the stated value
        assert netlist_resistance(text, first, second, unit) == pytest.approx(units * unit, rel=1e-9)
        assert f"*   {first}-{second} {stated[(first, second)]:.6g} ohm" in text
    # dummies at both ends, both terminals on VSS
    devices = re.findall(r"^XR\d+ (\S+) (\S+) (\S+) ", text, re.MULTILINE)
    assert len(devices) == count + 2
    assert devices[0] == devices[-1] == ("VSS", "VSS", "VSS")
    assert all(body == "VSS" for _, _, body in devices)


def sky130_hand(w_um, l_um):
    # model card: 2000 ohm/sq, width less 0.056 um, length less 0.0592 um,
    # and 188.2 ohm um over (weff + 1.41 um) at each end
    weff = w_um - 0.056
    return 2000 * (l_um - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)


def sg13g2_hand(w_um, l_um):
    # model card: 260 ohm/sq on w + 0.006 um (subcircuit) + 0.006 um (xw),
    # and 35 ohm um over w at each end
    return 260 * l_um / (w_um + 0.012) + 2 * 35 / w_um


@pytest.mark.parametrize("kit_name, hand", [("sky130", sky130_hand), ("sg13g2", sg13g2_hand)])
def test_unit_value_against_the_model_card(kit_name, hand):
    # the catalogue's unit lengths, so the cache under build/ serves both
    kit = get_kit(kit_name)
    w = kit.device("resistor").min_w
    simulated = resistor_ohms(kit, w, 10000)
    assert simulated == pytest.approx(hand(w / 1000, 10), rel=0.01)
    # a second length moves the value as the card's sheet resistance says
    shorter = resistor_ohms(kit, w, 4000)
    assert simulated - shorter == pytest.approx(hand(w / 1000, 10) - hand(w / 1000, 4), rel=0.01)


def test_units_sharing_a_run_equal_units_alone(tmp_path):
    shared, alone = tmp_path / "shared", tmp_path / "alone"
    first = resistor_ohms("sg13g2", 500, 3000, cache=shared, also=[(500, 7000), (500, 3000)])
    assert len(list(shared.glob("*.json"))) == 2
    assert resistor_ohms("sg13g2", 500, 7000, cache=shared) == resistor_ohms("sg13g2", 500, 7000, cache=alone)
    assert first == resistor_ohms("sg13g2", 500, 3000, cache=alone)
    assert first < resistor_ohms("sg13g2", 500, 7000, cache=alone)


def test_missing_model_file_fails(tmp_path):
    kit = dataclasses.replace(get_kit("sky130"), model_libs=((f"{tmp_path}/none.lib", "tt"),))
    with pytest.raises(ModelError):
        resistor_ohms(kit, 690, 10000, cache=tmp_path)
    assert not list(tmp_path.glob("*.json"))


def test_unstraight_or_garbled_resistor_is_refused():
    box = Rect(0, 0, 100, 1000)
    one_piece = "<< metal1 >>\nrect 0 0 10 100\n"
    with pytest.raises(MagicError):
        resistor_from_mag(one_piece, box)
    side_by_side = "<< metal1 >>\nrect 0 0 10 10\nrect 50 0 60 10\n"
    with pytest.raises(MagicError):
        resistor_from_mag(side_by_side, box)


# ------------------------------------------------------------------------------
# GDS finishing
# ------------------------------------------------------------------------------

def test_sg13g2_gets_extblock_over_every_unit(tmp_path, probe_dir):
    import klayout.db as kdb
    kit = get_kit("sg13g2")
    array = ResistorArray(kit, "res_t", "series", 500, 2000, 2)
    write_cell(array, tmp_path, probe_dir)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "res_t.gds"))
    top = layout.top_cell()
    block = kdb.Region(top.begin_shapes_rec(layout.find_layer(*kit.gds_layer("extblock"))))
    poly = kdb.Region(top.begin_shapes_rec(layout.find_layer(*kit.gds_layer("gatpoly"))))
    assert poly.count() >= 4
    # Rppd.d: EXTBlock encloses the resistor poly by 0.18 um
    assert (poly.sized(180) - block).is_empty()


def test_extblock_needs_units(tmp_path):
    import klayout.db as kdb
    layout = kdb.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    array = ResistorArray("sg13g2", "empty", "series", 500, 2000, 2)
    with pytest.raises(ValueError, match="no resistor"):
        array.finish_gds(path)


# ------------------------------------------------------------------------------
# Bench part
# ------------------------------------------------------------------------------

def standins(kit, planted):
    """Plain resistors with the stated values off by planted percent."""
    lines = []
    for array, error in zip(catalog.resistors(kit), planted):
        stated = array.connections()
        scale = 1 + error / 100
        lines.append(f".subckt {array.name} {' '.join(array.ports())}")
        if array.arrangement == "series":
            lines.append(f"R1 A M {stated[('A', 'M')] * scale:.9g}")
            lines.append(f"R2 M B {stated[('M', 'B')] * scale:.9g}")
        else:
            lines.append(f"R1 A B {stated[('A', 'B')] * scale:.9g}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def resistor_deck(kit, cells):
    deck = primitives_bench(kit, [array.name for array in catalog.resistors(kit)])
    title, rest = deck.split("\n", 1)
    return f"{title}\n{cells}{rest}".replace("{vdd}", "1.2")


@pytest.mark.parametrize("planted, outside", [(PLANTED, True), (INSIDE, False)])
@pytest.mark.parametrize("kit_name", KITS)
def test_bench_reads_planted_errors(kit_name, planted, outside, tmp_path):
    kit = get_kit(kit_name)
    code, output = run_deck(tmp_path, resistor_deck(kit, standins(kit, planted)))
    assert code == 0, output[-2000:]
    values = [float(v) for v in re.findall(r"^resistor_error_pct = (\S+)", output, re.MULTILINE)]
    expected = [error for array, error in zip(catalog.resistors(kit), planted)
                for _ in array.connections()]
    assert len(values) == len(expected)
    for value, error in zip(values, expected):
        assert value == pytest.approx(error, abs=0.05)
    # the row's limit is 2 % in both senses
    assert all((abs(v) > 2) == outside for v in values)


def test_bench_without_a_cell_gives_no_figure(tmp_path):
    kit = get_kit("sky130")
    cells = standins(kit, PLANTED)
    first = catalog.resistors(kit)[0].name
    cells = re.sub(rf"\.subckt {first} .*?\.ends\n", "", cells, flags=re.DOTALL)
    code, output = run_deck(tmp_path, resistor_deck(kit, cells))
    assert "resistor_error_pct = " not in output
