# ------------------------------------------------------------------------------
# tests/test_bench_cost.py
# Time stamps of the bench cost profile
# ------------------------------------------------------------------------------

import re

import pytest

from willow.study import bench_cost

DECK = """* two analyses
V1 a 0 dc 1 sin(0 1 1meg)
R1 a b 1k
C1 b 0 1n
.control
op
tran 1n 400u
rusage all
.endc
.end
"""


def test_stamps_follow_the_control_start_and_each_analysis():
    text, labels = bench_cost.stamped(DECK)
    assert labels == ["set-up", "op", "tran 1n 400u"]
    lines = text.split("\n")
    for label_index, line in ((0, ".control"), (1, "op"), (2, "tran 1n 400u")):
        assert lines[lines.index(line) + 1] == f"shell date +bench_cost_stamp_{label_index}_%s.%N"


def test_analysis_words_outside_the_control_block_get_no_stamp():
    text, labels = bench_cost.stamped("* t\n.op\nop_amp x\n.control\nac dec 10 1 1k\n.endc\nop\n.end\n")
    assert labels == ["set-up", "ac dec 10 1 1k"]


def test_deck_without_control_block_fails():
    with pytest.raises(bench_cost.CostError, match="no control block"):
        bench_cost.stamped("* t\nR1 a 0 1\n.op\n.end\n")


def stamps(*seconds):
    return "".join(f"bench_cost_stamp_{index}_{value:.6f}\n" for index, value in enumerate(seconds))


def test_segments_between_stamps():
    parts = bench_cost.segments("noise\n" + stamps(10.5, 11.0, 13.0), ["set-up", "op", "tran"], 10.0, 13.25)
    assert parts == [("set-up", pytest.approx(0.5)), ("op", pytest.approx(0.5)), ("tran", pytest.approx(2.0)),
                     ("after", pytest.approx(0.25))]


def test_a_missing_stamp_fails():
    with pytest.raises(bench_cost.CostError, match="no time stamp after: tran"):
        bench_cost.segments(stamps(10.5, 11.0), ["set-up", "op", "tran"], 10.0, 12.0)


def test_a_garbled_stamp_is_no_stamp():
    output = stamps(10.5, 11.0) + "bench_cost_stamp_2_1x.0\n"
    with pytest.raises(bench_cost.CostError, match="no time stamp after: tran"):
        bench_cost.segments(output, ["set-up", "op", "tran"], 10.0, 12.0)


@pytest.mark.parametrize("values", [(10.5, 10.4, 11.0), (10.5, 11.0, 12.5)])
def test_stamps_out_of_order_fail(values):
    with pytest.raises(bench_cost.CostError, match="do not rise"):
        bench_cost.segments(stamps(*values), ["set-up", "op", "tran"], 10.0, 12.0)


def test_decks_of_a_deck_run_and_of_a_command_run(tmp_path):
    deck_run = tmp_path / "deck"
    deck_run.mkdir()
    for name in ("run.sp", "cells.spice"):
        (deck_run / name).write_text("*\n")
    assert bench_cost.decks_of(deck_run) == [deck_run / "run.sp"]
    command_run = tmp_path / "command"
    command_run.mkdir()
    for name in ("b_track.sp", "a_range.sp", "header.spice", "cells.spice"):
        (command_run / name).write_text("*\n")
    assert bench_cost.decks_of(command_run) == [command_run / "a_range.sp", command_run / "b_track.sp"]
    with pytest.raises(bench_cost.CostError, match="no deck"):
        bench_cost.decks_of(tmp_path / "deck" / ".." / "none")


def test_tran_segment_agrees_with_ngspice_own_count(tmp_path):
    # the stamps against ngspice's own accounting of the same transient, a
    # second measurement of the same run
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text(DECK)
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    parts, wall = bench_cost.profile_deck(run / "run.sp", init, tmp_path / "scratch")
    seconds = dict(parts)
    own = re.search(r"Transient analysis time = (\S+)", (tmp_path / "scratch" / "run" / "run.cost.log").read_text())
    assert own, "ngspice printed no transient time"
    assert float(own[1]) > 0.05
    assert seconds["tran 1n 400u"] == pytest.approx(float(own[1]), rel=0.3, abs=0.02)
    assert seconds["tran 1n 400u"] > 10 * seconds["op"]
    assert sum(seconds.values()) == pytest.approx(wall)


def test_main_needs_the_start_file(tmp_path, capsys):
    assert bench_cost.main([str(tmp_path), "--init", str(tmp_path)]) == 2
    assert "no .spiceinit" in capsys.readouterr().err


def finished_run(folder, start, end, deck="run.sp"):
    import os
    folder.mkdir(parents=True)
    for name, when in ((deck, start), ("run.log", end)):
        (folder / name).write_text("*\n")
        os.utime(folder / name, (when, when))


def test_slowest_runs_from_file_times(tmp_path):
    finished_run(tmp_path / "ccii" / "tt", 100.0, 130.0)
    finished_run(tmp_path / "ccii" / "ss", 100.0, 145.5)
    finished_run(tmp_path / "ccii" / "ff", 110.0, 120.0, deck="ccii_sky130_range.sp")
    assert bench_cost.slowest(tmp_path / "ccii", 2) == [(45.5, "ss"), (30.0, "tt")]


def test_an_unfinished_run_fails(tmp_path):
    (tmp_path / "ccii" / "tt").mkdir(parents=True)
    (tmp_path / "ccii" / "tt" / "run.sp").write_text("*\n")
    with pytest.raises(bench_cost.CostError, match="not a finished run"):
        bench_cost.slowest(tmp_path / "ccii")


def test_logs_older_than_decks_fail(tmp_path):
    finished_run(tmp_path / "ccii" / "tt", 130.0, 100.0)
    with pytest.raises(bench_cost.CostError, match="older than its decks"):
        bench_cost.slowest(tmp_path / "ccii")
