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


def test_follower_model_length_is_checked():
    choices = copy.deepcopy(load_choices("sg13g2"))
    follower = choices["devices"]["follower"]
    for garbled in (0, -4000, follower["l"] + 1000, "4000"):
        follower["model_l"] = garbled
        with pytest.raises(DesignError, match="model_l"):
            size("sg13g2", choices)


def test_long_device_from_a_shorter_length():
    """A 4 um finger taken at 2 um and equal width agrees with its own table."""
    own = design.sweep.bias("sg13g2", "nmos", 250, 4000, 4, "tt", 27, 1.9e-6, 0.4)
    scaled = design.long_bias("sg13g2", "nmos", 250, 4000, 2000, 4, "tt", 27, 1.9e-6, 0.4)
    assert scaled["vgs"] == pytest.approx(own["vgs"], abs=0.02)
    assert scaled["gm"] == pytest.approx(own["gm"], rel=0.15)
    assert design.long_bias("sg13g2", "nmos", 250, 4000, None, 4, "tt", 27, 1.9e-6, 0.4) == own
    # a twice as long device at the same width needs more gate voltage
    longer = design.long_bias("sg13g2", "nmos", 250, 8000, 4000, 4, "tt", 27, 1.9e-6, 0.4)
    assert longer["vgs"] > own["vgs"] + 0.02


def test_follower_shift_against_a_simulation(tmp_path):
    """The stated shift of the long SG13G2 follower against its fingers in ngspice, within 25 mV."""
    params = load_params("sg13g2")
    shifter = params["cells"]["shifter"]
    fingers = 2 * shifter["units"]
    w, l = shifter["w"] / 1000, shifter["l"] / 1000
    current = shifter["current_ua"] * 1e-6
    lines = ["* follower finger group at tt, 27 C", "Vd d 0 0.4", "Vg g 0 0"]
    lines += [f"XM{k} d g 0 0 sg13_lv_nmos w={w}u l={l}u" for k in range(fingers)]
    lines += [".temp 27", ".control", "dc vg 0 1 0.001",
              f"meas dc vgs find v(g) when vd#branch={-current}", "echo \"shift = $&vgs\"", ".endc", ".end"]
    output = run_ngspice("sg13g2", "\n".join(lines) + "\n", tmp_path / "run")
    assert read_value(output, "shift") == pytest.approx(params["prediction"]["shift_v"], abs=0.025)


# ------------------------------------------------------------------------------
# Layout table
# ------------------------------------------------------------------------------

def test_layout_table_sets_rows_and_shields():
    cells = {"out_p": {"type": "pair"}, "shifter": {"type": "shifter"}, "sink": {"type": "pair"}}
    design.arrange(cells, {"rows": {"out_p": 4, "shifter": 5}, "shield": ["sink"]})
    assert cells == {"out_p": {"type": "pair", "rows": 4}, "shifter": {"type": "shifter", "rows": 5},
                     "sink": {"type": "pair", "shield": True}}
    untouched = {"out_p": {"type": "pair"}}
    design.arrange(untouched, {})
    assert untouched == {"out_p": {"type": "pair"}}


@pytest.mark.parametrize("layout", [
    {"rows": {"nothing": 2}}, {"rows": {"out_p": 0}}, {"rows": {"out_p": True}}, {"rows": {"out_p": "4"}},
    {"rows": [4]}, {"shield": ["shifter"]}, {"shield": ["nothing"]}, {"shield": "out_p"},
])
def test_garbled_layout_table_is_refused(layout):
    cells = {"out_p": {"type": "pair"}, "shifter": {"type": "shifter"}}
    with pytest.raises(DesignError):
        design.arrange(cells, layout)


def test_sg13g2_parameter_file_carries_the_layout_table():
    params = load_params("sg13g2")
    assert params["cells"]["out_p"]["rows"] == 4 and params["cells"]["shifter"]["rows"] == 5
    assert all(params["cells"][role].get("shield") for role in ("pair", "sink", "out_n", "out_p"))
    assert not any("rows" in cell or "shield" in cell for cell in load_params("sky130")["cells"].values())
