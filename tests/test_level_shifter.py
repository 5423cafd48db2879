# ------------------------------------------------------------------------------
# tests/test_level_shifter.py
# Level shifter generator, stated shift and gain bench
# ------------------------------------------------------------------------------

import re

import pytest

from willow import catalog
from willow.benches import primitives_bench
from willow.kits import get_kit
from willow.primitives.level_shifter import LevelShifter
from willow.simulate import read_value, run_ngspice

from conftest import attempt

KITS = ["sky130", "sg13g2"]


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_bad_shifters_are_attempt(kit_name, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    nmos = kit.device("nmos")
    good = (4000, 1000, 2, 3, 2000, 2000)

    def build(**changes):
        names = ["w", "l", "units", "current_ua", "sink_w", "sink_l"]
        values = dict(zip(names, good), **changes)
        return lambda: LevelShifter(kit, "s", *(values[n] for n in names))

    assert "even unit count" in attempt(build(units=3), tmp_path, probe_dir)
    attempt(build(units=0), tmp_path, probe_dir)
    attempt(build(current_ua=0), tmp_path, probe_dir)
    attempt(build(current_ua=-3), tmp_path, probe_dir)
    assert "below" in attempt(build(w=nmos.min_w - kit.grid), tmp_path, probe_dir)
    assert "below" in attempt(build(l=nmos.min_l - kit.grid), tmp_path, probe_dir)
    assert "below" in attempt(build(sink_l=nmos.min_l - kit.grid), tmp_path, probe_dir)
    LevelShifter(kit, "s", nmos.min_w, nmos.min_l, 2, 3, nmos.min_w, nmos.min_l)


def test_nokit_is_attempt(tmp_path, probe_dir):
    message = attempt(lambda: LevelShifter("nokit", "s", 4000, 1000, 2, 3, 2000, 2000),
                      tmp_path, probe_dir)
    assert "unknown kit 'nokit'" in message


@pytest.mark.parametrize("units", [2, 4])
def test_pocket_devices_tie_to_their_follower(units):
    shifter = LevelShifter("sky130", "s", 4000, 1000, units, 3, 2000, 2000)
    assert shifter.pocket_plan() == [1, 2, 2, 1]
    followers = [d for d in shifter.devices() if d[0] == "VDD"]
    assert len(followers) == 2 * 2 * units
    for drain, gate, source, body, *_ in shifter.devices():
        if source.startswith("OUT"):
            assert body == source
            # dummies in a pocket sit wholly on that pocket's source
            if drain != "VDD":
                assert drain == gate == source
        else:
            assert source == body == "VSS"


def test_substrate_row_is_abba_with_dummies_on_vss():
    shifter = LevelShifter("sg13g2", "s", 4000, 1000, 4, 3, 2000, 2000)
    assert shifter.follower_roles() == ["dummy"] + list("ABBAABBA") + ["dummy"]
    for drain, gate, source, body, *_ in shifter.devices():
        assert body == "VSS"
        if drain == "VSS":
            assert gate == source == "VSS"


# ------------------------------------------------------------------------------
# Stated shift against a second simulation of one bare follower
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_stated_shift_matches_a_bare_follower(kit_name, tmp_path):
    kit = get_kit(kit_name)
    shifter = catalog.shifters(kit)[0]
    stated = shifter.state(tmp_path / "state")
    assert f"Stated shift: {stated:.3f} V" in shifter.spice()

    # the follower's fingers alone, fed by an ideal current
    model = kit.device("nmos").model
    width = kit.spice_length(shifter.w)
    length = kit.spice_length(shifter.l)
    body = "out" if kit.has_dnwell else "0"
    fingers = [f"XF{index} vdd in out {body} {model} w={width} l={length}"
               for index in range(2 * shifter.units)]
    deck = "\n".join([
        "* bare follower",
        "Vdd vdd 0 1.2",
        "Vin in 0 1.05",
        *fingers,
        f"Isink out 0 {shifter.current_ua}u",
        ".temp 27",
        ".control", "op", "let shift = v(in) - v(out)", "echo \"shift = $&shift\"", ".endc", ".end",
    ]) + "\n"
    bare = read_value(run_ngspice(kit, deck, tmp_path / "bare"), "shift")
    assert 0.2 < bare < 0.8
    # the sink's output conductance adds a few millivolts; half or twice the
    # current would move the shift by 20 mV or more
    assert stated == pytest.approx(bare, abs=0.015)


# ------------------------------------------------------------------------------
# Gain bench on stand-ins with planted gains
# ------------------------------------------------------------------------------

def standin(shifter, gain1, gain2):
    """Ideal followers of the given gains with resistive sinks."""
    return "\n".join([
        f".subckt {shifter.name} IN1 IN2 OUT1 OUT2 IBN VDD VSS",
        f"E1 OUT1 VSS IN1 VSS {gain1}",
        f"E2 OUT2 VSS IN2 VSS {gain2}",
        "Rbias IBN VSS 100k",
        ".ends",
    ]) + "\n"


def run_standin(tmp_path, shifter, gains):
    deck = primitives_bench("sky130", [shifter.name])
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n{standin(shifter, *gains)}{rest}".replace("{vdd}", "1.1")
    output = run_ngspice("sky130", deck, tmp_path / "run")
    return [float(v) for v in re.findall(r"^shifter_gain = (\S+)", output, re.MULTILINE)]


@pytest.mark.parametrize("gains", [(0.749, 0.751), (0.751, 0.749)])
def test_bench_reads_each_follower(gains, tmp_path):
    shifter = catalog.shifters("sky130")[0]
    values = run_standin(tmp_path, shifter, gains)
    assert values == pytest.approx(list(gains), abs=1e-4)
    # the follower just under 0.75 would fail the row, the other would pass
    assert sorted(v < 0.75 for v in values) == [False, True]


def test_deck_without_the_cell_gives_no_gain(tmp_path):
    shifter = catalog.shifters("sky130")[0]
    deck = primitives_bench("sky130", [shifter.name])
    title, rest = deck.split("\n", 1)
    with pytest.raises(Exception):
        run_ngspice("sky130", f"{title}\n{rest}".replace("{vdd}", "1.1"), tmp_path / "run")
