# ------------------------------------------------------------------------------
# tests/test_full.py
# Short-form coverage and full-run digest checks
# ------------------------------------------------------------------------------

import csv
import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from willow.full import FullError, covers, idle_rows, uncovered
from willow.full import __main__ as full
from willow.full import coverage, digest, summary

from conftest import ROOT

LIMITS = """
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = 125
res     = "low"
cap     = "low"

[[spec]]
name   = "bandwidth"
figure = "ccii.bw_mhz"
min    = 5
at     = {temp = [-40, 125], vdd = [1.1, 1.32]}

[[spec]]
name   = "gain"
figure = "ccii.gain"
min    = 0.97
max    = 1.03
at     = {temp = [-40, 125], vdd = [1.1, 1.32]}

[[spec]]
name    = "noise"
figure  = "ccii.noise"
max     = 1
stretch = true
"""

SHORT = """
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 125
res     = "low"
cap     = "low"

[[spec]]
name   = "bandwidth"
figure = "ccii.bw_mhz"
min    = 5

[[spec]]
name   = "gain"
figure = "ccii.gain"
min    = 0.97
max    = 1.03
"""

FAR_BANDWIDTH = 9.0
FAR_GAIN = 1.0


def write_values(path, values):
    """values: (row, where, value) rows, schematic netlist."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(coverage.VALUES_COLUMNS)
        for row, where, value in values:
            writer.writerow([row, where, repr(value), "", "schematic"])
    return path


def full_points():
    return [f"{corner} temp={temp} vdd={vdd}" for corner in ("tt", "ff")
            for temp in (-40, 125) for vdd in (1.1, 1.32)]


def values_with(changes):
    """Every full point far from its limits, but the ones given."""
    rows = []
    for where in full_points():
        rows.append(("bandwidth", where, changes.get(("bandwidth", where), FAR_BANDWIDTH)))
        rows.append(("gain", where, changes.get(("gain", where), FAR_GAIN)))
    return rows


@pytest.fixture
def tables(tmp_path):
    (tmp_path / "full.toml").write_text(LIMITS)
    (tmp_path / "short.toml").write_text(SHORT)
    return tmp_path


def run_gaps(tables, changes):
    values = write_values(tables / "values.csv", values_with(changes))
    return coverage.check_kit(tables / "full.toml", tables / "short.toml", values)


INSIDE = "ff temp=125 vdd=1.32"
OUTSIDE = "ff temp=125 vdd=1.1"


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

def test_worst_point_inside_the_short_form_passes(tables):
    assert run_gaps(tables, {("bandwidth", INSIDE): 6.0}) == []


def test_worst_point_just_outside_the_short_form_fails(tables):
    found = run_gaps(tables, {("bandwidth", OUTSIDE): 6.0})
    assert [(row, str(point), why) for row, point, _, why in found] == \
        [("bandwidth", "ff res=low cap=low 125 C 1.1 V", "worst point")]


@pytest.mark.parametrize("order", [(6.0, 7.0), (7.0, 6.0)])
def test_worst_of_unequal_values_in_both_orders(tables, order):
    inside, outside = order
    found = run_gaps(tables, {("bandwidth", INSIDE): inside, ("bandwidth", OUTSIDE): outside})
    expected = [] if inside < outside else [("bandwidth", OUTSIDE)]
    assert [(row, "ff temp=125 vdd=1.1") for row, _, _, _ in found] == expected


@pytest.mark.parametrize("order", [(0.98, 1.025), (1.025, 0.98)])
def test_two_sided_worst_in_both_orders(tables, order):
    inside, outside = order
    found = run_gaps(tables, {("gain", INSIDE): inside, ("gain", OUTSIDE): outside})
    # 1.025 is 0.005 from 1.03, nearer than 0.98 is to 0.97; band 0.06, so 8.3 % of it
    assert [row for row, _, _, _ in found] == ([] if inside == 1.025 else ["gain"])


def test_near_points_just_inside_and_past_five_percent(tables):
    near = run_gaps(tables, {("bandwidth", INSIDE): 5.1, ("bandwidth", OUTSIDE): 5.0 + 0.049 * 5})
    apart = run_gaps(tables, {("bandwidth", INSIDE): 5.1, ("bandwidth", OUTSIDE): 5.0 + 0.051 * 5})
    assert [why for _, _, _, why in near] == ["within 5% of a limit"]
    assert apart == []


def test_near_points_past_the_limit_count_too(tables):
    found = run_gaps(tables, {("bandwidth", INSIDE): 4.0, ("bandwidth", OUTSIDE): 5.0 - 0.04 * 5})
    assert [why for _, _, _, why in found] == ["within 5% of a limit"]


def test_two_sided_margin_is_a_share_of_the_band():
    spec = {"name": "gain", "min": 0.97, "max": 1.03}
    assert coverage.margin(spec, 1.027) == pytest.approx(0.05)
    assert coverage.margin(spec, 0.967) == pytest.approx(-0.05)
    assert coverage.margin({"name": "peak", "max": 1}, 0.96) == pytest.approx(0.04)
    assert coverage.margin({"name": "bw", "min": 5}, 4.5) == pytest.approx(-0.1)


def test_stretch_rows_are_not_judged(tables):
    rows = values_with({}) + [("noise", "ff temp=125 vdd=1.1", 5.0)]
    values = write_values(tables / "values.csv", rows)
    assert coverage.check_kit(tables / "full.toml", tables / "short.toml", values) == []


def test_a_tie_at_the_worst_value_needs_one_of_its_points(tables):
    assert run_gaps(tables, {("bandwidth", INSIDE): 6.0, ("bandwidth", OUTSIDE): 6.0}) == []
    (tables / "short.toml").write_text(SHORT.replace('name    = "ff_hot"', 'name    = "ff_hot"\n'
                                                     'temp    = 27').replace("temp    = 125\n", "", 1))
    found = run_gaps(tables, {("bandwidth", INSIDE): 6.0, ("bandwidth", OUTSIDE): 6.0})
    assert [(str(point), why) for row, point, _, why in found if row == "bandwidth"] == \
        [("ff res=low cap=low 125 C 1.1 V", "worst point")]


def test_short_row_missing_is_a_gap(tables):
    (tables / "short.toml").write_text(SHORT.replace('name   = "gain"', 'name   = "gain_other"'))
    assert [(row, why) for row, _, _, why in run_gaps(tables, {})] == [("gain", "the short form has no such row")]


def test_short_row_corners_restrict_its_points(tables):
    (tables / "short.toml").write_text(SHORT.replace('max    = 1.03', 'max    = 1.03\ncorners = ["tt"]'))
    found = run_gaps(tables, {("gain", INSIDE): 1.029})
    assert [(row, why) for row, _, _, why in found] == [("gain", "worst point")]


def test_sampled_row_without_corners_runs_at_tt_alone(tables):
    # signoff samples such a row at the typical corner only (signoff help spec)
    corners, _ = coverage.load_limits(tables / "full.toml")
    sampled = {"name": "offset", "samples": 40}
    assert {point.process for point in coverage.row_points(corners, sampled)} == {"tt"}
    named = dict(sampled, corners=["tt", "ff"])
    assert {point.process for point in coverage.row_points(corners, named)} == {"tt", "ff"}
    assert {point.process for point in coverage.row_points(corners, {"name": "gain"})} == \
        {corner.process for corner in corners.values()}


def test_missing_values_file_fails(tables):
    with pytest.raises(FullError, match="no sign-off values"):
        coverage.check_kit(tables / "full.toml", tables / "short.toml", tables / "none.csv")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("row,where,value,unit,netlist\n", "has no values"),
    ("row,where,value\n", "columns"),
    ("row,where,value,unit,netlist\nbandwidth,tt temp=27 vdd=1.2,fast,MHz,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nbandwidth,tt temp=27 vdd=1.2,nan,MHz,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nbandwidth,tt temp=27,6,MHz\n", "4 fields"),
    ("row,where,value,unit,netlist\nbandwidth,somewhere hot,6,MHz,schematic\ngain,tt,1,,schematic\n",
     "unread place"),
    ("row,where,value,unit,netlist\nbandwidth,nokit temp=27,6,MHz,schematic\ngain,tt,1,,schematic\n",
     "names no corner"),
    ("row,where,value,unit,netlist\nbandwidth,tt cload=1p,6,MHz,schematic\ngain,tt,1,,schematic\n",
     "sets cload"),
])
def test_garbled_values_file_fails(tables, text, message):
    (tables / "values.csv").write_text(text)
    with pytest.raises(FullError, match=message):
        coverage.check_kit(tables / "full.toml", tables / "short.toml", tables / "values.csv")


def test_a_row_without_values_is_a_gap(tables):
    # a row with no value in the run has no line; the gap fails unless pending lists it
    (tables / "values.csv").write_text("row,where,value,unit,netlist\nbandwidth,tt temp=27 vdd=1.2,6,MHz,schematic\n")
    found = coverage.check_kit(tables / "full.toml", tables / "short.toml", tables / "values.csv")
    assert ("gain", None) in [(row, point) for row, point, _, _ in found]
    assert [why for row, _, _, why in found if row == "gain"] == ["the full run has no value of the row"]


def test_sample_places_are_read(tables):
    corners, _ = coverage.load_limits(tables / "full.toml")
    point = coverage.parse_where("ff temp=-40 vdd=1.1, 3sigma of 40 samples", corners)
    assert point == coverage.Point("ff", "low", "low", -40.0, 1.1)
    assert coverage.parse_where("ff", corners) == coverage.Point("ff", "low", "low", 125.0, 1.32)


def test_extracted_values_are_judged_before_the_schematic(tables):
    path = tables / "values.csv"
    write_values(path, values_with({}))
    with open(path, "a", newline="") as handle:
        writer = csv.writer(handle)
        for where in full_points():
            value = 5.1 if where == OUTSIDE else FAR_BANDWIDTH
            writer.writerow(["bandwidth", where, value, "MHz", "extracted"])
            writer.writerow(["gain", where, FAR_GAIN, "", "extracted"])
    found = coverage.check_kit(tables / "full.toml", tables / "short.toml", path)
    assert [(row, why) for row, _, _, why in found] == [("bandwidth", "worst point")]


def test_locked_short_forms_read_with_the_full_tables():
    for kit in ("sky130", "sg13g2"):
        full_corners, full_rows = coverage.load_limits(ROOT / "signoff" / f"ccii_{kit}.limits.toml")
        short_corners, short_rows = coverage.load_limits(ROOT / "signoff" / f"ccii_{kit}_short.limits.toml")
        assert set(short_rows) == set(full_rows)
        assert len(short_corners) == {"sky130": 17, "sg13g2": 16}[kit]
        for spec in full_rows.values():
            assert coverage.row_points(full_corners, spec)


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def test_rows_stand_for_items():
    assert covers("willow:short:coverage", "willow:short:coverage:sky130:gain")
    assert covers("willow:short:coverage:sky130*", "willow:short:coverage:sky130:gain")
    assert not covers("willow:short:coverage:sg13g2", "willow:short:coverage:sky130:gain")
    assert not covers("willow:short:cover", "willow:short:coverage:sky130")
    assert uncovered(["a:b:c", "a:d"], ["a:b"]) == ["a:d"]
    assert idle_rows("a:b", ["a:b:c"], ["a:b:c", "a:b:x", "z"]) == ["a:b:x"]


def pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("# header\n\n" + "".join(f"{row}  a reason\n" for row in rows))
    return path


def test_judge_fails_an_unlisted_item_and_an_idle_row(tmp_path, capsys):
    items = {"willow:full:stale:sky130": "changed"}
    assert full.judge("t", items, full.STALE, pending(tmp_path, ["willow:full:stale"])) == 0
    assert full.judge("t", items, full.STALE, pending(tmp_path, ["willow:other"])) == 1
    assert full.judge("t", {}, full.STALE, pending(tmp_path, ["willow:full:stale"])) == 1
    assert full.judge("t", {}, full.STALE, pending(tmp_path, [])) == 0
    assert "remove it" in capsys.readouterr().out


def test_judge_fails_without_a_pending_list(tmp_path):
    with pytest.raises(FullError, match="no pending list"):
        full.judge("t", {}, full.STALE, tmp_path / "none")


# ------------------------------------------------------------------------------
# Digest
# ------------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path):
    """A copy of what the SKY130 full configuration reads."""
    for folder in ("signoff", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copytree(ROOT / "willow", tmp_path / "willow", ignore=shutil.ignore_patterns("__pycache__"))
    netlist = ROOT / "build" / "sky130" / "spice" / "ccii_top.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is not built; run make schematics")
    (tmp_path / "build" / "sky130" / "spice").mkdir(parents=True)
    shutil.copyfile(netlist, tmp_path / "build" / "sky130" / "spice" / "ccii_top.spice")
    return tmp_path


CONFIG = Path("signoff/ccii_sky130.toml")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_inputs_name_every_part(project):
    found = digest.inputs(CONFIG, project)
    labels = set(found)
    assert {"config:signoff/ccii_sky130.toml", "config:signoff/ccii_sky130.limits.toml",
            "config:signoff/ccii_sky130.common.toml", "netlist:build/sky130/spice/ccii_top.spice",
            "deck:benches/offset_sky130.sp", "deck:benches/ccii_sky130_range.sp",
            "deck:benches/ccii_sky130_track.sp", "source:willow/post/ccii.py",
            "source:willow/post/command.py", "model:sky130A/libs.tech/ngspice/spinit"} <= labels
    assert any(label.startswith("model:sky130A/libs.tech/combined/continuous/") for label in labels)
    assert digest.inputs(CONFIG, project) == found


def test_changed_netlist_changes_the_digest(project):
    before = digest.inputs(CONFIG, project)
    netlist = project / "build" / "sky130" / "spice" / "ccii_top.spice"
    netlist.write_text("* a comment line only\n" + netlist.read_text())
    assert digest.inputs(CONFIG, project) == before
    text = netlist.read_text()
    line = next(line for line in text.splitlines() if line.startswith("X") and " w=" in line)
    netlist.write_text(text.replace(line, line.replace(" w=", " w=1", 1), 1))
    after = digest.inputs(CONFIG, project)
    assert digest.differences(before, after) == ["netlist:build/sky130/spice/ccii_top.spice: changed"]
    assert digest.digest(after) != digest.digest(before)


def test_changed_deck_limits_and_imported_module_change_the_digest(project):
    before = digest.inputs(CONFIG, project)
    edit(project / "benches" / "offset_sky130.sp", "Rload x mid 5k", "Rload x mid 4k")
    edit(project / "willow" / "post" / "command.py", "\n", "\nSPARE = 1\n")
    edit(project / "signoff" / "ccii_sky130.limits.toml", "max    = 150", "max    = 140")
    assert digest.differences(before, digest.inputs(CONFIG, project)) == [
        "config:signoff/ccii_sky130.limits.toml: changed", "deck:benches/offset_sky130.sp: changed",
        "source:willow/post/command.py: changed"]


def test_decks_that_a_command_names_are_digested(project):
    before = digest.inputs(CONFIG, project)
    edit(project / "benches" / "ccii_sky130_drive.sp", "Ix 0 x dc 0 ac 1", "Ix 0 x dc 0 ac 2")
    assert digest.differences(before, digest.inputs(CONFIG, project)) == [
        "deck:benches/ccii_sky130_drive.sp: changed"]
    (project / "benches" / "ccii_sky130_track.sp").unlink()
    with pytest.raises(FullError, match="no deck benches/ccii_sky130_track.sp"):
        digest.inputs(CONFIG, project)


def test_command_decks_are_its_sp_words():
    assert digest.command_decks("python3 -m willow.post.ccii --deck benches/a_b.sp --deck c.SP --tracking-corner tt") == [
        "benches/a_b.sp", "c.SP"]
    assert digest.command_decks("python3 -m willow.post.ccii") == []


def test_missing_netlist_or_deck_fails(project):
    (project / "benches" / "offset_sky130.sp").unlink()
    with pytest.raises(FullError, match="no deck benches/offset_sky130.sp"):
        digest.inputs(CONFIG, project)
    (project / "build" / "sky130" / "spice" / "ccii_top.spice").unlink()
    with pytest.raises(FullError, match="no schematic netlist"):
        digest.inputs(CONFIG, project)


def fake_extract(monkeypatch, project, text, code=0):
    """signoff extract replaced by a stand-in that writes text as the extracted netlist."""
    calls = []

    def run(command, cwd, **options):
        calls.append(command)
        if code == 0 and text is not None:
            path = Path(cwd) / "build" / "extracted" / f"{command[-1]}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        return subprocess.CompletedProcess(command, code, "", "" if code == 0 else "no layout")
    monkeypatch.setattr(subprocess, "run", run)
    return calls


def test_a_layout_adds_its_extracted_netlist(project, monkeypatch):
    edit(project / "signoff" / "ccii_sky130.common.toml", 'layout    = ""', 'layout    = "build/top.gds"')
    calls = fake_extract(monkeypatch, project, "* extracted\n.subckt ccii_top VDD VSS Y X Z\nR1 X Y 1\n.ends\n")
    found = digest.inputs(CONFIG, project)
    assert calls == [["signoff", "extract", str(CONFIG), "ccii_top"]]
    assert "extracted:ccii_top" in found
    # comments do not count, a changed wire does
    fake_extract(monkeypatch, project, "* other comment\n.subckt ccii_top VDD VSS Y X Z\nR1 X Y 1\n.ends\n")
    assert digest.inputs(CONFIG, project)["extracted:ccii_top"] == found["extracted:ccii_top"]
    fake_extract(monkeypatch, project, ".subckt ccii_top VDD VSS Y X Z\nR1 X Y 2\n.ends\n")
    assert digest.inputs(CONFIG, project)["extracted:ccii_top"] != found["extracted:ccii_top"]


@pytest.mark.parametrize("text, code", [(None, 0), ("x", 1)])
def test_a_failed_extraction_fails(project, monkeypatch, text, code):
    edit(project / "signoff" / "ccii_sky130.common.toml", 'layout    = ""', 'layout    = "build/top.gds"')
    stale = project / "build" / "extracted" / "ccii_top.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text("* an extraction from before\n")
    fake_extract(monkeypatch, project, text, code)
    with pytest.raises(FullError, match="signoff extract of ccii_top failed"):
        digest.inputs(CONFIG, project)


def test_garbled_configuration_fails(project):
    (project / "signoff" / "ccii_sky130.common.toml").write_text("[library\n")
    with pytest.raises(FullError, match="not readable TOML"):
        digest.inputs(CONFIG, project)


def test_missing_model_file_fails(project, tmp_path_factory):
    kit_root = tmp_path_factory.mktemp("pdk")
    with pytest.raises(FullError, match="missing|no model library"):
        digest.inputs(CONFIG, project, pdk_root=kit_root)


def test_comments_and_blank_lines_are_dropped():
    text = "* title\n\nR1 a b 1k ; note\n  * indented\nC1 a 0 1p  \necho \"a ; b\"\n"
    assert digest.without_comments(text) == "R1 a b 1k ; note\nC1 a 0 1p\necho \"a ; b\"\n"


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def recorded(project, folder):
    inputs_file = project / "inputs.json"
    found = digest.inputs(CONFIG, project)
    inputs_file.write_text(json.dumps({"digest": digest.digest(found), "inputs": found,
                                       "started": "2026-12-24T00:00:00+00:00", "commit": "abc"}))
    output = project / "run.out"
    output.write_text("PASS  lock\nSIGNOFF OPEN ccii_sky130\n")
    values = write_values(project / "values.csv", [("rx", "tt temp=27 vdd=1.1", 40.0)])
    return full.record_run(CONFIG, "test-run", inputs_file, output, values, {"wall_s": 1, "cpu_s": 2},
                           folder=folder, root=project)


def test_record_round_trip_and_stale_check(project, monkeypatch):
    folder = project / "doc" / "full_runs"
    path = recorded(project, folder)
    record, values = full.load_record(CONFIG, folder)
    assert record["verdict"] == "SIGNOFF OPEN ccii_sky130" and values.is_file()
    assert full.stale_items(["sky130"], folder, project) == {}

    edit(project / "benches" / "offset_sky130.sp", "Rload x mid 5k", "Rload x mid 4k")
    stale = full.stale_items(["sky130"], folder, project)
    assert list(stale) == ["willow:full:stale:sky130"]
    assert "deck:benches/offset_sky130.sp: changed" in stale["willow:full:stale:sky130"]

    # a record whose digest no longer matches its own inputs is refused
    text = json.loads(path.read_text())
    text["inputs"]["deck:benches/offset_sky130.sp"] = "0" * 64
    path.write_text(json.dumps(text))
    with pytest.raises(FullError, match="does not match its own inputs"):
        full.load_record(CONFIG, folder)


def test_record_refuses_inputs_changed_during_the_run(project):
    inputs_file = project / "inputs.json"
    found = digest.inputs(CONFIG, project)
    inputs_file.write_text(json.dumps({"digest": digest.digest(found), "inputs": found,
                                       "started": "now", "commit": "abc"}))
    edit(project / "benches" / "ccii_sky130_range.sp", "Rload x mid 100k", "Rload x mid 90k")
    output = project / "run.out"
    output.write_text("SIGNOFF OPEN ccii_sky130\n")
    with pytest.raises(FullError, match="inputs changed during the run"):
        full.record_run(CONFIG, "r", inputs_file, output, project / "values.csv", {}, folder=project / "records",
                        root=project)


def test_record_needs_a_verdict_line(project):
    inputs_file = project / "inputs.json"
    found = digest.inputs(CONFIG, project)
    inputs_file.write_text(json.dumps({"digest": digest.digest(found), "inputs": found,
                                       "started": "now", "commit": "abc"}))
    output = project / "run.out"
    output.write_text("PASS  lock\n")
    values = write_values(project / "values.csv", [("rx", "tt", 40.0)])
    with pytest.raises(FullError, match="no SIGNOFF verdict line"):
        full.record_run(CONFIG, "r", inputs_file, output, values, {}, folder=project / "records", root=project)


def test_no_record_is_a_stale_and_a_coverage_item(project):
    folder = project / "doc" / "none"
    assert list(full.stale_items(["sky130"], folder, project)) == ["willow:full:stale:sky130"]
    assert list(full.coverage_items(["sky130"], folder, project)) == ["willow:short:coverage:sky130"]


# ------------------------------------------------------------------------------
# Sampled rows of the full tables
# ------------------------------------------------------------------------------

def sampled_rows(kit):
    corners, _ = coverage.load_limits(ROOT / "signoff" / f"ccii_{kit}.limits.toml")
    table = tomllib.loads((ROOT / "signoff" / f"ccii_{kit}.limits.toml").read_text())
    return corners, [spec for spec in table["spec"] if spec.get("samples") and not spec.get("stretch")]


@pytest.mark.parametrize("kit, row", [(kit, row) for kit in ("sky130", "sg13g2")
                                      for row in ("offset", "iz_ix_gain_mismatch")])
def test_full_sampled_rows_cover_every_corner(kit, row):
    """A row with samples runs them at the typical corner alone unless it names its corners
    (signoff help spec), so the full table reaches every corner only through that list."""
    corners, rows = sampled_rows(kit)
    spec = next(spec for spec in rows if spec["name"] == row)
    sampled = spec.get("corners", ["tt"])
    assert sorted(sampled) == sorted(corners), f"{row} samples {sampled} of {sorted(corners)}"


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

SAMPLED = LIMITS + """
[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
min       = -12
max       = 12
unit      = "mV"
samples   = 40
statistic = "3sigma"
at        = {temp = [-40], vdd = [1.1]}
"""


def test_summary_reads_mean_and_sigma_back_from_the_bounds(tables):
    (tables / "full.toml").write_text(SAMPLED)
    # mean 1.5 mV and sigma 2 mV give the bounds -4.5 and 7.5 mV
    rows = values_with({}) + [("offset", "tt temp=-40 vdd=1.1, 3sigma of 40 samples", 7.5),
                              ("offset", "tt temp=-40 vdd=1.1, 3sigma of 40 samples", -4.5),
                              ("offset", "ff temp=-40 vdd=1.1, 3sigma of 40 samples", -1.0),
                              ("offset", "ff temp=-40 vdd=1.1, 3sigma of 40 samples", 1.0)]
    values = write_values(tables / "values.csv", rows)
    text = summary.sample_table("sky130", {"run": "r"}, tables / "full.toml", values)
    assert "   * - offset\n     - tt -40 C 1.1 V\n     - 1.5\n     - 2\n" in text
    assert "   * - offset\n     - ff res=low cap=low -40 C 1.1 V\n     - 0\n     - 0.333\n" in text


def test_summary_refuses_a_sampled_point_without_two_bounds(tables):
    (tables / "full.toml").write_text(SAMPLED)
    rows = values_with({}) + [("offset", "tt temp=-40 vdd=1.1, 3sigma of 40 samples", 7.5)]
    values = write_values(tables / "values.csv", rows)
    with pytest.raises(FullError, match="not the two 3-sigma bounds"):
        summary.sample_table("sky130", {"run": "r"}, tables / "full.toml", values)


@pytest.mark.parametrize("order", [(6.0, 7.0), (7.0, 6.0)])
def test_summary_names_the_worst_value_in_both_orders(tables, order):
    values = write_values(tables / "values.csv", values_with({("bandwidth", INSIDE): order[0],
                                                             ("bandwidth", OUTSIDE): order[1]}))
    text = summary.row_table("sky130", {"run": "r"}, tables / "full.toml", values)
    where = INSIDE if order[0] < order[1] else OUTSIDE
    assert f"   * - bandwidth\n     - at least 5\n     - 6\n     - \n     - {where}\n     - 0 of 8\n" in text


def test_summary_writes_a_row_without_values(tables):
    rows = [row for row in values_with({}) if row[0] != "gain"]
    text = summary.row_table("sky130", {"run": "r"}, tables / "full.toml", write_values(tables / "values.csv", rows))
    assert "   * - gain\n     - 0.97 to 1.03\n     - no value\n     - \n     - the run holds no value of the row\n" \
        "     - 0 of 0\n" in text


@pytest.mark.parametrize("text, message", [("{", "not readable JSON"), ('{"run": "r"}', "has no digest")])
def test_garbled_record_fails(project, text, message):
    folder = project / "doc" / "full_runs"
    folder.mkdir(parents=True)
    (folder / "ccii_sky130.json").write_text(text)
    with pytest.raises(FullError, match=message):
        full.stale_items(["sky130"], folder, project)
    with pytest.raises(FullError, match=message):
        full.coverage_items(["sky130"], folder, project)


def test_command_line_fails_on_a_garbled_record(tmp_path, capsys):
    (tmp_path / "ccii_sky130.json").write_text("{")
    assert full.main(["digest", "--kit", "sky130", "--records", str(tmp_path)]) == 1
    assert "not readable JSON" in capsys.readouterr().err


def test_canonical_netlist_ignores_node_numbering_and_order():
    first = ("* extracted\n.subckt ccii_top VDD VSS Y X Z\nX1 X bn__label0xt1 VSS VSS nmos w=1u\n"
             "Rw2 bn__label0xt1 bn 3.5\n.ends ccii_top\n")
    second = ("* extracted again\n.subckt ccii_top VDD VSS Y X Z\nRw7 bn__label0xt8 bn 3.5\n"
              "X4 X bn__label0xt8 VSS VSS nmos w=1u\n.ends ccii_top\n")
    assert digest.canonical_netlist(first) == digest.canonical_netlist(second)
    # a changed wire, device size or net does count
    for changed in (second.replace("3.5", "3.6"), second.replace("w=1u", "w=2u"), second.replace("X4 X", "X4 Z")):
        assert digest.canonical_netlist(changed) != digest.canonical_netlist(first)
