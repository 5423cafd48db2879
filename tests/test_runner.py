# ------------------------------------------------------------------------------
# tests/test_runner.py
# The Magic runner fails on errors and on empty output
# ------------------------------------------------------------------------------

import pytest

from willow.kits import get_kit
from willow.layout.runner import MagicError, build_cell, magic_errors
from willow.layout.tcl import MagicCell
from willow.layout.geometry import Rect


class RawCell:
    def __init__(self, name, text):
        self.name = name
        self.text = text

    def script(self):
        return self.text


def test_unknown_layer_fails(tmp_path):
    cell = RawCell("bad", "load bad -silent\nbox 0 0 1um 1um\npaint nolayer\ngds write bad.gds\n")
    with pytest.raises(MagicError):
        build_cell(get_kit("sky130"), cell, tmp_path / "run", tmp_path / "out" / "bad.gds")
    assert not (tmp_path / "out").exists()


def test_tcl_error_fails(tmp_path):
    cell = RawCell("bad", "load bad -silent\nno_such_command 1 2\n")
    with pytest.raises(MagicError, match="invalid command name"):
        build_cell(get_kit("sg13g2"), cell, tmp_path / "run", tmp_path / "out" / "bad.gds")


def test_empty_gds_fails(tmp_path):
    cell = RawCell("empty", "load empty -silent\nsave empty\ngds write empty.gds\n")
    with pytest.raises(MagicError, match="empty|no GDS"):
        build_cell(get_kit("sky130"), cell, tmp_path / "run", tmp_path / "out" / "empty.gds")
    assert not (tmp_path / "out").exists()


def test_missing_gds_fails(tmp_path):
    cell = RawCell("nogds", "load nogds -silent\nbox 0 0 1um 1um\npaint metal1\n")
    with pytest.raises(MagicError, match="no GDS"):
        build_cell(get_kit("sky130"), cell, tmp_path / "run", tmp_path / "out" / "nogds.gds")


def test_small_cell_builds(tmp_path):
    kit = get_kit("sky130")
    cell = MagicCell(kit, "plate")
    cell.paint("m1", Rect(0, 0, 1000, 1000))
    cell.port("A", "m1", Rect(0, 0, 1000, 1000))
    out = build_cell(kit, cell, tmp_path / "run", tmp_path / "plate.gds")
    assert out.stat().st_size > 0


def test_off_grid_box_is_refused():
    cell = MagicCell(get_kit("sky130"), "grid")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        cell.paint("m1", Rect(0, 0, 1002, 1000))


def test_error_lines_are_found():
    assert magic_errors("ok\nUnrecognized layer: foo\nfine") == ["Unrecognized layer: foo"]
    assert magic_errors("all well\n") == []
