# ------------------------------------------------------------------------------
# tests/test_study_faults.py
# Reading the rows of a schematic fault run
# ------------------------------------------------------------------------------

import math

import pytest

from willow.study.faults import FaultError, parse_rows

OUTPUT = """\
startup tt temp=-40 vdd=0.9: slow_rs=0.052415, fast_rs=0.019097, slow_iref_ratio=1.0001, fast_iref_ratio=0.36436
row startup_slow, met on the schematic: 1.00003 (at least 0.95, at most 1.05) at tt temp=27 vdd=1.32; 6 values from 1 to 1
row startup_fast_0v9, missed on the schematic: 0.36436 (at least 0.95, at most 1.05) at tt temp=-40 vdd=0.9; 3 values from 0.36436 to 1.0005, 1 outside
row y_range_low, met on the schematic: 27 mV (at most 150) at tt temp=125 vdd=1.1; 6 values from 0 to 27
row y_range_high, met on the schematic: 0 mV (at most 150) at ss temp=-40.0 vdd=1.1
row rx, not measured: 6 of 6 runs gave no value
Not a sign-off. Schematic of ccii_top; runs in build/signoff/ccii_sky130.sim.startup/spec
"""


def test_rows_are_read_with_verdict_worst_and_place():
    rows = parse_rows(OUTPUT)
    assert rows["startup_slow"] == {"met": True, "worst": 1.00003, "where": "tt temp=27 vdd=1.32"}
    assert rows["startup_fast_0v9"]["met"] is False
    assert rows["startup_fast_0v9"]["worst"] == pytest.approx(0.36436)
    # a unit between the value and the limits
    assert rows["y_range_low"] == {"met": True, "worst": 27.0, "where": "tt temp=125 vdd=1.1"}
    # a run of one point gives no count of values
    assert rows["y_range_high"] == {"met": True, "worst": 0.0, "where": "ss temp=-40.0 vdd=1.1"}
    # a row with no value counts as missed
    assert rows["rx"]["met"] is False and math.isnan(rows["rx"]["worst"])


def test_a_garbled_row_line_or_no_row_fails():
    with pytest.raises(FaultError, match="unread row line"):
        parse_rows("row startup_slow, met on the schematic 1.0\n")
    with pytest.raises(FaultError, match="not a number"):
        parse_rows("row startup_slow, met on the schematic: nan? (at least 0.95) at tt temp=27 vdd=1.2; 1 value from 1 to 1\n")
    with pytest.raises(FaultError, match="no row"):
        parse_rows("startup tt temp=27 vdd=1.2: slow_iref_ratio=1\n")


def write_runs(folder, rows_by_corner):
    folder.mkdir(parents=True)
    for corner in ("tt", "ss", "sf"):
        (folder / f"sim_{corner}.txt").write_text(rows_by_corner.get(corner, ROW_MET))


ROW_MET = "row vx_vy_peaking, met on the schematic: 0.37 dB (at most 1) at tt temp=27 vdd=1.32; 6 values from 0 to 0.37\n"
ROW_MISSED = ("row vx_vy_peaking, missed on the schematic: 1.36 dB (at most 1) at tt temp=27 vdd=1.32; "
              "6 values from 0 to 1.36, 1 outside\n")


def test_report_names_the_rows_a_fault_newly_misses(tmp_path):
    from willow.study.faults import report_rows
    write_runs(tmp_path / "sky130" / "clean", {})
    write_runs(tmp_path / "sky130" / "rc_shorted", {"tt": ROW_MISSED})
    write_runs(tmp_path / "sky130" / "quiet", {})
    broken = tmp_path / "sky130" / "narrow"
    broken.mkdir()
    (broken / "build_error.txt").write_text("sizing failed\nw = 50 nm is below the minimum\n")
    text = report_rows(["sky130"], tmp_path)
    assert "vx_vy_peaking: 1.36 at tt temp=27 vdd=1.32 (without the fault 0.37)" in text
    assert "no row newly missed" in text
    assert "not drawn: w = 50 nm is below the minimum" in text


def test_report_refuses_a_run_without_output(tmp_path):
    from willow.study.faults import report_rows
    write_runs(tmp_path / "sky130" / "clean", {})
    (tmp_path / "sky130" / "rc_shorted").mkdir()
    with pytest.raises(FaultError, match="no output at tt"):
        report_rows(["sky130"], tmp_path)
