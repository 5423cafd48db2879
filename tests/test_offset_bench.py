# ------------------------------------------------------------------------------
# tests/test_offset_bench.py
# Offset bench's Iz/Ix error against a DC increment of the same sample
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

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
        jobs[kit, "bench"] = with_netlist(offset.deck(kit, parameters(kit), flat=False), netlist)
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


# SKY130 mismatch samples whose operating point went wrong under earlier
# forms of the deck. With a nodeset on X alone, the plain Newton attempt of
# sf, -40 C, 1.1 V, seed 19 (run full-1224b) drove a high-ohmic resistor of
# the reference out of the model's range, an ngspice error that voids a run
# (run_ngspice fails on it too); nodesets on X and the reference's gates moved
# that error to ss_lowrc, -40 C, 1.32 V, seed 39 and ss, 27 C, 0.9 V, seed 14
# (stopped run full-1224c); gmin stepping from the start (noopiter) settled
# tt and ss, 27 C, 1.32 V, seeds 33 and 38, in a state with Iz/Ix near zero
# (run full-1224d); nodesets on every conveyor net met the resistor's error
# in gmin stepping at ss_lowrc, -40 C, 1.32 V, seed 28 (stopped run
# full-1224e). The figures are those of the conducting state, which gmin
# stepping or plain Newton reached in those runs; another search path ends up
# to 3 uV and 0.0002 percentage points away, inside ngspice's tolerances.
HARD_SAMPLES = {
    "sf_cold_low_seed19": ("sf", 1.1, -40.0, 19, 3.1729, -1.47853),
    "ss_lowrc_cold_seed39": ("ss_lowrc", 1.32, -40.0, 39, -5.76088, 0.751833),
    "ss_0v9_warm_seed14": ("ss", 0.9, 27.0, 14, 7.02126, -4.18982),
    "tt_warm_high_seed33": ("tt", 1.32, 27.0, 33, -1.98283, 2.18016),
    "ss_warm_high_seed38": ("ss", 1.32, 27.0, 38, -0.592829, 0.51996),
    "ss_lowrc_cold_seed28": ("ss_lowrc", 1.32, -40.0, 28, -1.00576, 0.699532),
}


@pytest.mark.parametrize("case", sorted(HARD_SAMPLES))
def test_offset_deck_reaches_the_conducting_state(case, tmp_path):
    name, vdd, temp, seed, vos_mv, error_pct = HARD_SAMPLES[case]
    corner = replace(get_corner("sky130", name), vdd=vdd, temp=temp)
    deck = with_netlist(offset.deck("sky130", parameters("sky130")), Conveyor("sky130").spice())
    output = run_ngspice("sky130", deck, tmp_path / "run", corner=corner, seed=seed, timeout=600)
    assert read_value(output, "vos_mv") == pytest.approx(vos_mv, abs=0.01)
    assert read_value(output, "iz_ix_error_pct") == pytest.approx(error_pct, abs=0.01)
