# ------------------------------------------------------------------------------
# tests/test_blocks.py
# Conveyor schematic rendered from the parameter files
# ------------------------------------------------------------------------------

import copy
import re

import pytest

from willow.blocks.conveyor import ROLES, BlockError, Conveyor, load_params
from willow.simulate import read_value, run_ngspice

KITS = ["sky130", "sg13g2"]


def sized_kits():
    return [kit for kit in KITS if "cells" in load_params(kit)]


def subcircuits(text):
    """Name, ports and body lines of every subcircuit."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
        body = [line for line in match[3].splitlines() if line and not line.startswith("*")]
        found[match[1]] = (match[2].split(), body)
    return found


@pytest.mark.parametrize("kit", sized_kits())
def test_top_cell_ports_and_hierarchy(kit):
    cells = subcircuits(Conveyor(kit).spice())
    assert cells["ccii_top"][0] == ["VDD", "VSS", "Y", "X", "Z"]
    instances = [line.split()[-1] for line in cells["ccii_top"][1]]
    assert instances == ["ccii", "bias_ref"]
    for name, (_, body) in cells.items():
        for line in body:
            assert line.split()[-1] in cells or "=" in line, f"{name}: {line} names no cell"


@pytest.mark.parametrize("kit", sized_kits())
def test_blocks_hold_only_primitives(kit):
    conveyor = Conveyor(kit)
    cells = subcircuits(conveyor.spice())
    primitives = set(conveyor.names().values())
    for block in ("ccii", "bias_ref", "ccii_top"):
        for line in cells[block][1]:
            assert line[0].upper() == "X", f"{block}: {line} is not a subcircuit instance"
            assert line.split()[-1] in primitives | {"ccii", "bias_ref"}
            assert " m=" not in line
    # each primitive is defined once and holds only kit devices
    text = conveyor.spice()
    for name in primitives:
        assert len(re.findall(rf"^\.subckt {name} ", text, re.MULTILINE)) == 1
        for line in cells[name][1]:
            assert line[0].upper() == "X" and "=" in line, f"{name}: {line}"


def test_missing_role_and_bad_type_are_refused():
    params = load_params("sky130")
    broken = copy.deepcopy(params)
    del broken["cells"]["floor"]
    with pytest.raises(BlockError, match="floor"):
        Conveyor("sky130", broken)
    broken = copy.deepcopy(params)
    broken["cells"]["rc"]["type"] = "inductor"
    with pytest.raises(BlockError, match="unknown primitive type"):
        Conveyor("sky130", broken)
    broken = copy.deepcopy(params)
    del broken["cells"]["pair"]["w"]
    with pytest.raises(BlockError, match="lacks"):
        Conveyor("sky130", broken)
    assert set(ROLES) == set(params["cells"])


def test_missing_or_garbled_parameter_file_is_refused(tmp_path):
    with pytest.raises(BlockError, match="no parameter file"):
        load_params("sky130", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[cells\nw = 1\n")
    with pytest.raises(BlockError, match="not TOML"):
        load_params("sky130", garbled)


@pytest.mark.parametrize("kit", sized_kits())
def test_follower_operating_point(kit, tmp_path):
    """X follows Y at mid-supply within 10 mV at tt, 27 C, 1.2 V, and Z repeats X's current."""
    deck = "\n".join([
        "* conveyor at mid-supply",
        Conveyor(kit).spice(),
        "Vdd vdd 0 1.2", "Vy y 0 0.6", "Vmid mid 0 0.6", "Vz z mid 0",
        "Rload x mid 100k", "Ix 0 x 2u",
        "X1 vdd 0 y x z ccii_top", ".temp 27",
        ".control", "op",
        "let offset = v(x) - v(y)", "echo \"offset = $&offset\"",
        "let ratio = -i(vz) / 2u", "echo \"ratio = $&ratio\"",
        ".endc", ".end"])
    output = run_ngspice(kit, deck, tmp_path / "run")
    assert abs(read_value(output, "offset")) < 0.01
    # 2 uA into X with Y held comes back as 2 uA into Z (i(vz) is the current out of Z)
    assert 0.9 < read_value(output, "ratio") < 1.05
