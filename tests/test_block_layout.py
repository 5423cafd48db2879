# ------------------------------------------------------------------------------
# tests/test_block_layout.py
# Placement and routing of the SG13G2 ccii_top layout
# ------------------------------------------------------------------------------

import copy
import re
from itertools import combinations

import pytest

from willow.blocks import layout
from willow.blocks.conveyor import Conveyor, load_params
from willow.decks.operating_point import nodeset_lines
from willow.kits import KitError

KIT = "sg13g2"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    top = layout.TopLayout(KIT)
    top.draw(tmp_path_factory.mktemp("probe"))
    return top


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("block")
    path, top = layout.build(KIT, root)
    return path, top


def labels(script):
    return re.findall(r"^label (\S+) \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$", script, re.MULTILINE)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_every_primitive_instance_is_placed_once():
    found = layout.instances(Conveyor(KIT))
    placed = [name for row in layout.FLOORPLAN for part in row for name in part if name]
    assert sorted(placed) == sorted(found)
    assert len(placed) == len(set(placed))
    assert found["xcore.xon"].nets == {"D1": "X", "D2": "Z", "G1": "xcore_hz", "G2": "xcore_hz",
                                       "S": "VSS", "VSS": "VSS"}
    assert found["xref.xmp"].nets["IN"] == "bp"
    assert found["xcore.xcc"].nets == {"TA": "xcore_cc", "TB": "xcore_cc", "BOT": "X", "VSS": "VSS"}


def test_floorplan_without_a_cell_or_with_a_stranger_is_refused():
    rows = [list(map(list, row)) for row in layout.FLOORPLAN]
    rows[0][0].remove("xcore.xcy")
    with pytest.raises(layout.LayoutError, match="xcore.xcy"):
        layout.TopLayout(KIT, floorplan=rows)
    rows[0][0].append("xcore.xcy")
    rows[1][0].append("xcore.xnone")
    with pytest.raises(layout.LayoutError, match="xcore.xnone"):
        layout.TopLayout(KIT, floorplan=rows)


def test_instance_with_the_wrong_net_count_is_refused():
    conveyor = Conveyor(KIT)
    text = conveyor.spice().replace("Xon X Z HZ HZ VSS VSS", "Xon X Z HZ VSS VSS")
    conveyor.spice = lambda: text
    with pytest.raises(layout.LayoutError, match="Xcore.Xon: 5 nets"):
        layout.instances(conveyor)


def test_nokit_is_refused():
    with pytest.raises(KitError):
        layout.TopLayout("nokit")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_pins_on_metal3_at_the_edges(drawn):
    pins = {name: (layer, rect) for name, layer, rect in drawn.top.ports}
    assert sorted(pins) == sorted(layout.PINS)
    for name, (layer, rect) in pins.items():
        assert layer == "m3"
        assert rect.y0 == 0 or rect.y1 == drawn.height, name


def test_every_nodeset_net_is_labelled(drawn):
    """The nodesets of the extracted benches name nets that the layout labels."""
    named = {name for name, _ in labels(drawn.top.script())}
    terms = " ".join(nodeset_lines(KIT, flat=True))
    nets = set(re.findall(r"v\(xdut\.(\w+)\)", terms))
    assert nets and nets <= named


def test_hz_keeps_to_one_channel_without_a_riser(drawn):
    assert len(drawn.net_channels["xcore_hz"]) == 1
    assert len(drawn.net_channels["xcore_dx"]) == 1


def test_rails_and_bias_lines_get_wide_straps(drawn):
    for net, width in (("VDD", 3000), ("VSS", 3000), ("bp", 800), ("X", 800), ("xcore_hz", 400)):
        for index in drawn.net_channels[net]:
            assert drawn.channels[index].tracks[net].height == width


def test_drops_of_different_nets_keep_apart(drawn):
    drops = [(pin.net, drawn.drop_span(pin, pin.x)) for pin in drawn.pins]
    for (net_a, a), (net_b, b) in combinations(drops, 2):
        if net_a != net_b:
            assert not a.grown(200).overlaps(b), (net_a, net_b)


def test_channel_tracks_do_not_touch(drawn):
    for channel in drawn.channels:
        for (net_a, a), (net_b, b) in combinations(channel.tracks.items(), 2):
            assert not a.grown(200).overlaps(b), (net_a, net_b)


def test_a_size_change_moves_the_layout(tmp_path):
    params = copy.deepcopy(load_params(KIT))
    params["cells"]["sink"]["units"] += 2
    wider = layout.TopLayout(KIT, params)
    wider.draw(tmp_path)
    plain = layout.TopLayout(KIT)
    plain.draw(tmp_path)
    assert wider.cells["cv_sink"].box.width > plain.cells["cv_sink"].box.width
    assert wider.origin["xref.xmn"][0] >= plain.origin["xref.xmn"][0]


def test_pin_on_an_unknown_layer_is_refused(drawn):
    pin = copy.copy(drawn.pins[0])
    pin.layer = "poly"
    with pytest.raises(layout.LayoutError, match="poly"):
        drawn.draw_drop(pin)


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

def test_gds_has_one_top_with_the_pins_and_the_resistor_blocks(built):
    import klayout.db as kdb
    path, top = built
    gds = kdb.Layout()
    gds.read(str(path))
    tops = gds.top_cells()
    assert [cell.name for cell in tops] == ["ccii_top"]
    texts = set()
    index = gds.find_layer(30, 25)
    shapes = tops[0].shapes(index)
    for shape in shapes.each():
        if shape.is_text():
            texts.add(shape.text.string)
    assert texts == set(layout.PINS)
    # Magic leaves out EXTBlock over rppd; every resistor array gets it afterwards
    block = gds.find_layer(111, 0)
    for name in ("cv_rc", "cv_rs", "cv_rbn"):
        assert not gds.cell(name).shapes(block).is_empty(), name


def test_picture_of_the_built_layout(built, tmp_path):
    from willow.blocks.picture import main
    path, _ = built
    png = tmp_path / "top.png"
    assert main([str(path), str(png), "--width", "400", "--height", "150"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert main([str(tmp_path / "none.gds"), str(png)]) == 1


@pytest.mark.parametrize("nets", [["xcore_fx", "xcore_fy", "VSS", "cn"], ["xcore_fy", "cn", "xcore_fx", "VSS"]])
def test_apart_tracks_are_not_neighbours(nets):
    from willow.kits import get_kit
    order = layout.track_order(get_kit(KIT), set(nets))
    assert order[0] == "VSS"
    assert abs(order.index("xcore_fx") - order.index("xcore_fy")) > 1
    assert sorted(order) == sorted(nets)


def test_via_array_cut_count_sets_its_width():
    from willow.kits import get_kit
    from willow.layout.tcl import MagicCell
    cell = MagicCell(get_kit(KIT), "t")
    for cuts in (1, 2, 3):
        cell.via_array(2, 10000, 10000, cuts, 1)
    boxes = [rect for layer, rect in cell.shapes if layer == "via2"]
    # 0.19 um cuts 0.22 um apart, 5 nm inside the box
    assert [box.width for box in boxes] == [200, 610, 1020]
    assert all(box.height == 200 for box in boxes)
    pads = [rect for layer, rect in cell.shapes if layer == "m3"]
    assert [pad.width - box.width for pad, box in zip(pads, boxes)] == [190, 190, 190]
    # the layout's straps and drops are as wide as those pads, and a track at least
    assert [layout.strap_width(cell.kit, cuts) for cuts in (1, 2, 3)] == [400, 800, 1210]
