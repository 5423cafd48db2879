# ------------------------------------------------------------------------------
# tests/test_corners.py
# Corner tables, model lines and corner runs
# ------------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from willow.corners import (Corner, CornerError, get_corner, header_lines, load_corners,
                            model_lines, start_file)
from willow.kits import KitError, get_kit
from willow.models import resistor_line
from willow.simulate import SimulationError, read_value, run_ngspice

from conftest import PDK_ROOT

KITS = ["sky130", "sg13g2"]
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
IHP_MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"


def included(lines):
    return [Path(line.split()[1]) for line in lines if line.startswith(".include ")]


# ------------------------------------------------------------------------------
# Corner tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_seven_corners_are_read(kit_name):
    corners = load_corners(kit_name)
    assert list(corners) == ["tt", "ss", "ff", "sf", "fs", "ss_lowrc", "ff_highrc"]
    assert corners["tt"] == Corner("tt", "tt", 1.2, 27.0)
    low = "low" if kit_name == "sky130" else "bcs"
    assert corners["ss_lowrc"] == Corner("ss_lowrc", "ss", 1.1, 125.0, low, low)


def test_nokit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        load_corners("nokit")
    with pytest.raises(KitError, match="nokit"):
        model_lines("nokit", Corner("tt", "tt", 1.2, 27))


@pytest.mark.parametrize("kit_name", KITS)
def test_missing_corner_name_is_refused(kit_name):
    with pytest.raises(CornerError, match="no corner 'slow_cold'"):
        get_corner(kit_name, "slow_cold")


LIMITS = """kind = "analog"
kit = "{kit}"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
"""


