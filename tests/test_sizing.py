# ------------------------------------------------------------------------------
# tests/test_sizing.py
# Hand sizing from the design choices
# ------------------------------------------------------------------------------

import copy

import pytest

from willow.blocks.conveyor import Conveyor, load_params, params_path
from willow.kits import get_kit
from willow.models import resistor_ohms
from willow.simulate import read_value, run_ngspice
from willow.sizing import design
from willow.sizing.design import DesignError, capacitor, load_choices, params_text, resistor, size, width


def sized_kits():
    return [kit for kit in ("sky130", "sg13g2") if design.choices_path(kit).exists()]


@pytest.mark.parametrize("kit", sized_kits())
def test_committed_parameter_file_is_current(kit):
    written = params_path(kit).read_text()
    assert params_text(kit, size(kit, load_choices(kit))) == written


def test_width_follows_current_and_refuses_the_unreachable():
    narrow = width("sky130", "nmos", 1000, 20, 1e-6, 2)
    wide = width("sky130", "nmos", 1000, 20, 2e-6, 2)
    assert wide == pytest.approx(2 * narrow, rel=0.02)
    with pytest.raises(DesignError, match="never reaches"):
        width("sky130", "pmos", 500, 40, 1e-6, 2)
    with pytest.raises(DesignError, match="outside"):
        width("sky130", "nmos", 500, 24, 100e-6, 2)


def test_resistor_hits_its_value():
    cell, value = resistor("sky130", 100e3, 4)
    assert value == pytest.approx(100e3, rel=0.01)
    # the stated total is four of the kit's units in series
    unit = resistor_ohms(get_kit("sky130"), cell["w"], cell["l"])
    assert value == pytest.approx(4 * unit, rel=1e-9)
    cell, value = resistor("sky130", 2e3, 2, "parallel")
    assert value == pytest.approx(2e3, rel=0.02)
    assert resistor_ohms(get_kit("sky130"), cell["w"], cell["l"]) == pytest.approx(2 * value, rel=1e-9)
    with pytest.raises(DesignError, match="below"):
        resistor("sky130", 100.0, 8)


def test_capacitor_sections_and_value():
    cell, value = capacitor("sky130", 0.8e-12, 4)
    assert value == pytest.approx(0.8e-12, rel=0.05)
    assert sum(cell["counts"]) == 4 and cell["counts"] == [2, 2]
    # 3 + 3 would leave both sections with an odd row count
    cell, value = capacitor("sky130", 1.2e-12, 6)
    assert cell["counts"] == [4, 2]
    # a hand value: 2 fF/um2 over (w + 0.15 um) squared
    side = cell["w"] / 1000
    assert value == pytest.approx(6 * 2e-15 * (side + 0.15) ** 2, rel=1e-9)


def test_missing_and_garbled_choices_are_refused(tmp_path):
    with pytest.raises(DesignError, match="no design-choice file"):
        load_choices("sky130", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[bias\n")
    with pytest.raises(DesignError, match="not TOML"):
        load_choices("sky130", garbled)
    choices = copy.deepcopy(load_choices("sky130"))
    del choices["bias"]["k"]
    with pytest.raises(DesignError, match="lack"):
        size("sky130", choices)


@pytest.mark.parametrize("kit", sized_kits())
def test_reference_current_against_a_simulation(kit, tmp_path):
    """Rs from the look-up tables gives the design reference current in ngspice, within 10 %."""
    params = load_params(kit)
    deck = "\n".join([
        "* reference current at tt, 27 C, 1.2 V",
        Conveyor(kit).spice(),
        "Vdd vdd 0 1.2", "Vy y 0 0.6", "Vmid mid 0 0.6", "Vz z mid 0", "Rload x mid 5k",
        "X1 vdd 0 y x z ccii_top", ".temp 27",
        ".control", "op",
        f"let iref = v(x1.xref.rs) / {params['reference']['rs_ohm']}",
        "echo \"iref = $&iref\"", ".endc", ".end"])
    output = run_ngspice(kit, deck, tmp_path / "run")
    assert read_value(output, "iref") == pytest.approx(params["reference"]["iref_ua"] * 1e-6, rel=0.10)
