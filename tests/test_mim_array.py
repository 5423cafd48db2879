# ------------------------------------------------------------------------------
# tests/test_mim_array.py
# MiM array generator, stated values and bench part
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from willow import catalog
from willow.benches import primitives_bench
from willow.kits import get_kit
from willow.layout.geometry import Rect
from willow.layout.probe import capacitor_shape_from_mag
from willow.layout.runner import MagicError
from willow.primitives.mim_array import SECTIONS, MimArray

from conftest import attempt, run_deck

KITS = ["sky130", "sg13g2"]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = {
    "sky130": f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
    "sg13g2": f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
}


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

def test_nokit_is_refused(tmp_path, probe_dir):
    message = attempt(lambda: MimArray("nokit", "c", 10000, 10000, (2, 2), 1), tmp_path, probe_dir)
    assert "unknown kit 'nokit'" in message


@pytest.mark.parametrize("kit_name", KITS)
def test_unit_below_the_kit_minimum_is_refused(kit_name, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    least = kit.device("mim").min_size
    message = attempt(lambda: MimArray(kit, "c", least - kit.grid, 10000, (2, 2), 1), tmp_path, probe_dir)
    assert "w =" in message and "below" in message
    message = attempt(lambda: MimArray(kit, "c", 10000, least - kit.grid, (2, 2), 1), tmp_path, probe_dir)
    assert "l =" in message and "below" in message
    attempt(lambda: MimArray(kit, "c", 10002, 10000, (2, 2), 1), tmp_path, probe_dir)
    assert MimArray(kit, "c", least, least, (2, 2), 1).pattern() == "ABBA"


@pytest.mark.parametrize("counts, columns, words", [
    ((3, 3), 1, "both odd"),
    ((1, 1), 1, "both odd"),
    ((2, 3), 2, "do not fill"),
    ((4, 2), 4, "do not fill"),
    ((0, 2), 1, "at least 1"),
    ((2, 2, 2), 1, "each of the sections"),
])
def test_count_that_cannot_be_common_centroid_is_refused(counts, columns, words, tmp_path, probe_dir):
    message = attempt(lambda: MimArray("sky130", "c", 10000, 10000, counts, columns), tmp_path, probe_dir)
    assert words in message


# ------------------------------------------------------------------------------
# Ports and placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_template_ports_equal_the_layout_labels(kit_name, probe_dir):
    for array in catalog.mims(kit_name):
        subckt = re.search(r"^\.subckt (\S+) (.*)$", array.spice(), re.MULTILINE)
        script = array.layout(probe_dir).script()
        labels = re.findall(r"^label (\S+) ", script, re.MULTILINE)
        assert subckt.group(1) == array.name
        assert labels == subckt.group(2).split() == ["TA", "TB", "BOT", "VSS"]


def placed_units(script):
    """Lower left corner (nm) of every generated unit, in drawing order."""
    corners = []
    lines = script.splitlines()
    for previous, line in zip(lines, lines[1:]):
        if line.startswith("magic::gencell"):
            x, y = re.match(r"box (\S+)um (\S+)um", previous).groups()
            corners.append((round(float(x) * 1000), round(float(y) * 1000)))
    return corners


@pytest.mark.parametrize("kit_name", KITS)
def test_each_section_centroid_is_the_array_centre(kit_name, probe_dir):
    for array in catalog.mims(kit_name) + [MimArray(kit_name, "c", 4000, 4000, (6, 3), 3)]:
        roles = [role for row in array.grid() for role in row]
        corners = placed_units(array.layout(probe_dir).script())
        assert len(corners) == len(roles)
        active = [corner for corner, role in zip(corners, roles) if role != "dummy"]
        centre = (sum(x for x, _ in active) / len(active), sum(y for _, y in active) / len(active))
        for section in SECTIONS:
            mine = [corner for corner, role in zip(corners, roles) if role == section]
            assert len(mine) == array.counts[SECTIONS.index(section)]
            assert sum(x for x, _ in mine) / len(mine) == pytest.approx(centre[0], abs=1)
            assert sum(y for _, y in mine) / len(mine) == pytest.approx(centre[1], abs=1)


def test_row_patterns_are_palindromes_with_a_dummy_ring():
    assert MimArray("sky130", "c", 5000, 5000, (2, 4), 2).pattern() == "BAB"
    assert MimArray("sky130", "c", 5000, 5000, (4, 8), 2).pattern() == "BABBAB"
    assert MimArray("sky130", "c", 5000, 5000, (6, 3), 3).pattern() == "ABA"
    grid = MimArray("sky130", "c", 5000, 5000, (2, 2), 1).grid()
    assert grid[0] == grid[-1] == ["dummy"] * 3
    assert [row[0] for row in grid] == [row[-1] for row in grid] == ["dummy"] * 6


# ------------------------------------------------------------------------------
# Stated values
# ------------------------------------------------------------------------------

# unit of 10 x 10 um from the model cards: SKY130 2 fF/um2 * (10.15 um)^2,
# SG13G2 1.5 fF/um2 * 100 um2 + 40 aF/um * 40 um
CARD_UNIT_FF = {"sky130": 206.045, "sg13g2": 151.6}


@pytest.mark.parametrize("kit_name", KITS)
def test_stated_values(kit_name):
    array = MimArray(kit_name, "c", 10000, 10000, (2, 4), 2)
    assert array.unit_capacitance() * 1e15 == pytest.approx(CARD_UNIT_FF[kit_name], rel=1e-6)
    values = array.nominal_values()
    assert values["A"] == pytest.approx(2 * array.unit_capacitance())
    assert values["B"] == pytest.approx(4 * array.unit_capacitance())
    text = array.spice()
    assert f"section A: 2 units, nominal {2 * CARD_UNIT_FF[kit_name]:.3f} fF at tt" in text
    assert f"section B: 4 units, nominal {4 * CARD_UNIT_FF[kit_name]:.3f} fF at tt" in text
    lines = [line for line in text.splitlines() if line.startswith("XC")]
    assert len(lines) == 5 * 4 and not any(" m=" in line for line in lines)
    assert sum(" TA BOT " in line for line in lines) == 2
    assert sum(" TB BOT " in line for line in lines) == 4
    assert sum(" VSS VSS " in line for line in lines) == 14


@pytest.mark.parametrize("kit_name", KITS)
def test_unit_value_matches_a_simulation_of_one_unit(kit_name, tmp_path):
    kit = get_kit(kit_name)
    device = kit.device("mim")
    w = l = 10000
    deck = "\n".join([
        f"* one bare {device.model} unit, 1 V AC at 1 kHz",
        MODELS[kit_name],
        "Vt t 0 DC 0 AC 1",
        "Vb b 0 DC 0",
        f"X1 t b {device.model} w={kit.spice_length(w)} l={kit.spice_length(l)}",
        ".control",
        "ac lin 1 1k 1k",
        "let c = abs(imag(i(vb))) / (2 * pi * 1000)",
        "echo \"unit_farad = $&c\"",
        ".endc",
        ".end",
    ]) + "\n"
    code, output = run_deck(tmp_path, deck)
    assert code == 0, output[-2000:]
    simulated = float(re.search(r"^unit_farad = (\S+)", output, re.MULTILINE).group(1))
    assert MimArray(kit, "c", w, l, (2, 2), 1).unit_capacitance() == pytest.approx(simulated, rel=0.002)


# ------------------------------------------------------------------------------
# Bench part
# ------------------------------------------------------------------------------

STANDIN_UNIT_FF = 100.0


def planted_errors(array, sign):
    """Section errors (%) just past the 1 % limit; the larger section takes 1.02 %."""
    large = max(array.counts)
    return [sign * (1.02 if count == large and index == array.counts.index(large) else
                    -1.02 * large / count) for index, count in enumerate(array.counts)]


def standins(arrays, sign):
    """Plain C elements per section with planted errors, plus capacitance to VSS."""
    lines = []
    expected = []
    for array in arrays:
        errors = planted_errors(array, sign)
        total = sum(array.counts)
        values = [count * STANDIN_UNIT_FF * (1 + error / 100) for count, error in zip(array.counts, errors)]
        lines.append(f".subckt {array.name} TA TB BOT VSS")
        for section, value in zip(SECTIONS, values):
            lines.append(f"C{section} T{section} BOT {value:.6f}f")
            lines.append(f"CS{section} T{section} VSS 7f")
        lines.append("CV BOT VSS 13f")
        lines.append(".ends")
        expected += [(value / (count / total * sum(values)) - 1) * 100
                     for value, count in zip(values, array.counts)]
    return "\n".join(lines) + "\n", expected


def mim_deck(kit, cells):
    deck = primitives_bench(kit, [array.name for array in catalog.mims(kit)])
    title, rest = deck.split("\n", 1)
    return f"{title}\n{cells}{rest}".replace("{vdd}", "1.2")


@pytest.mark.parametrize("sign", [1, -1])
def test_deck_reads_planted_section_errors(sign, tmp_path):
    arrays = catalog.mims("sky130")
    cells, expected = standins(arrays, sign)
    code, output = run_deck(tmp_path, mim_deck("sky130", cells))
    assert code == 0, output[-2000:]
    values = [float(v) for v in re.findall(r"^capacitor_error_pct = (\S+)", output, re.MULTILINE)]
    assert len(values) == len(expected) == 2 * len(arrays)
    for value, planted in zip(values, expected):
        assert value == pytest.approx(planted, abs=0.05)
        assert abs(value) > 1
    # each order of which section is larger is planted
    assert any(v > 1 for v in values[0::2]) and any(v < -1 for v in values[0::2])


def test_deck_without_the_cell_gives_no_figure(tmp_path):
    arrays = catalog.mims("sky130")
    cells, _ = standins(arrays, 1)
    first = arrays[0].name
    cells = re.sub(rf"\.subckt {first} .*?\.ends\n", "", cells, flags=re.DOTALL)
    code, output = run_deck(tmp_path, mim_deck("sky130", cells))
    assert "capacitor_error_pct = " not in output


# ------------------------------------------------------------------------------
# Unit probe
# ------------------------------------------------------------------------------

UNIT_MAG = """magic
tech sky130A
magscale 1 2
<< metal3 >>
rect -1186 -1040 1186 1040
<< via3 >>
rect 1102 -1012 1166 1012
<< mimcap >>
rect -1146 -1000 854 1000
<< mimcapcontact >>
rect -1106 -960 814 960
<< metal4 >>
rect -1107 -961 815 961
rect 1086 -1028 1182 1028
<< end >>
"""


def test_unit_probe_reads_plates_and_refuses_a_unit_without_a_tap():
    box = Rect(-5930, -5200, 5930, 5200)
    shape = capacitor_shape_from_mag(UNIT_MAG, box, ("metal4", "via3", "mimcapcontact"), "metal3")
    assert shape.cap == Rect(200, 200, 10200, 10200)
    assert shape.plate == Rect(395, 395, 10005, 10005)
    assert shape.strip == Rect(11360, 60, 11840, 10340)
    without_tap = UNIT_MAG.replace("rect 1086 -1028 1182 1028\n", "").replace(
        "<< via3 >>\nrect 1102 -1012 1166 1012\n", "")
    with pytest.raises(MagicError, match="bottom plate taps"):
        capacitor_shape_from_mag(without_tap, box, ("metal4", "via3", "mimcapcontact"), "metal3")
    with pytest.raises(MagicError, match="no MiM cap"):
        capacitor_shape_from_mag(UNIT_MAG.replace("mimcapcontact", "nothing"), box,
                                 ("metal4", "via3"), "metal3")
