# ------------------------------------------------------------------------------
# tests/test_report.py
# Per-cell figures read back from a primitives run
# ------------------------------------------------------------------------------

import re

import pytest

from willow.benches import primitives_bench
from willow.report import ReportError, attribute, collect, expected, main

from conftest import ROOT

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ff"
[[spec]]
name = "mirror_ratio"
figure = "primitives.mirror_error_pct"
at = {temp = [-40, 125], vdd = 1.1}
[[spec]]
name = "resistor_value"
figure = "primitives.resistor_error_pct"
corners = ["tt"]
"""


def log_of(kit, values):
    """A run log printing every figure of the deck, value from values(cell, figure, index)."""
    lines = ["Note: a line ngspice prints", "Circuit: primitives"]
    for index, (cell, figure) in enumerate(expected(kit)):
        lines.append(f"{figure} = {values(cell, figure, index)}")
    return "\n".join(lines) + "\n"


def test_expected_follows_the_deck():
    deck = primitives_bench("sky130")
    printed = re.findall(r'^echo "(\w+) = ', deck, re.MULTILINE)
    assert [figure for _, figure in expected("sky130")] == printed


def test_attribute_names_each_cell():
    log = log_of("sky130", lambda cell, figure, index: index)
    found = attribute("sky130", log, {"mirror_error_pct"})
    cells = [cell for cell, _, _ in found]
    assert cells[0] == "mirror_n_w2_l1_x1"
    assert "cascode_n_w2_l1_x1" in cells and "shifter_w4_l1_u2" not in cells
    assert all(figure == "mirror_error_pct" for _, figure, _ in found)
    assert [value for _, _, value in found] == sorted(value for _, _, value in found)


def write_run(folder, logs):
    for name, text in logs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(text)
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    return limits


@pytest.mark.parametrize("cold_first", [True, False])
def test_least_and_greatest_in_both_orders(tmp_path, cold_first):
    first, second = ("-40", "125") if cold_first else ("125", "-40")

    def point(sign):
        return log_of("sky130", lambda cell, figure, index: sign * 0.5 if cell == "mirror_p_w2_l1_x1" else 0.1)

    logs = {}
    for corner in ("tt", "ff"):
        logs[f"{corner}_temp_{first}_vdd_1.1"] = point(1)
        logs[f"{corner}_temp_{second}_vdd_1.1"] = point(-1)
    logs["tt"] = log_of("sky130", lambda cell, figure, index: 0.1)
    limits = write_run(tmp_path, logs)
    table = collect("sky130", tmp_path, limits)
    extreme = table["mirror_ratio"]["mirror_p_w2_l1_x1"]
    assert (extreme.least, extreme.greatest) == (-0.5, 0.5)
    assert extreme.greatest_at.endswith(f"{first} C, 1.1 V")
    assert extreme.least_at.endswith(f"{second} C, 1.1 V")
    assert table["mirror_ratio"]["mirror_n_w2_l1_x1"].least == 0.1
    assert table["resistor_value"]["res_s_l10_x8"].least_at == "tt"


def test_missing_point_fails(tmp_path):
    limits = write_run(tmp_path, {"tt": log_of("sky130", lambda *a: 0)})
    with pytest.raises(ReportError, match="missing"):
        collect("sky130", tmp_path, limits)


def test_garbled_value_fails():
    log = log_of("sky130", lambda cell, figure, index: "nan?" if index == 3 else 0)
    with pytest.raises(ReportError, match="unreadable"):
        attribute("sky130", log, {"mirror_error_pct"})


@pytest.mark.parametrize("change", ["drop", "extra"])
def test_wrong_count_fails(change):
    log = log_of("sky130", lambda *a: 0.25)
    if change == "drop":
        log = log.replace("mirror_error_pct = 0.25\n", "", 1)
    else:
        log += "mirror_error_pct = 0.25\n"
    with pytest.raises(ReportError, match="figures"):
        attribute("sky130", log, {"mirror_error_pct"})


def test_command_fails_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "results.rst"
    assert main(["--kit", "sky130", "--build", str(tmp_path), "--run-name", "none", "--out", str(out)]) == 1
    assert not out.exists()
    assert "willow.report" in capsys.readouterr().err
