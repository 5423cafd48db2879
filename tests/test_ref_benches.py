# ------------------------------------------------------------------------------
# tests/test_ref_benches.py
# Offset, startup and reference decks on beta multiplier stand-ins
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from willow.decks import offset, reference, startup
from willow.decks.reference import NOMINAL, SUPPLIES, TABLE, TEMPERATURES, DeckError
from willow.post.reference import TableError, point_name, read_table, report, spread
from willow.simulate import model_lines

from conftest import ROOT, run_deck

KITS = ["sky130", "sg13g2"]
CASES = ROOT / "tests" / "cases"
PLANTED_OFFSET_MV = 2.5

# Iz/Ix of the stand-ins, one above one and one below
PLANTED_IZ_IX = {"sky130": 1.025, "sg13g2": 0.975}

# in-run point compared with a separate run: the last supply step, after two resets
SEPARATE = (1.32, -40)

# a startup run away from 27 C, whose fast ramp comes after a reset
COLD = -40


def without_conveyor_nodesets(text):
    """The offset deck without its nodesets on the conveyor's nets, which the
    stand-in lacks; ngspice warned of the missing nodes and then rejected the
    card as a syntax error."""
    text, count = re.subn(r"(?m)^\.nodeset v\(xdut\..*\n(?:\+ .*\n)*", "", text)
    assert count == 1
    return text


def standin_params(kit):
    return tomllib.loads((CASES / f"ref_standin_{kit}.toml").read_text())


def with_design(params, iref_ua):
    changed = {**params, "reference": dict(params["reference"])}
    changed["reference"]["iref_ua"] = iref_ua
    return changed


def simulate(folder, kit, text, standin, temp=27, vdd=1.2):
    """Run a deck as signoff would: models, .temp and .param vdd beside the deck, cells included."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = text.split("\n", 1)
    body = "\n".join([title, *model_lines(kit), f".include {standin}",
                      f".temp {temp}", f".param vdd={vdd}", rest])
    code, output = run_deck(folder, body, kit)
    assert code == 0, output[-2000:]
    return output


def patched_standin(kit, folder):
    """A copy of the stand-in with the deliberate bug of ref_standin_dead_KIT.patch."""
    copy = Path(folder) / "tests" / "cases"
    copy.mkdir(parents=True)
    name = f"ref_standin_{kit}.spice"
    (copy / name).write_text((CASES / name).read_text())
    patch = CASES / f"ref_standin_dead_{kit}.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(patch)], check=True)
    return copy / name


def metered_standin(kit, folder):
    """A copy of the stand-in with a 0 V source in series with its Rs."""
    text = (CASES / f"ref_standin_{kit}.spice").read_text()
    text, count = re.subn(r"(?m)^XR1 rs ", "Vmeter rs rs_metered 0\nXR1 rs_metered ", text)
    assert count == 1
    path = Path(folder) / "metered.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def separate_deck(kit, params):
    lines = ["* reference at one condition, separate run", *reference.netlist_lines(kit, params),
             ".control", "op",
             "let copy = i(vcopy)", "let metered = i(v.xdut.xref.vmeter)", "let used = v(celsius)",
             "echo \"separate_copy_a = $&copy\"", "echo \"separate_rs_a = $&metered\"",
             "echo \"separate_temp_c = $&used\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def traced_startup(kit, params):
    """The startup deck, printing the supply of the operating point and of each transient's start."""
    text = startup.deck(kit, params)
    text, count = re.subn(r"(?m)^op$", "op\nlet supply_op = v(vdd)\necho \"supply_op_v = $&supply_op\"", text)
    assert count == 1
    runs = iter(["slow", "fast"])

    def trace(match):
        name = next(runs)
        return f"{match[0]}\nlet {name}_start = v(vdd)[0]\necho \"{name}_start_v = $&{name}_start\""

    text, count = re.subn(r"(?m)^tran .*$", trace, text)
    assert count == 2
    return text


