# ------------------------------------------------------------------------------
# tests/test_cost.py
# Layout cost of the binding rows
# ------------------------------------------------------------------------------

import pytest

from willow.full import FullError, cost
from willow.full.__main__ import main

from test_compare import LIMITS, base_rows
from test_full import write_values


def costs(tmp_path, schematic, extracted):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    found = cost.layout_cost(limits, write_values(tmp_path / "schematic.csv", schematic),
                             write_values(tmp_path / "extracted.csv", extracted))
    return {row.name: row for row in found}


def test_stretch_rows_are_left_out(tmp_path):
    assert sorted(costs(tmp_path, base_rows(), base_rows())) == ["iz_ix_peaking", "offset", "rx"]


def test_cost_at_the_extracted_worst_point(tmp_path):
    # rx limit 100 ohm: 30 ohm in the schematic keeps 70 %, 45 ohm extracted keeps 55 %
    found = costs(tmp_path, base_rows(), base_rows({("rx", "ff temp=125 vdd=1.32"): 45.0}))
    row = found["rx"]
    assert row.extracted == (45.0, "ff temp=125 vdd=1.32")
    assert row.schematic_there == [30.0]
    assert row.cost == pytest.approx(0.15)
    assert row.met


@pytest.mark.parametrize("values", [(20.0, 60.0), (60.0, 20.0)])
def test_extracted_worst_point_in_both_orders(tmp_path, values):
    first, second = values
    extracted = base_rows({("rx", "tt temp=27 vdd=1.1"): first, ("rx", "ff temp=125 vdd=1.32"): second})
    row = costs(tmp_path, base_rows(), extracted)["rx"]
    expected = "tt temp=27 vdd=1.1" if first > second else "ff temp=125 vdd=1.32"
    assert row.extracted == (60.0, expected)
    assert row.schematic_there == [20.0 if expected.startswith("tt") else 30.0]


@pytest.mark.parametrize("value, met", [(99.9, True), (100.1, False)])
def test_a_row_just_past_its_limit_is_missed(tmp_path, value, met):
    row = costs(tmp_path, base_rows(), base_rows({("rx", "ff temp=125 vdd=1.32"): value}))["rx"]
    assert row.met is met


def test_sampled_row_compares_the_same_bound(tmp_path):
    extracted = [row for row in base_rows() if row[0] != "offset"]
    extracted += [("offset", "tt temp=27 vdd=1.32, 3sigma of 40 samples", 5.5),
                  ("offset", "tt temp=27 vdd=1.32, 3sigma of 40 samples", -9.0)]
    row = costs(tmp_path, base_rows(), extracted)["offset"]
    assert row.extracted == (-9.0, "tt temp=27 vdd=1.32")
    assert row.schematic_there == [-6.0, 5.0]
    # the lower bounds: -6 mV keeps 6 of the 24 mV band, -9 mV keeps 3
    assert row.cost == pytest.approx(3 / 24)


def test_a_row_missing_from_a_run(tmp_path):
    # a row with no value in the extracted run counts as missed; the schematic must have it
    row = costs(tmp_path, base_rows(), [row for row in base_rows() if row[0] != "rx"])["rx"]
    assert row.extracted is None and not row.met
    with pytest.raises(FullError, match="rx"):
        costs(tmp_path, [row for row in base_rows() if row[0] != "rx"], base_rows())


def test_a_row_missing_from_the_extracted_run_is_written_as_missed(tmp_path):
    found = costs(tmp_path, base_rows(), [row for row in base_rows() if row[0] != "rx"])
    text = cost.table("sg13g2", list(found.values()), "s", "e")
    row = text[text.index("   * - rx"):].split("   * - ")[1]
    assert "no value in the extracted run" in row
    assert "(missed)" not in row and "%" not in row


def test_a_point_missing_from_the_schematic_fails(tmp_path):
    schematic = [row for row in base_rows() if row[:2] != ("rx", "ff temp=125 vdd=1.32")]
    with pytest.raises(FullError, match="no value at ff temp=125 vdd=1.32"):
        costs(tmp_path, schematic, base_rows())


def test_garbled_values_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where\nrx,tt\n")
    with pytest.raises(FullError):
        cost.layout_cost(limits, garbled, write_values(tmp_path / "extracted.csv", base_rows()))


def test_command_refuses_a_name_less_run(tmp_path, capsys):
    path = write_values(tmp_path / "values.csv", base_rows())
    code = main(["cost", "--kit", "sg13g2", "--schematic", str(path), "--extracted", f"{path}:x",
                 "--out", str(tmp_path / "out.rst")])
    assert code == 1
    assert "VALUES:NAME" in capsys.readouterr().err
