# ------------------------------------------------------------------------------
# tests/test_headroom.py
# The Y range read again with a finer ramp, on the stand-in
# ------------------------------------------------------------------------------

import shutil

import pytest

from willow.study import headroom

from test_ccii_bench import STANDIN, range_crossings, run_standin, without_conveyor_nodesets


@pytest.fixture
def standin_range(monkeypatch):
    """The range deck without the conveyor's nodesets, which the stand-in lacks."""
    def deck(kit, time_step):
        text = "\n".join(headroom_range(kit, time_step=time_step)) + "\n"
        return without_conveyor_nodesets(text).rstrip("\n").split("\n")
    headroom_range = headroom.range_deck
    monkeypatch.setattr(headroom, "range_deck", deck)


def standin_run_folder(tmp_path):
    run = run_standin(tmp_path / "bench")
    shutil.copyfile(tmp_path / "bench" / "header.spice", run / "header.spice")
    shutil.copyfile(STANDIN, run / "cells.spice")
    return run


def test_finer_reading_meets_the_hand_crossing(tmp_path, standin_range):
    run = standin_run_folder(tmp_path)
    own, fine = headroom.finer(run, 8, tmp_path / "scratch")
    for coarse, finer, crossing in zip(own, fine, range_crossings()):
        # each reading is the last point in range: at most one of its steps past the crossing
        assert crossing <= finer < crossing + 0.25 * 1.01
        assert crossing <= coarse < crossing + 2 * 1.01
        assert finer <= coarse


def test_factor_one_reads_as_the_run(tmp_path, standin_range):
    run = standin_run_folder(tmp_path)
    own, again = headroom.finer(run, 1, tmp_path / "scratch")
    assert again == pytest.approx(own, abs=1e-6)


@pytest.mark.parametrize("factor", [0, 2.5])
def test_a_bad_factor_fails(tmp_path, factor):
    with pytest.raises(headroom.HeadroomError, match="whole number"):
        headroom.finer(tmp_path, factor, tmp_path / "scratch")


def test_a_folder_without_header_fails(tmp_path):
    (tmp_path / "ccii_sky130_range.sp").write_text("*\n")
    with pytest.raises(headroom.HeadroomError, match="no header.spice"):
        headroom.finer(tmp_path, 8, tmp_path / "scratch")


def test_a_folder_without_range_deck_fails(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    with pytest.raises(headroom.HeadroomError, match="not a ccii run"):
        headroom.finer(tmp_path, 8, tmp_path / "scratch")


def test_missing_range_files_fail(tmp_path):
    with pytest.raises(headroom.post.FigureError, match="missing"):
        headroom.headroom(tmp_path)