def value(output, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{output[-1500:]}"
    return float(found[0])


# ------------------------------------------------------------------------------
# Runs, two ngspice at a time
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("refbenches")
    jobs = {}
    for kit in KITS:
        params = standin_params(kit)
        standin = CASES / f"ref_standin_{kit}.spice"
        jobs[kit, "reference"] = (kit, reference.deck(kit, params), standin, {})
        jobs[kit, "separate"] = (kit, separate_deck(kit, params),
                                 metered_standin(kit, root / kit / "metered"),
                                 {"temp": SEPARATE[1], "vdd": SEPARATE[0]})
        jobs[kit, "startup"] = (kit, startup.deck(kit, params), standin, {})
        jobs[kit, "startup_cold"] = (kit, traced_startup(kit, params), standin, {"temp": COLD})
        jobs[kit, "dead"] = (kit, startup.deck(kit, params),
                             patched_standin(kit, root / kit / "patched"), {})
        jobs[kit, "offset"] = (kit, without_conveyor_nodesets(offset.deck(kit, params)), standin, {})

    # SG13G2 stand-in: 2.12 uA at tt, 27 C, 1.2 V, so half of 4.2 uA is just under it
    params = standin_params("sg13g2")
    standin = CASES / "ref_standin_sg13g2.spice"
    jobs["sg13g2", "floor_inside"] = ("sg13g2", startup.deck("sg13g2", with_design(params, 4.2)), standin, {})
    jobs["sg13g2", "floor_past"] = ("sg13g2", startup.deck("sg13g2", with_design(params, 4.3)), standin, {})

    def one(key):
        kit, text, cells, conditions = jobs[key]
        folder = root / kit / key[1]
        return key, (simulate(folder, kit, text, cells, **conditions), folder)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, jobs))


# ------------------------------------------------------------------------------
# Reference deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_in_run_temperature_matches_a_separate_run(kit, runs):
    output, folder = runs[kit, "reference"]
    design, points = read_table((folder / TABLE).read_text())
    assert design == pytest.approx(standin_params(kit)["reference"]["iref_ua"] * 1e-6)
    in_run = points[SEPARATE[0], float(SEPARATE[1])]

    separate, _ = runs[kit, "separate"]
    assert value(separate, "separate_temp_c") == SEPARATE[1]
    assert in_run == pytest.approx(value(separate, "separate_copy_a"), rel=1e-3)

    # the point differs from the deck's own .temp, so a reverted temperature would show
    nominal = points[NOMINAL[0], float(NOMINAL[1])]
    assert abs(in_run / nominal - 1) > 0.05


