# ------------------------------------------------------------------------------
# tests/test_compare.py
# Two full runs, row by row
# ------------------------------------------------------------------------------

import pytest

from willow.full import FullError, compare
from willow.full.coverage import VALUES_COLUMNS

from test_full import write_values

LIMITS = """
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "rx"
figure = "ccii.rx_ohm"
max = 100
unit = "ohm"

[[spec]]
name = "iz_ix_peaking"
figure = "ccii.iz_ix_peak_db"
max = 1
unit = "dB"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -12
max = 12
unit = "mV"

[[spec]]
name = "psrr"
figure = "ccii.vx_psrr_db"
min = 40
stretch = true
"""

HEADER = ",".join(VALUES_COLUMNS) + "\n"


def write(tmp_path, name, rows):
    return write_values(tmp_path / name, rows)


def base_rows(changes=None):
    rows = {
        ("rx", "tt temp=27 vdd=1.1"): 20.0,
        ("rx", "ff temp=125 vdd=1.32"): 30.0,
        ("iz_ix_peaking", "tt temp=27 vdd=1.1"): 0.5,
        ("psrr", "tt temp=27 vdd=1.1"): 45.0,
    }
    rows.update(changes or {})
    listed = [(row, where, value) for (row, where), value in rows.items()]
    listed += [("offset", "tt temp=27 vdd=1.32, 3sigma of 40 samples", -6.0),
               ("offset", "tt temp=27 vdd=1.32, 3sigma of 40 samples", 5.0)]
    return listed


def moves(tmp_path, before, after):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    found = compare.compare(limits, write(tmp_path, "before.csv", before), write(tmp_path, "after.csv", after))
    return {move.name: move for move in found}


@pytest.mark.parametrize("after, within", [(30.29, True), (30.31, False), (29.71, True), (29.69, False)])
def test_relative_move_near_one_percent(tmp_path, after, within):
    found = moves(tmp_path, base_rows(), base_rows({("rx", "ff temp=125 vdd=1.32"): after}))
    assert found["rx"].within is within
    assert found["rx"].largest[1] == "ff temp=125 vdd=1.32"
    # a hand figure: the move as a fraction of the value before
    assert found["rx"].largest[0] == pytest.approx(abs(after - 30.0) / 30.0)


@pytest.mark.parametrize("after, within", [(0.549, True), (0.551, False), (0.451, True), (0.449, False)])
def test_peaking_move_near_005_db(tmp_path, after, within):
    found = moves(tmp_path, base_rows(), base_rows({("iz_ix_peaking", "tt temp=27 vdd=1.1"): after}))
    assert found["iz_ix_peaking"].within is within


@pytest.mark.parametrize("low, within", [(-6.49, True), (-6.51, False), (-5.51, True), (-5.49, False)])
def test_offset_bounds_move_near_half_a_millivolt(tmp_path, low, within):
    after = [row for row in base_rows() if row[0] != "offset"]
    after += [("offset", "tt temp=27 vdd=1.32, 3sigma of 40 samples", 5.0),
              ("offset", "tt temp=27 vdd=1.32, 3sigma of 40 samples", low)]
    found = moves(tmp_path, base_rows(), after)
    assert found["offset"].within is within
    # the lower bound is compared with the lower bound, whatever the order in the file
    assert found["offset"].largest[2:] == (-6.0, low)


@pytest.mark.parametrize("values", [(20.0, 30.0), (30.0, 20.0)])
def test_worst_point_in_both_orders(tmp_path, values):
    first, second = values
    rows = base_rows({("rx", "tt temp=27 vdd=1.1"): first, ("rx", "ff temp=125 vdd=1.32"): second})
    found = moves(tmp_path, rows, rows)
    expected = "tt temp=27 vdd=1.1" if first > second else "ff temp=125 vdd=1.32"
    assert found["rx"].before_worst == (30.0, expected)


def test_worst_of_a_minimum_row_is_the_least(tmp_path):
    rows = base_rows({("psrr", "ff temp=125 vdd=1.32"): 41.0})
    assert moves(tmp_path, rows, rows)["psrr"].after_worst == (41.0, "ff temp=125 vdd=1.32")


def test_typical_values_are_listed(tmp_path):
    found = moves(tmp_path, base_rows(), base_rows({("rx", "tt temp=27 vdd=1.1"): 20.1}))
    assert found["rx"].typical == [("tt temp=27 vdd=1.1", [20.0], [20.1])]


def test_a_row_without_values_in_either_run_stays(tmp_path):
    rows = [row for row in base_rows() if row[0] != "psrr"]
    found = moves(tmp_path, rows, rows)
    assert found["psrr"].within and found["psrr"].before_worst is None


def test_a_row_that_one_run_lost_moved(tmp_path):
    found = moves(tmp_path, base_rows(), [row for row in base_rows() if row[0] != "psrr"])
    assert not found["psrr"].within


def test_no_shared_point_fails(tmp_path):
    after = [row for row in base_rows() if row[0] != "rx"] + [("rx", "ss temp=-40 vdd=1.1", 20.0)]
    with pytest.raises(FullError, match="share no point"):
        moves(tmp_path, base_rows(), after)


def test_garbled_values_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    bad = tmp_path / "bad.csv"
    bad.write_text(HEADER + 'rx,"tt temp=27 vdd=1.1",twenty,,schematic\n')
    with pytest.raises(FullError, match="not a number"):
        compare.compare(limits, bad, bad)
    with pytest.raises(FullError, match="no sign-off values"):
        compare.compare(limits, tmp_path / "none.csv", bad)


def test_allowed_moves_by_row():
    assert compare.allowed_move("iz_ix_peaking_0v9") == ("dB", 0.05)
    assert compare.allowed_move("y_range_high") == ("mV", 0.5)
    assert compare.allowed_move("supply_current") == ("relative", 0.01)
