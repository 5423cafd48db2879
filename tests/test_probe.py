# ------------------------------------------------------------------------------
# tests/test_probe.py
# Reading generator cells from .mag files
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from willow.layout.geometry import Rect, ring
from willow.layout.probe import MagicError, mag_unit, parse_mag, parse_use_box, shape_from_mag

FIXTURE = Path(__file__).parent / "fixtures" / "probe_sky130_pmos"


def test_units_follow_magscale():
    assert mag_unit("magic\ntech sky130A\n") == 10
    assert mag_unit("magic\nmagscale 1 2\n") == 5
    with pytest.raises(MagicError):
        mag_unit("magic\nmagscale 1 3\n")


def test_parent_and_device_units_differ():
    parent = (FIXTURE / "parent.mag").read_text()
    device = (FIXTURE / "device.mag").read_text()
    box = parse_use_box(parent)
    assert box == Rect(-720, -990, 720, 820)
    layers = parse_mag(device)
    assert Rect(-720, -990, 720, 820) in layers["nwell"]


def test_device_shape():
    parent = (FIXTURE / "parent.mag").read_text()
    device = (FIXTURE / "device.mag").read_text()
    shape = shape_from_mag(device, parse_use_box(parent), "p", ("metal1", "viali"))
    assert (shape.width, shape.height) == (1440, 1810)
    assert len(shape.terminals) == 2
    left, right = shape.terminals
    assert left.x1 < shape.gate.x0 < shape.gate.x1 < right.x0
    assert all(t.y1 < shape.gate.y0 for t in shape.terminals)
    # every terminal lies inside the cell's box
    for rect in (shape.gate, left, right):
        assert 0 <= rect.x0 and rect.x1 <= shape.width and 0 <= rect.y0 and rect.y1 <= shape.height


def test_garbled_files_fail():
    with pytest.raises(MagicError):
        parse_use_box("magic\n<< end >>\n")
    device = (FIXTURE / "device.mag").read_text().replace("<< metal1 >>", "<< nothing >>")
    with pytest.raises(MagicError):
        shape_from_mag(device, parse_use_box((FIXTURE / "parent.mag").read_text()), "p", ("metal1",))


def test_ring_is_closed_and_sized():
    pieces = ring(Rect(0, 0, 1000, 800), 100)
    assert pieces[0] == Rect(0, 0, 1000, 100) and pieces[1] == Rect(0, 700, 1000, 800)
    assert pieces[2] == Rect(0, 100, 100, 700) and pieces[3] == Rect(900, 100, 1000, 700)
    with pytest.raises(ValueError):
        Rect(10, 0, 0, 10)


def test_gate_contact_below_the_channel_fails():
    parent = (FIXTURE / "parent.mag").read_text()
    device = (FIXTURE / "device.mag").read_text()
    # move the gate contact (every shape above the channel) down beside it
    lines = []
    for line in device.splitlines():
        words = line.split()
        if words[:1] == ["rect"] and int(words[2]) >= 100:
            words[2], words[4] = str(int(words[2]) - 250), str(int(words[4]) - 250)
            line = " ".join(words)
        lines.append(line)
    lowered = "\n".join(lines)
    with pytest.raises(MagicError, match="gate contact"):
        shape_from_mag(lowered, parse_use_box(parent), "p", ("metal1", "viali"))