@pytest.mark.parametrize("text, message", [
    ('kind = "analog"\nkit = "sky130"\n', "no \\[\\[corner\\]\\]"),
    (LIMITS.format(kit="ihp-sg13g2"), "for kit 'ihp-sg13g2'"),
    (LIMITS.format(kit="sky130") + 'res = "bcs"\ncap = "bcs"\n', "res 'bcs'"),
    (LIMITS.format(kit="sky130") + 'res = "low"\n', "both typ"),
    (LIMITS.format(kit="sky130").replace("temp = 27\n", ""), "lacks"),
    (LIMITS.format(kit="sky130").replace('"tt"\nvdd', '"slow"\nvdd'), "process 'slow'"),
    (LIMITS.format(kit="sky130") + LIMITS.format(kit="sky130").split("\n", 2)[2], "twice"),
    ("kit = sky130\n", "not readable TOML"),
])
def test_unsound_limits_file_is_refused(tmp_path, text, message):
    path = tmp_path / "ccii.limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        load_corners("sky130", path)


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(CornerError, match="no limits file"):
        load_corners("sky130", tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Model lines
# ------------------------------------------------------------------------------

def test_sky130_lines_at_tt():
    lines = model_lines("sky130", get_corner("sky130", "tt"))
    assert ".param MC_MM_SWITCH=0" in lines
    files = included(lines)
    assert COMBINED / "continuous/parameters_fet_tt.spice" in files
    assert COMBINED / "continuous/parameters_res_nom.spice" in files
    assert COMBINED / "continuous/parameters_cap_nom.spice" in files
    assert COMBINED / "rescap/res_typical__cap_typical.spice" in files
    assert all(path.is_absolute() and path.is_file() for path in files)


def test_sky130_lines_at_ss_carry_high_passives():
    files = included(model_lines("sky130", get_corner("sky130", "ss")))
    assert COMBINED / "continuous/parameters_fet_ss.spice" in files
    assert COMBINED / "continuous/parameters_res_high.spice" in files
    assert COMBINED / "continuous/parameters_cap_high.spice" in files
    assert COMBINED / "rescap/res_high__cap_high.spice" in files
    assert COMBINED / "rescap/res_high__cap_high__lin.spice" in files
    assert not any("nom" in path.name or "typical" in path.name for path in files)


def test_sky130_lines_at_ss_lowrc_swap_the_passives():
    lines = model_lines("sky130", get_corner("sky130", "ss_lowrc"))
    files = included(lines)
    assert COMBINED / "continuous/parameters_fet_ss.spice" in files
    assert COMBINED / "continuous/parameters_res_low.spice" in files
    assert COMBINED / "continuous/parameters_cap_low.spice" in files
    assert COMBINED / "rescap/res_low__cap_low.spice" in files
    assert not any("nom" in path.name or "typical" in path.name or "high" in path.name for path in files)
    assert all(path.is_file() for path in files)


def test_sky130_mismatch_lines():
    lines = model_lines("sky130", get_corner("sky130", "ss_lowrc"), mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines
    assert COMBINED / "rescap/res_low__cap_low.spice" in included(lines)
    header = header_lines("sky130", get_corner("sky130", "ss_lowrc"), seed=7)
    assert header[-3:] == [".option seed=7", ".temp 125", ".param vdd=1.1"]


@pytest.mark.parametrize("name, sections", [
    ("tt", ("mos_tt", "res_typ", "cap_typ")),
    ("ss", ("mos_ss", "res_wcs", "cap_wcs")),
    ("ss_lowrc", ("mos_ss", "res_bcs", "cap_bcs")),
])
def test_sg13g2_lines(name, sections):
    files = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")
    expected = [f".lib {IHP_MODELS / file} {section}" for file, section in zip(files, sections)]
    corner = get_corner("sg13g2", name)
    assert model_lines("sg13g2", corner) == expected
    assert model_lines("sg13g2", corner, mismatch=True) == [line + "_mismatch" for line in expected]


@pytest.mark.parametrize("kit_name", KITS)
def test_kit_missing_under_its_root_is_refused(kit_name, tmp_path):
    with pytest.raises(CornerError, match="no model library"):
        model_lines(kit_name, get_corner(kit_name, "tt"), root=tmp_path)


@pytest.mark.parametrize("kit_name", KITS)
def test_start_file_exists(kit_name):
    assert start_file(kit_name).is_file()
    if kit_name == "sky130":
        assert "ngbehavior=hsa" in start_file(kit_name).read_text()


# ------------------------------------------------------------------------------
# Runs at a corner
# ------------------------------------------------------------------------------

CONDITIONS = """* supply and temperature of a corner
Vs s 0 {vdd}
Bt t 0 V=temper
.control
op
let supply = v(s)
let celsius = v(t)
echo "supply = $&supply"
echo "celsius = $&celsius"
.endc
.end
"""


@pytest.mark.parametrize("kit_name", KITS)
def test_corner_run_sets_supply_and_temperature(kit_name, tmp_path):
    output = run_ngspice(kit_name, CONDITIONS, tmp_path / "run", corner=get_corner(kit_name, "ff_highrc"))
    assert read_value(output, "supply") == pytest.approx(1.32)
    assert read_value(output, "celsius") == pytest.approx(-40)


def test_seed_needs_a_corner(tmp_path):
    with pytest.raises(SimulationError, match="needs a Corner"):
        run_ngspice("sg13g2", CONDITIONS.replace("{vdd}", "1"), tmp_path / "run", corner="tt", seed=1)


UNIT = """* one resistor unit
Vp top 0 0.1
XR1 {line}
.control
op
let ohms = -0.1 / i(vp)
echo "ohms = $&ohms"
.endc
.end
"""

# sheet resistance of the low (bcs) passive corner over the high (wcs) one
# in the kits' parameter files: 1700/2300 ohm for res_xhigh_po, 234/286 for rppd
SHEET_RATIO = {"sky130": 1700 / 2300, "sg13g2": 234 / 286}


@pytest.mark.parametrize("kit_name", KITS)
def test_resistor_is_lower_at_ss_lowrc_than_at_ss(kit_name, tmp_path):
    kit = get_kit(kit_name)
    device = kit.device("resistor")
    deck = UNIT.format(line=resistor_line(kit, "top", "0", "0", device.min_w, 10 * device.min_w))

    # both at 27 C, so that only the passive corner differs
    ohms = {}
    for name in ("ss", "ss_lowrc"):
        corner = dataclasses.replace(get_corner(kit_name, name), temp=27.0)
        ohms[name] = read_value(run_ngspice(kit, deck, tmp_path / name, corner=corner), "ohms")
    assert ohms["ss_lowrc"] / ohms["ss"] == pytest.approx(SHEET_RATIO[kit_name], rel=0.02)
