# ------------------------------------------------------------------------------
# tests/test_sg13g2_rules.py
# SG13G2 LU.b and wide-metal checks against the kit deck
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import pytest

from willow.build import build_one
from willow.checks import sg13g2_rules
from willow.checks import RULES
from willow.checks.__main__ import main
from willow.checks.sg13g2_rules import LU_B_REACH, WIDE_METAL_RULES, CheckError, lu_b, wide_metal
from willow.kits import PDK_ROOT, SG13G2

from cases.sg13g2_rule_layouts import COLUMNS, PITCH, all_cases, case_of, write_cases

DRC_DIR = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
DECK_TABLES = ("latchup", "metal1", "metaln", "topmetal2")
COMPARED = frozenset({"LU.b"} | {rule.name for rule in WIDE_METAL_RULES})
CASES = all_cases()


class DeckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Kit deck
# ------------------------------------------------------------------------------

def run_deck(gds, run_dir, tables=DECK_TABLES, top="TOP"):
    """Run the kit's KLayout deck on gds; the report file and the console text."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, "run_drc.py", f"--path={Path(gds).resolve()}", f"--run_dir={Path(run_dir).resolve()}",
               "--no_density", f"--topcell={top}", "--mp=1", "--density_thr=1",
               *(f"--table={table}" for table in tables)]
    try:
        result = subprocess.run(command, cwd=DRC_DIR, capture_output=True, text=True, timeout=600,
                                stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise DeckError(f"the kit deck did not run: {exc}") from exc
    output = result.stdout + result.stderr
    (Path(run_dir) / "deck.out").write_text(output)

    # exit 1 also means violations, so the text decides
    finished = f"tables '{' '.join(tables)}' completed"
    if result.returncode not in (0, 1) or "Traceback" in output or finished not in output:
        raise DeckError(f"the kit deck failed (exit {result.returncode}); see {run_dir}/deck.out")
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if len(reports) != 1:
        raise DeckError(f"the kit deck wrote {len(reports)} reports in {run_dir}")
    return reports[0], output


def read_report(report, output, cases, top="TOP"):
    """Rule names the deck found in each case, from its report database."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise DeckError(f"{report}: unreadable report ({exc})") from exc
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise DeckError(f"{report}: no categories or items")

    # every compared rule must have run
    ran = {element.findtext("name", "").strip("'") for element in categories.findall("category")}
    for rule in sorted(COMPARED):
        if rule not in ran or f"Executing rule {rule}\n" not in output:
            raise DeckError(f"the kit deck did not run rule {rule}")

    found = {case.name: set() for case in cases}
    by_name = {case.name: case for case in cases}
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in COMPARED:
            continue
        cell = item.findtext("cell", "").split("$")[0]
        if cell in by_name:
            found[cell].add(rule)
            continue
        if cell != top:
            raise DeckError(f"{report}: item of {rule} in unknown cell {cell!r}")
        text = " ".join(value.text or "" for value in item.iter("value"))
        numbers = re.findall(r"-?\d+(?:\.\d+)?", text)
        if len(numbers) < 2:
            raise DeckError(f"{report}: item of {rule} without a place: {text!r}")
        found[case_of(cases, float(numbers[0]), float(numbers[1])).name].add(rule)
    return found


@pytest.fixture(scope="module")
def case_gds(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("sg13g2_rules") / "cases.gds", CASES)


