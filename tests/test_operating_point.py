# ------------------------------------------------------------------------------
# tests/test_operating_point.py
# Nodesets from the conveyor's typical operating point
# ------------------------------------------------------------------------------

import pytest

from willow.decks import operating_point
from willow.decks.operating_point import (OperatingPointError, flat_name, load_values, nodeset_lines, nodeset_terms,
                                          own_nets)

KITS = ["sky130", "sg13g2"]

# a kit device's model subcircuit is not in the netlist, so its nets are not own
NETLIST = """\
.subckt leaf A B VSS
XR1 A mid VSS sky130_fd_pr__res_xhigh_po_0p69 l=2
XR2 mid B VSS sky130_fd_pr__res_xhigh_po_0p69 l=2
.ends leaf
.subckt ccii_top VDD VSS Y X Z
Xa Y inner VSS leaf
Xb inner X VSS leaf
.ends ccii_top
"""

# the committed values are rounded to 0.1 mV
FRESH_TOLERANCE_V = 0.5e-3


def values_file(tmp_path, text):
    path = tmp_path / "operating_point_sky130.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Own nets
# ------------------------------------------------------------------------------

def test_own_nets_follow_own_subcircuits_only():
    assert own_nets(NETLIST) == {"xdut.inner", "xdut.xa.mid", "xdut.xb.mid"}


def test_own_nets_read_continued_instance_lines():
    continued = NETLIST.replace("Xb inner X VSS leaf", "Xb inner\n+ X VSS leaf")
    assert own_nets(continued) == own_nets(NETLIST)


def test_own_nets_refuse_a_subcircuit_without_its_end():
    with pytest.raises(OperatingPointError, match="no .ends"):
        own_nets(NETLIST.replace(".ends ccii_top\n", ""))


def test_own_nets_need_the_top_cell():
    with pytest.raises(OperatingPointError, match="no subcircuit ccii_top"):
        own_nets(NETLIST.replace("ccii_top", "other"))


# ------------------------------------------------------------------------------
# Nodeset card
# ------------------------------------------------------------------------------

def test_nodes_just_above_mid_supply_follow_vdd():
    terms = nodeset_terms(1.2, {"xdut.high": 0.6001, "xdut.low": 0.5999})
    assert terms == ["v(xdut.high)={vdd-0.5999}", "v(xdut.low)=0.5999"]


def test_nodeset_refuses_a_net_that_the_netlist_lacks(tmp_path):
    path = values_file(tmp_path, 'vdd = 1.2\n[nodes]\n"xdut.inner" = 0.3\n"xdut.gone" = 0.2\n')
    with pytest.raises(OperatingPointError, match="xdut.gone"):
        nodeset_lines("sky130", netlist=NETLIST, path=path)


def test_nodeset_card_continues_over_lines(tmp_path):
    path = values_file(tmp_path, 'vdd = 1.2\n[nodes]\n"xdut.inner" = 0.3\n"xdut.xa.mid" = 0.9\n'
                                 '"xdut.xb.mid" = 0.1\n')
    lines = nodeset_lines("sky130", netlist=NETLIST, path=path, per_line=2)
    assert lines == [".nodeset v(xdut.inner)=0.3000 v(xdut.xa.mid)={vdd-0.3000}", "+ v(xdut.xb.mid)=0.1000"]


def test_nodeset_card_of_another_instance(tmp_path):
    path = values_file(tmp_path, 'vdd = 1.2\n[nodes]\n"xdut.inner" = 0.3\n"xdut.xa.mid" = 0.9\n')
    lines = nodeset_lines("sky130", netlist=NETLIST, path=path, instance="XPort")
    assert lines == [".nodeset v(xport.inner)=0.3000 v(xport.xa.mid)={vdd-0.3000}"]


def test_flat_names_join_the_levels_below_the_instance():
    assert flat_name("xdut.xcore.hz") == "xdut.xcore_hz"
    assert flat_name("xdut.bn") == "xdut.bn"
    assert flat_name("xport.xref.rs") == "xport.xref_rs"


def test_flat_card_names_the_block_nets_and_leaves_out_primitive_insides(tmp_path):
    netlist = NETLIST.replace(".subckt leaf A B VSS\n", ".subckt unit A B VSS\n"
                              "XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2\n"
                              "XR2 n1 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=2\n.ends unit\n"
                              ".subckt leaf A B VSS\nXu A B VSS unit\n")
    path = values_file(tmp_path, 'vdd = 1.2\n[nodes]\n"xdut.inner" = 0.3\n"xdut.xa.mid" = 0.9\n'
                                 '"xdut.xa.xu.n1" = 0.2\n')
    lines = nodeset_lines("sky130", netlist=netlist, path=path, flat=True, instance="XPort")
    assert lines == [".nodeset v(xport.inner)=0.3000 v(xport.xa_mid)={vdd-0.3000}"]
    lines = nodeset_lines("sky130", netlist=netlist, path=path, flat=False)
    assert lines == [".nodeset v(xdut.inner)=0.3000 v(xdut.xa.mid)={vdd-0.3000} v(xdut.xa.xu.n1)=0.2000"]


def test_flat_names_are_the_default_of_the_laid_out_kit(tmp_path):
    hierarchical = " ".join(nodeset_lines("sg13g2", flat=False))
    flat = " ".join(nodeset_lines("sg13g2"))
    assert "v(xdut.xcore.hz)" in hierarchical and "v(xdut.xcore_hz)" in flat
    assert "xcore.hz" not in flat
    assert "v(xdut.xcore.hz)" in " ".join(nodeset_lines("sky130"))


@pytest.mark.parametrize("instance", ["port", "x.dut", ""])
def test_nodeset_card_refuses_a_name_that_is_no_instance(tmp_path, instance):
    path = values_file(tmp_path, 'vdd = 1.2\n[nodes]\n"xdut.inner" = 0.3\n')
    with pytest.raises(OperatingPointError, match="not the name of a subcircuit instance"):
        nodeset_lines("sky130", netlist=NETLIST, path=path, instance=instance)


@pytest.mark.parametrize("text, message", [
    (None, "no operating point file"),
    ('vdd = 1.2\n[nodes\n', "not readable TOML"),
    ('[nodes]\n"xdut.inner" = 0.3\n', "no supply"),
    ('vdd = 1.2\n', "no \\[nodes\\] table"),
    ('vdd = 1.2\n[nodes]\n"xdut.inner" = "high"\n', "not a voltage"),
    ('vdd = 1.2\n[nodes]\n"xdut.inner" = 1.31\n', "not a voltage"),
])
def test_a_missing_or_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "operating_point_sky130.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(OperatingPointError, match=message):
        load_values("sky130", path)


# ------------------------------------------------------------------------------
# Committed values against a fresh run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_committed_operating_point_is_current(kit, tmp_path):
    _, committed = load_values(kit)
    fresh = operating_point.operating_point(kit, tmp_path / kit)
    assert set(committed) == set(fresh)
    moved = {name: (committed[name], fresh[name]) for name in fresh
             if abs(committed[name] - fresh[name]) > FRESH_TOLERANCE_V}
    assert not moved, f"rerun python3 -m willow.decks.operating_point: {moved}"
