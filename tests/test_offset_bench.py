# ------------------------------------------------------------------------------
# tests/test_offset_bench.py
# Offset bench's Iz/Ix error against a DC increment of the same sample
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

from willow.blocks.conveyor import Conveyor
from willow.corners import get_corner
from willow.decks import offset
from willow.decks.__main__ import parameters
from willow.simulate import read_value, run_ngspice

KITS = ["sky130", "sg13g2"]
SEED = 3

# the two methods agreed to 1e-4 percentage points (about 1 ppm of gain) in a trial run, so a
# factor of two or a sign error on the bench's figure is far outside this
TOLERANCE_PCT = 0.01


def with_netlist(text, netlist):
    title, rest = text.split("\n", 1)
    return f"{title}\n{netlist}\n{rest}"


def increment_deck(netlist):
    """The offset bench's fixture with a DC current of +1 uA and then -1 uA into X."""
    return with_netlist("\n".join([
        "* Iz/Ix from two DC operating points",
        "Vdd vdd 0 {vdd}", "Vy y 0 {vdd/2}", "Vmid mid 0 {vdd/2}", "Vz z 0 {vdd/2}",
        "Rload x mid 5k", "Xdut vdd 0 y x_pin z ccii_top", "Vx_sense x x_pin 0", "Ix 0 x dc 1u",
        ".nodeset v(x)={vdd/2}",
        ".control",
        "op",
        "let iz_plus = -i(vz)", "let ix_plus = i(vx_sense)",
        "alter ix dc = -1u",
        "op",
        "let iz_minus = -i(vz)", "let ix_minus = i(vx_sense)",
        "let ratio = (op1.iz_plus - iz_minus) / (op1.ix_plus - ix_minus)",
        "let error = (ratio - 1) * 100",
        "echo \"increment_error_pct = $&error\"",
        ".endc", ".end"]) + "\n", netlist)


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    root = tmp_path_factory.mktemp("offset_bench")
    jobs = {}
    for kit in KITS:
        netlist = Conveyor(kit).spice()
        jobs[kit, "bench"] = with_netlist(offset.deck(kit, parameters(kit)), netlist)
        jobs[kit, "increment"] = increment_deck(netlist)

    def one(key):
        kit, name = key
        corner = get_corner(kit, "tt")
        return key, run_ngspice(kit, jobs[key], root / kit / name, corner=corner, seed=SEED, timeout=600)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, jobs))


@pytest.mark.parametrize("kit", KITS)
def test_iz_ix_error_agrees_with_a_dc_increment(kit, outputs):
    bench = read_value(outputs[kit, "bench"], "iz_ix_error_pct")
    increment = read_value(outputs[kit, "increment"], "increment_error_pct")
    assert bench == pytest.approx(increment, abs=TOLERANCE_PCT)
    # the sample's error is well above the tolerance, so the agreement is not
    # that of two figures near zero
    assert abs(bench) > 10 * TOLERANCE_PCT
