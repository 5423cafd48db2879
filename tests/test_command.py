# ------------------------------------------------------------------------------
# tests/test_command.py
# The ccii bench as a command: its decks, its environment and its forms
# ------------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import pytest

from willow.full.digest import load_config
from willow.post import ccii as post
from willow.post import command

from test_ccii_bench import STANDIN, run_standin, standin_decks, standin_environment

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")


# ------------------------------------------------------------------------------
# Environment and composition
# ------------------------------------------------------------------------------

def test_environment_as_signoff_gives_it(tmp_path):
    environ = standin_environment(tmp_path)
    folder, header, netlist, corner = command.signoff_environment(environ)
    assert (folder, header, netlist, corner) == (tmp_path / "run", tmp_path / "header.spice", STANDIN, "tt")


@pytest.mark.parametrize("name", command.ENVIRONMENT)
def test_environment_without_a_variable_fails(tmp_path, name):
    environ = standin_environment(tmp_path)
    del environ[name]
    with pytest.raises(command.DeckError, match=f"{name} unset"):
        command.signoff_environment(environ)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_environment_with_a_missing_file_fails(tmp_path, name):
    environ = standin_environment(tmp_path)
    environ[name] = str(tmp_path / "gone.spice")
    with pytest.raises(command.DeckError, match="no file"):
        command.signoff_environment(environ)


def test_compose_puts_models_and_cells_after_the_title():
    text = command.compose("* title\nV1 a 0 1\n.end\n", Path("/h.spice"), Path("/n.spice"))
    assert text.split("\n")[:4] == ["* title", '.include "/h.spice"', '.include "/n.spice"', "V1 a 0 1"]


def test_compose_without_a_body_fails():
    with pytest.raises(command.DeckError, match="title line"):
        command.compose("* title only", Path("/h"), Path("/n"))


# ------------------------------------------------------------------------------
# Failure lines
# ------------------------------------------------------------------------------

def test_clean_output_has_no_failure():
    assert command.failures("Doing analysis at TEMP = 27\nNo. of Data Rows : 12\n", 0) == []


@pytest.mark.parametrize("output", [
    "Error: .nodeset syntax error.\n",
    "   error: no such vector v(q)\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
    "run simulation(s) aborted\n",
    "Fatal error: out of memory\n",
])
def test_failure_lines_are_found(output):
    assert command.failures("Circuit: * deck\n" + output, 0)


def test_a_bad_exit_status_fails():
    assert command.failures("", 1) == ["ngspice exited with status 1"]


def test_a_word_error_inside_a_line_is_no_failure():
    # a vector or an echo that names the word mid-line is the deck's own text
    assert command.failures("tracking error = 1.2\n", 0) == []