@pytest.fixture(scope="module")
def deck_found(case_gds, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("deck")
    start = time.monotonic()
    report, output = run_deck(case_gds, run_dir)
    print(f"\nkit deck on {len(CASES)} cases: {time.monotonic() - start:.1f} s")
    return read_report(report, output, CASES)


@pytest.fixture(scope="module")
def own_violations(case_gds):
    found = {case.name: [] for case in CASES}
    for check in (lu_b, wide_metal):
        for violation in check(case_gds):
            found[case_of(CASES, violation.x, violation.y).name].append(violation)
    return found


def by_name(name):
    return next(case for case in CASES if case.name == name)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_own_verdict(case, own_violations):
    assert {violation.rule for violation in own_violations[case.name]} == case.expected


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_deck_agrees(case, own_violations, deck_found):
    own = {violation.rule for violation in own_violations[case.name]}
    if case.deck_differs:
        # a known difference: the deck passes what LU.b's wording fails
        assert own == case.expected and deck_found[case.name] == set(), case.deck_differs
    else:
        assert deck_found[case.name] == own


def test_constants_match_kit_values():
    values = json.loads((DRC_DIR / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_b"] == LU_B_REACH
    keys = {"M1": "M1", "M2": "Mn", "M3": "Mn", "M4": "Mn", "M5": "Mn"}
    for rule in WIDE_METAL_RULES:
        if rule.name == "TM2.bR":
            key = "TM2_bR"
        else:
            metal, letter = rule.name.split(".")
            key = f"{keys[metal]}_{letter}"
        assert (values[key], values[f"{key}_w"], values[f"{key}_cr"]) == (rule.space, rule.width, rule.run), rule


# ------------------------------------------------------------------------------
# Measured values, against the drawn distances
# ------------------------------------------------------------------------------

def only(own_violations, name):
    violations = own_violations[name]
    assert len(violations) == 1, violations
    return violations[0]


def test_lu_b_distance(own_violations):
    # N+ from 20.1 to 20.4 um right of the tie
    assert only(own_violations, "lu_past").value == pytest.approx(20.4, abs=0.003)

    # 0.3 um square with its near corner 20.1 um away at 45 degrees
    assert only(own_violations, "lu_diagonal_past").value == pytest.approx(20.1 + 0.3 * math.sqrt(2), abs=0.01)


@pytest.mark.parametrize("name, sign", [("lu_bar_up", 1), ("lu_bar_down", -1)])
def test_lu_b_farthest_end(own_violations, name, sign):
    # the bar's far corner is 20.8 um across and 6 um along from the tie's corner
    violation = only(own_violations, name)
    assert violation.value == pytest.approx(math.hypot(20.8, 6.0), abs=0.003)
    index = [case.name for case in CASES].index(name)
    row_y = (index // COLUMNS) * PITCH / 1000
    assert sign * (violation.y - row_y) > 5.0


@pytest.mark.parametrize("name, space, run", [
    ("m1_space_past", 0.215, 2.0), ("m2_run_past", 0.235, 1.005), ("m2_ten_past", 0.595, 10.5),
    ("tm2_run_past", 4.95, 50.005), ("m2_split_long_first", 0.235, 2.2), ("m2_split_long_last", 0.235, 2.2),
])
def test_spacing_values(own_violations, name, space, run):
    violation = only(own_violations, name)
    assert violation.value == pytest.approx(space, abs=1e-6)
    assert f"run {run:.3f} um" in violation.detail


@pytest.mark.parametrize("name", ["m2_split_long_first", "m2_split_long_last"])
def test_longest_wide_stretch(own_violations, name):
    assert "wide over 1.200 um" in only(own_violations, name).detail


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def two_tops(path):
    layout = kdb.Layout()
    for name in ("A", "B"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*SG13G2.gds_layer("m2"))).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a layout " * 40)
    return path


def truncated(path, case_gds):
    data = case_gds.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


@pytest.mark.parametrize("check", [lu_b, wide_metal], ids=["lu_b", "wide_metal"])
@pytest.mark.parametrize("make, message", [
    ("missing", "no such file"), ("garbled", "unreadable"), ("truncated", "unreadable"),
    ("empty", "unreadable"), ("two_tops", "2 top cells"), ("no_cells", "0 top cells"),
])
def test_bad_input_fails(check, make, message, tmp_path, case_gds):
    path = tmp_path / "bad.gds"
    if make == "garbled":
        garbled(path)
    elif make == "truncated":
        truncated(path, case_gds)
    elif make == "two_tops":
        two_tops(path)
    elif make == "empty":
        path.write_bytes(b"")
    elif make == "no_cells":
        kdb.Layout().write(str(path))
    with pytest.raises(CheckError, match=message):
        check(path)


def test_command_line(tmp_path, case_gds, capsys):
    assert {"sg13g2_lu_b", "sg13g2_wide_metal"} <= set(RULES)

    # violations
    assert main(["sg13g2_wide_metal", "--kit", "sg13g2", str(case_gds)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("willow.checks: FAIL: sg13g2_wide_metal")
    expected = sum("M2.e" in case.expected for case in CASES)
    assert sum(": M2.e: at " in line for line in lines) == expected == 8

    # a clean file and an unread one
    clean = tmp_path / "clean.gds"
    write_cases(clean, [by_name("m2_space_inside")])
    assert main(["sg13g2_wide_metal", "--kit", "sg13g2", str(clean)]) == 0
    assert main(["sg13g2_wide_metal", "--kit", "sg13g2", str(clean), str(tmp_path / "missing.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "violations 0, not checked 1" in lines[-1]
    assert main(["nokit_rule", "--kit", "sg13g2", str(clean)]) == 2
    # an SG13G2 rule cannot judge another kit's layout
    assert main(["sg13g2_lu_b", "--kit", "sky130", str(clean)]) == 1


def test_module_runs(tmp_path):
    clean = write_cases(tmp_path / "clean.gds", [by_name("lu_inside")])
    result = subprocess.run([sys.executable, "-m", "willow.checks", "sg13g2_lu_b", "--kit", "sg13g2", str(clean)],
                            capture_output=True, text=True, cwd=Path(sg13g2_rules.__file__).parents[2])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().startswith("willow.checks: PASS: sg13g2_lu_b on sg13g2: files 1, runs 1")


# ------------------------------------------------------------------------------
# Deck failures
# ------------------------------------------------------------------------------

def test_deck_without_a_rule_fails(case_gds, tmp_path):
    # the metal1 table alone runs no LU.b
    report, output = run_deck(case_gds, tmp_path, tables=("metal1",))
    with pytest.raises(DeckError, match="LU.b"):
        read_report(report, output, CASES)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "bad.lyrdb"
    report.write_text("<report-database><categories>")
    with pytest.raises(DeckError):
        read_report(report, "", CASES)


def test_deck_on_garbled_layout_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck(garbled(tmp_path / "bad.gds"), tmp_path / "run")


# ------------------------------------------------------------------------------
# A built cell
# ------------------------------------------------------------------------------

def test_built_cell_is_clean(tmp_path):
    gds = tmp_path / "gds" / "mirror_n_min_x2.gds"
    build_one("sg13g2", "mirror_n_min_x2", tmp_path)
    assert lu_b(gds) == []
    assert wide_metal(gds) == []