@pytest.mark.parametrize("kit", KITS)
def test_copy_of_rs_carries_the_current_of_rs(kit, runs):
    separate, _ = runs[kit, "separate"]
    assert value(separate, "separate_copy_a") == pytest.approx(value(separate, "separate_rs_a"), rel=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_reference_deck_prints_every_point_and_the_spread(kit, runs):
    output, folder = runs[kit, "reference"]
    used = re.findall(r"(?m)^reference point: (\S+) V, (\S+) C asked, (\S+) C used", output)
    assert [(float(v), float(a)) for v, a, _ in used] == [(v, float(t)) for v in SUPPLIES for t in TEMPERATURES]
    assert all(float(asked) == float(back) for _, asked, back in used)

    text = report((folder / TABLE).read_text())
    figure = value(text, "iref_spread_pct")
    design, points = read_table((folder / TABLE).read_text())
    nominal = points[NOMINAL[0], float(NOMINAL[1])]
    assert figure == pytest.approx(max(abs(i / nominal - 1) for i in points.values()) * 100, rel=1e-5)

    # a beta multiplier's current rises with temperature: the hot end is the largest
    assert points[1.32, 125.0] > nominal > points[1.1, -40.0]
    assert 10 < figure < 60


# ------------------------------------------------------------------------------
# Startup deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_startup_ratios_near_one(kit, runs):
    output, _ = runs[kit, "startup"]
    assert not re.search(r"(?m)^error:", output)
    assert value(output, "slow_iref_ratio") == pytest.approx(1, abs=0.01)
    assert value(output, "fast_iref_ratio") == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("kit", KITS)
def test_dead_reference_stops_with_an_error(kit, runs):
    output, _ = runs[kit, "dead"]
    assert len(re.findall(r"(?m)^error: the reference carries .* below half its design current", output)) == 1
    assert "iref_ratio" not in output


def test_current_floor_is_half_the_design_value(runs):
    inside, _ = runs["sg13g2", "floor_inside"]
    assert not re.search(r"(?m)^error:", inside)
    assert value(inside, "slow_iref_ratio") == pytest.approx(1, abs=0.01)
    past, _ = runs["sg13g2", "floor_past"]
    assert re.search(r"(?m)^error: the reference carries", past)
    assert "iref_ratio" not in past


@pytest.mark.parametrize("kit", KITS)
def test_startup_supply_is_dc_in_the_operating_point_and_a_ramp_in_each_transient(kit, runs):
    output, _ = runs[kit, "startup_cold"]
    assert value(output, "supply_op_v") == pytest.approx(1.2)
    assert value(output, "slow_start_v") == 0
    assert value(output, "fast_start_v") == 0


@pytest.mark.parametrize("kit", KITS)
def test_startup_keeps_the_run_temperature_after_the_reset(kit, runs):
    cold, _ = runs[kit, "startup_cold"]
    assert re.findall(r"(?m)^temperature of the (\w+) ramp: (\S+) C$", cold) == [
        ("slow", f"{COLD:g}"), ("fast", f"{COLD:g}")]
    assert value(cold, "slow_iref_ratio") == pytest.approx(1, abs=0.01)
    assert value(cold, "fast_iref_ratio") == pytest.approx(1, abs=0.01)

    # the stand-in's current at -40 C is far from its 27 C value, so a fast
    # ramp run back at 27 C would give a ratio far from one
    current = r"(?m)^reference current in the operating point: (\S+) A$"
    warm, _ = runs[kit, "startup"]
    assert abs(float(re.search(current, cold)[1]) / float(re.search(current, warm)[1]) - 1) > 0.05


def test_startup_transient_steps():
    params = standin_params("sky130")
    text = startup.deck("sky130", params)
    assert re.findall(r"(?m)^\.param tramp=(\S+)$", text) == ["0.001"]

    # one conveyor on one supply, and the copy of Rs
    units = params["reference"]["rs_units"]
    assert len(re.findall(r"(?m)^V", text)) == 2 and len(re.findall(r"(?m)^X", text)) == 1 + units
    supply = re.search(r"(?m)^Vdd vdd 0 dc \{vdd\} pwl\((.*)\)$", text)[1].split()
    assert supply[:2] == ["0", "0"] and supply[-2:] == ["{tramp*1}", "{vdd*1}"]
    shares = [float(t.strip("{}").split("*")[1]) for t in supply[2::2]]
    assert shares == [float(v.strip("{}").split("*")[1]) for v in supply[3::2]]
    assert max(b - a for a, b in zip([0] + shares, shares)) == pytest.approx(0.1)

    # the slow transient, then the fast one after the ramp time is changed
    control = text[text.index(".control"):].splitlines()
    runs = [n for n, line in enumerate(control) if line.startswith("tran ")]
    assert [control[n] for n in runs] == ["tran 1u 0.0011 0 1e-05", "tran 1u 0.000101 0 1e-06"]
    assert control[runs[0] + 1:runs[1]].count("reset") == 1
    assert control.index("alterparam tramp = 1e-06") < control.index("reset") < runs[1]
    assert re.search(r"slow_rs find v\(xdut.xref.rs\) at=0\.0011$", text, re.M)
    assert re.search(r"fast_rs find v\(xdut.xref.rs\) at=0\.000101$", text, re.M)


# ------------------------------------------------------------------------------
# Offset deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_offset_deck_gives_the_planted_offset(kit, runs):
    output, _ = runs[kit, "offset"]
    assert value(output, "vos_mv") == pytest.approx(PLANTED_OFFSET_MV, abs=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_offset_deck_gives_the_planted_iz_ix_error(kit, runs):
    output, _ = runs[kit, "offset"]
    assert value(output, "iz_ix_error_pct") == pytest.approx((PLANTED_IZ_IX[kit] - 1) * 100, abs=1e-4)


# ------------------------------------------------------------------------------
# Spread arithmetic
# ------------------------------------------------------------------------------

def table(currents=None, design=1e-6, used=None, drop=(), extra=()):
    currents, used = currents or {}, used or {}
    lines = [f"design_iref_a {design}", "supply_v asked_c used_c iref_a"]
    for supply in SUPPLIES:
        for celsius in TEMPERATURES:
            key = (supply, celsius)
            if key not in drop:
                lines.append(f"{supply:g} {celsius} {used.get(key, celsius)} {currents.get(key, 1e-6)}")
    return "\n".join(lines + list(extra)) + "\n"


def test_spread_just_inside_and_past_ten_percent():
    inside = spread(*read_table(table({(1.1, 125): 1.0995e-6})))
    past = spread(*read_table(table({(1.1, 125): 1.1005e-6})))
    below = spread(*read_table(table({(1.32, -40): 0.8995e-6})))
    assert inside[0] == pytest.approx(9.95) and inside[0] < 10
    assert past[0] == pytest.approx(10.05) and past[0] > 10
    assert below == (pytest.approx(10.05), (1.32, -40.0))


def test_largest_deviation_in_both_orders():
    first = {(1.1, -40): 0.95e-6, (1.32, 125): 1.08e-6}
    second = {(1.1, -40): 0.92e-6, (1.32, 125): 1.05e-6}
    assert spread(*read_table(table(first))) == (pytest.approx(8), (1.32, 125.0))
    assert spread(*read_table(table(second))) == (pytest.approx(8), (1.1, -40.0))


def test_spread_is_relative_to_the_nominal_point():
    currents = {key: 2e-6 for key in [(s, t) for s in SUPPLIES for t in TEMPERATURES]}
    currents[1.2, 27] = 1.9e-6
    worst, _ = spread(*read_table(table(currents, design=2e-6)))
    assert worst == pytest.approx((2 / 1.9 - 1) * 100)


def test_nominal_current_floor():
    assert spread(*read_table(table({(1.2, 27): 1.0e-6}, design=2.0e-6)))[0] == 0
    with pytest.raises(TableError, match="below half its design current"):
        spread(*read_table(table({(1.2, 27): 0.99e-6}, design=2.0e-6)))


def test_temperature_read_back_must_match():
    read_table(table(used={(1.2, 85): 85.005}))
    with pytest.raises(TableError, match="ran at 27 C"):
        read_table(table(used={(1.32, -40): 27}))
    with pytest.raises(TableError, match="ran at 85.02 C"):
        read_table(table(used={(1.2, 85): 85.02}))


@pytest.mark.parametrize("text, message", [
    ("", "does not start"),
    ("supply_v asked_c used_c iref_a\n1.2 27 27 1e-6\n", "does not start"),
    (table().replace("supply_v asked_c", "supply asked"), "column line"),
    (table().replace("1.2 27 27 1e-06", "1.2 27 27 nan"), "is nan"),
    (table().replace("1.2 27 27 1e-06", "1.2 27 27 1.0e-0x"), "is not a number"),
    (table().replace("1.2 27 27 1e-06", "1.2 27 1e-06"), "unreadable point"),
    (table(drop={(1.1, 0)}), "lacks the points"),
    (table(drop={(1.2, 27)}), "lacks the points"),
    (table(extra=["1.2 27 27 1e-06"]), "twice"),
    (table(extra=["0.9 27 27 1e-06"]), "outside the sweep"),
])
def test_garbled_or_missing_table_fails(text, message):
    with pytest.raises(TableError, match=message):
        read_table(text)


def post(folder):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)} if folder else {"PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "willow.post.reference"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_figures_or_fails(tmp_path):
    missing = post(tmp_path)
    assert missing.returncode == 1 and missing.stdout.startswith("error:")
    assert post(None).returncode == 1

    (tmp_path / TABLE).write_text(table().replace("1.1 85 85 1e-06", "1.1 85 85"))
    garbled = post(tmp_path)
    assert garbled.returncode == 1 and "iref_spread_pct" not in garbled.stdout

    (tmp_path / TABLE).write_text(table({(1.1, -40): 0.9e-6}))
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert value(done.stdout, "iref_spread_pct") == pytest.approx(10)
    assert value(done.stdout, "iref_ua_1v1_m40c") == pytest.approx(0.9)
    assert value(done.stdout, "iref_ua_1v32_125c") == pytest.approx(1)


def test_point_names():
    assert point_name(1.1, -40.0) == "iref_ua_1v1_m40c"
    assert point_name(1.32, 0.0) == "iref_ua_1v32_0c"
    assert point_name(1.2, 125.0) == "iref_ua_1v2_125c"
    assert NOMINAL[0] in SUPPLIES and NOMINAL[1] in TEMPERATURES


# ------------------------------------------------------------------------------
# Parameters and generated decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("iref_ua"), "no usable"),
    (lambda r: r.update(iref_ua="two"), "no usable"),
    (lambda r: r.update(iref_ua=0), "not a current"),
    (lambda r: r.update(rs_units=0), "rs_units"),
    (lambda r: r.update(rs_units=2.0), "rs_units"),
    (lambda r: r.update(rs_unit_l_nm=True), "rs_unit_l_nm"),
])
def test_unusable_parameters_are_refused(change, message):
    params = standin_params("sky130")
    change(params["reference"])
    for module in (startup, reference):
        with pytest.raises(DeckError, match=message):
            module.deck("sky130", params)
    with pytest.raises(DeckError, match="no usable"):
        reference.deck("sky130", {})


def test_nokit_is_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        offset.deck("nokit", standin_params("sky130"))


@pytest.mark.parametrize("kit", KITS)
def test_copy_of_rs_follows_the_parameter_file(kit):
    params = standin_params(kit)
    lines = reference.replica_lines(kit, params, "xdut.xref.rs", "copy")
    units = [line for line in lines if line.startswith("XRcopy")]
    assert len(units) == params["reference"]["rs_units"]
    assert units[-1].split()[2] == "0" and all(line.split()[3] == "0" for line in units)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("module", [offset, startup, reference])
def test_committed_decks_are_generated(kit, module):
    params = tomllib.loads((ROOT / "willow" / "sizing" / f"params_{kit}.toml").read_text())
    name = module.__name__.rsplit(".", 1)[1]
    committed = (ROOT / "benches" / f"{name}_{kit}.sp").read_text()
    assert committed == module.deck(kit, params), f"rerun python3 -m willow.decks for {name}_{kit}.sp"
    assert "python3 -m willow.decks" in committed.split("\n")[1]
    assert not re.search(r"(?im)^\s*\.(temp|lib|include)\b", committed.replace(".control", ""))