def test_a_deck_that_fails_in_ngspice_raises(tmp_path):
    environ = standin_environment(tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nXdut vdd 0 y x z no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(command.DeckError, match="broken"):
        command.run_deck(deck, environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
    assert (Path(environ["SIGNOFF_DIR"]) / "broken.log").is_file()


def test_a_missing_deck_raises(tmp_path):
    with pytest.raises(command.DeckError, match="no deck"):
        command.run_deck(tmp_path / "gone.sp", tmp_path, tmp_path / "h", tmp_path / "n")


def test_a_missing_ngspice_raises(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("* a\n.end\n")
    with pytest.raises(command.DeckError, match="not on PATH"):
        command.run_deck(deck, tmp_path, tmp_path / "h", tmp_path / "n", ngspice="no-such-ngspice")


# ------------------------------------------------------------------------------
# Parts of the ccii bench
# ------------------------------------------------------------------------------

def deck_names(kit="sky130"):
    return [f"benches/ccii_{kit}_{part}.sp" for part in post.PARTS]


def test_every_part_found():
    assert sorted(post.deck_parts(deck_names())) == sorted(post.PARTS)


def test_a_missing_part_fails():
    with pytest.raises(command.DeckError, match="no track deck"):
        post.deck_parts(deck_names()[:-1])


def test_a_part_given_twice_fails():
    with pytest.raises(command.DeckError, match="two range decks"):
        post.deck_parts(deck_names() + ["other/ccii_sky130_range.sp"])


def test_an_unknown_part_fails():
    with pytest.raises(command.DeckError, match="not one of the parts"):
        post.deck_parts(deck_names() + ["benches/ccii_sky130_noise.sp"])


def test_tracking_runs_at_its_corner(tmp_path):
    run = run_standin(tmp_path, corner="tt", tracking_corners=["tt"])
    assert (run / post.TRAN_FILE).is_file()
    found, problems = post.figures(run)
    assert problems == [] and "track_error_mv" in found


def test_tracking_left_out_elsewhere(tmp_path, capsys):
    run = run_standin(tmp_path, corner="ss_cold", tracking_corners=["tt"])
    assert not (run / post.TRAN_FILE).exists()
    assert "no tracking run at ss_cold" in capsys.readouterr().out
    found, problems = post.figures(run, tracking=False)
    assert problems == [] and "track_error_mv" not in found
    # without the tracking run, asking for its figure fails
    assert "ccii_track.txt: missing" in post.figures(run)[1]


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    environ = standin_environment(tmp_path, corner="ss_cold")
    monkeypatch.setattr(os, "environ", {**os.environ, **environ})
    decks = [str(path) for path in standin_decks(tmp_path / "decks")]
    argv = [word for deck in decks for word in ("--deck", deck)] + ["--tracking-corner", "tt"]
    assert post.main(argv) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.split("\n") if " = " in line]
    assert "idd_ua" in names and "iz_ix_peak_db" in names and "track_error_mv" not in names


def test_command_with_a_failing_deck_fails(tmp_path, monkeypatch, capsys):
    environ = standin_environment(tmp_path)
    monkeypatch.setattr(os, "environ", {**os.environ, **environ})
    decks = standin_decks(tmp_path / "decks")
    decks[0].write_text(decks[0].read_text().replace("ccii_top", "no_such_cell"))
    assert post.main([word for deck in decks for word in ("--deck", str(deck))]) == 1
    assert "ccii: ccii_sky130_range" in capsys.readouterr().err


def test_command_needs_decks_or_a_folder(capsys):
    with pytest.raises(SystemExit):
        post.main(["some_folder", "--deck", "benches/ccii_sky130_range.sp"])
    with pytest.raises(SystemExit):
        post.main(["some_folder", "--tracking-corner", "tt"])


# ------------------------------------------------------------------------------
# The two forms
# ------------------------------------------------------------------------------

def ccii_command(config):
    benches = [bench for bench in load_config(config)["bench"] if bench["name"] == "ccii"]
    assert len(benches) == 1
    return benches[0]["command"].split()


def tracking_corners(words):
    return [words[index + 1] for index, word in enumerate(words) if word == "--tracking-corner"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("form", ["", "_short"])
def test_each_form_runs_the_kit_decks(kit, form):
    words = ccii_command(f"signoff/ccii_{kit}{form}.toml")
    decks = [words[index + 1] for index, word in enumerate(words) if word == "--deck"]
    assert decks == deck_names(kit)
    assert all((ROOT / deck).is_file() for deck in decks)


@pytest.mark.parametrize("kit", KITS)
def test_full_form_tracks_at_every_point(kit):
    assert tracking_corners(ccii_command(f"signoff/ccii_{kit}.toml")) == []


@pytest.mark.parametrize("kit", KITS)
def test_short_form_tracks_where_its_rows_read_tracking(kit):
    limits = tomllib.loads((ROOT / "signoff" / f"ccii_{kit}_short.limits.toml").read_text())
    reading = set()
    for row in limits["spec"]:
        if row["figure"] == "ccii.track_error_mv":
            reading |= set(row.get("corners", [corner["name"] for corner in limits["corner"]]))
    assert reading
    assert sorted(tracking_corners(ccii_command(f"signoff/ccii_{kit}_short.toml"))) == sorted(reading)
