# ------------------------------------------------------------------------------
# tests/test_checks.py
# Own layout rule checks on generated layouts
# ------------------------------------------------------------------------------

import io

import pytest

from willow import catalog
from willow.checks import RULES, run_rule
from willow.checks.__main__ import main
from willow.checks.gds import CheckError, Gds, rows
from willow.kits import get_kit

from cases import check_layouts as layouts

KITS = ["sky130", "sg13g2"]


class Built:
    """Test layouts built once per session, each on first use."""

    def __init__(self, root, probe_dir):
        self.root, self.probe_dir = root, probe_dir
        self.paths = {}

    def get(self, key, make):
        if key not in self.paths:
            folder = self.root / "_".join(key)
            folder.mkdir(parents=True, exist_ok=True)
            self.paths[key] = make(folder)
        return self.paths[key]

    def pair(self, kit, edit="none"):
        edits = {"none": lambda roles: roles, "no_right": lambda roles: roles[:-1],
                 "no_left": lambda roles: roles[1:]}
        return self.get(("pair", kit, edit), lambda folder: layouts.pair(
            kit, f"pair_{edit}", folder, self.probe_dir, edits[edit]))

    def ring(self, kit, kind):
        return self.get(("ring", kit, kind), lambda folder: layouts.ring(
            kit, f"ring_{kind}", kind, folder, self.probe_dir))

    def drawing(self, key, make):
        return self.get(key, lambda folder: make(folder))

    def cell(self, kit, name):
        primitive = next(cell for cell in catalog.cells(kit) if cell.name == name)
        return self.get(("cell", kit, name), lambda folder: layouts.build_primitive(
            primitive, folder, self.probe_dir))


@pytest.fixture(scope="session")
def built(tmp_path_factory, probe_dir):
    return Built(tmp_path_factory.mktemp("checks"), probe_dir)


def found(rule, kit, path):
    return run_rule(rule, kit, path)


def gate_xs(kit, path):
    gds = Gds(path, kit)
    return sorted(gds.place(t.gate.bbox())[0] for t in gds.transistors())


# ------------------------------------------------------------------------------
# pair_dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_pair_with_both_dummies_passes(kit, built):
    assert found("pair_dummies", kit, built.pair(kit)) == []


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("edit, end", [("no_right", "last"), ("no_left", "first")])
def test_pair_without_an_end_dummy_fails(kit, edit, end, built):
    path = built.pair(kit, edit)
    violations = found("pair_dummies", kit, path)
    assert len(violations) == 1
    assert f"the {end} finger of a 10-finger row is not a dummy" in violations[0].message
    xs = gate_xs(kit, path)
    assert violations[0].x == pytest.approx(xs[-1] if end == "last" else xs[0])


@pytest.mark.parametrize("kit", KITS)
def test_dummy_with_one_strip_off_the_rail_fails(kit, built):
    path = built.drawing(("strip", kit), lambda folder: layouts.strip_pair(
        kit, "pair_strip", folder, built.probe_dir))
    violations = found("pair_dummies", kit, path)
    assert len(violations) == 1
    assert "the first finger of a 12-finger row is not a dummy" in violations[0].message


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bad_row", [0, 1])
def test_bad_row_of_two_is_found_in_both_orders(kit, bad_row, built):
    path = built.drawing(("rows", kit, str(bad_row)), lambda folder: layouts.two_rows(
        kit, f"rows_{bad_row}", bad_row, folder, built.probe_dir))
    violations = found("pair_dummies", kit, path)
    assert len(violations) == 1
    assert "last finger of a 10-finger row" in violations[0].message
    gds = Gds(path, kit)
    bands = rows(gds, gds.transistors())
    assert [len(row) for row in bands] == ([12, 10] if bad_row == 1 else [10, 12])
    assert violations[0].y == pytest.approx(gds.place(bands[bad_row][-1].gate.bbox())[1])


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bad_first", [True, False])
def test_rows_split_at_their_rings_in_both_orders(kit, bad_first, built, tmp_path):
    good, bad = built.pair(kit), built.pair(kit, "no_right")
    order = [bad, good] if bad_first else [good, bad]
    path = layouts.side_by_side(order, tmp_path / "two.gds")
    violations = found("pair_dummies", kit, path)
    assert len(violations) == 1
    xs = gate_xs(kit, path)
    # the bad pair's last finger is the 10th gate from its side
    assert violations[0].x == pytest.approx(xs[9] if bad_first else xs[-1])


@pytest.mark.parametrize("kit", KITS)
def test_single_finger_cell_has_no_matched_row(kit, built):
    violations = found("pair_dummies", kit, built.ring(kit, "p"))
    assert [v.message for v in violations] == ["no row of two or more fingers in the cell"]


# ------------------------------------------------------------------------------
# pair_dummies: the dummy gate beside the outermost active fingers
# ------------------------------------------------------------------------------

# Catalog cells with the gate length (nm) of the row that the edits are drawn in
DAMAGED = [("mirror_p_w2_l1_x1", 1000), ("shifter_w1_l0p5_u2", 500)]

# Side -> end named in the message, index of the end dummy unit's inner gate, outward sign
ENDS = {"left": ("first", 1, -1), "right": ("last", -2, 1)}


def centre_um(box):
    return (box.left + box.right) / 2000


def end_gates(kit, path, length, side):
    """Outer dummy, inner dummy and outermost active gate at one end, before any edit."""
    boxes = layouts.gate_boxes(kit, path, length)
    return boxes[:3] if side == "left" else boxes[::-1][:3]


def pitch_messages(kit, path):
    return [v.message for v in found("pair_dummies", kit, path)]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name, length", DAMAGED)
@pytest.mark.parametrize("side", ["left", "right"])
def test_end_dummy_without_its_inner_finger_fails(kit, name, length, side, built, tmp_path):
    source = built.cell(kit, name)
    assert found("pair_dummies", kit, source) == []
    end, inner, _ = ENDS[side]
    outer, dummy, active = end_gates(kit, source, length, side)
    path = layouts.drop_gate(kit, source, tmp_path / "dropped.gds", inner, length)
    violations = found("pair_dummies", kit, path)
    assert len(violations) == 1
    spacing = abs(centre_um(active) - centre_um(outer))
    pitch = abs(centre_um(active) - centre_um(dummy))
    assert f"beside the {end} active finger" in violations[0].message
    assert f"is {spacing:.3f} um from it, not at the row's gate pitch of {pitch:.3f} um" \
        in violations[0].message
    assert violations[0].x == pytest.approx(centre_um(active))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("outward, passes", [(0, True), (2, True), (-2, True), (3, False),
                                             (-3, False), (5, False), (-5, False)])
def test_dummy_gate_off_the_pitch_fails(kit, side, outward, passes, built, tmp_path):
    # 2 and 3 nm are off the grid and bracket the tolerance of half a 5 nm step
    assert get_kit(kit).grid == 5
    end, inner, sign = ENDS[side]
    path = layouts.move_gate(kit, built.cell(kit, "mirror_p_w2_l1_x1"), tmp_path / "moved.gds",
                             inner, 1000, sign * outward)
    messages = pitch_messages(kit, path)
    if passes:
        assert messages == []
    else:
        assert len(messages) == 1 and f"beside the {end} active finger" in messages[0]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("outward", [0, 5, -5])
def test_dummy_unit_off_the_row_pitch_fails(kit, side, outward, built, tmp_path):
    # the whole unit moves with its diffusion, so only the row's inner unit gaps show it
    end, inner, sign = ENDS[side]
    outer = 0 if side == "left" else -1
    path = layouts.move_unit(kit, built.pair(kit), tmp_path / "moved.gds", outer, 1000,
                             sign * outward)
    messages = pitch_messages(kit, path)
    if outward == 0:
        assert messages == []
    else:
        assert len(messages) == 1 and f"beside the {end} active finger" in messages[0]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("outward", [0, 5])
def test_dummy_finger_in_the_active_unit_keeps_the_in_unit_pitch(kit, side, outward, built,
                                                                tmp_path):
    source = built.drawing(("half", kit), lambda folder: layouts.split_pair(
        kit, "pair_half", layouts.half_dummy_units(), folder, built.probe_dir))
    end, _, sign = ENDS[side]
    outer = 0 if side == "left" else -1
    path = layouts.move_gate(kit, source, tmp_path / "moved.gds", outer, 1000, sign * outward)
    messages = pitch_messages(kit, path)
    if outward == 0:
        assert messages == []
    else:
        boxes = layouts.gate_boxes(kit, source, 1000)
        pitch = centre_um(boxes[1]) - centre_um(boxes[0])
        assert messages == [f"the dummy gate beside the {end} active finger of a 12-finger row is "
                            f"{pitch + 0.005:.3f} um from it, not at the row's gate pitch of "
                            f"{pitch:.3f} um"]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("outward", [0, 5, -5])
def test_pocket_dummy_unit_off_the_other_end_fails(side, outward, built, tmp_path):
    # a pocket row has one active unit, so its two ends are held to each other
    source = pocket(built, "abba", [GOOD_ROW] * 4)
    _, _, sign = ENDS[side]
    outer = 0 if side == "left" else -1
    path = layouts.move_unit("sky130", source, tmp_path / "moved.gds", outer, 1000, sign * outward)
    violations = found("pair_dummies", "sky130", path)
    if outward == 0:
        assert violations == []
        return
    boxes = layouts.gate_boxes("sky130", source, 1000)
    pitch = centre_um(boxes[2]) - centre_um(boxes[1])
    moved = pitch + outward / 1000
    spacings = (moved, pitch) if side == "left" else (pitch, moved)
    assert [v.message for v in violations] == [
        f"the dummy gates beside the first and last active fingers of a 6-finger row are "
        f"{spacings[0]:.3f} and {spacings[1]:.3f} um from them, and a row without a unit gap "
        f"between active fingers needs the two to match"]
    pocket_gates = boxes[:6] if side == "left" else boxes[-6:]
    middle = (centre_um(pocket_gates[2]) + centre_um(pocket_gates[3])) / 2
    assert violations[0].x == pytest.approx(middle)


@pytest.mark.parametrize("kit", KITS)
def test_row_without_an_in_unit_spacing_cannot_be_checked(kit, built):
    path = built.drawing(("half_only", kit), lambda folder: layouts.split_pair(
        kit, "pair_half_only", layouts.half_dummies_only(), folder, built.probe_dir))
    with pytest.raises(CheckError, match="has no in-unit spacing between active fingers"):
        found("pair_dummies", kit, path)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_finger_cut_short_cannot_be_checked(kit, side, built, tmp_path):
    _, inner, _ = ENDS[side]
    path = layouts.shorten_gate(kit, built.cell(kit, "mirror_p_w2_l1_x1"), tmp_path / "short.gds",
                                inner, 1000)
    with pytest.raises(CheckError, match="has 1 source/drain sides, not 2"):
        found("pair_dummies", kit, path)


# ------------------------------------------------------------------------------
# guard_ring
# ------------------------------------------------------------------------------

RINGS = [("sky130", "p", "p"), ("sky130", "n", "n"), ("sky130", "dnw", "p"), ("sky130", "dnw", "n"),
         ("sg13g2", "p", "p"), ("sg13g2", "n", "n")]


@pytest.mark.parametrize("kit, kind", [("sky130", "p"), ("sky130", "n"), ("sky130", "dnw"),
                                       ("sg13g2", "p"), ("sg13g2", "n")])
def test_closed_ring_passes(kit, kind, built):
    assert found("guard_ring", kit, built.ring(kit, kind)) == []


@pytest.mark.parametrize("kit, kind, tap", RINGS)
@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_narrowed_to_one_grid_step_passes(kit, kind, tap, side, built, tmp_path):
    path = layouts.gap(kit, built.ring(kit, kind), tmp_path / "narrow.gds", tap,
                       left_over=get_kit(kit).grid, side=side)
    assert found("guard_ring", kit, path) == []


@pytest.mark.parametrize("kit, kind, tap", RINGS)
@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_with_a_gap_of_one_grid_step_fails(kit, kind, tap, side, built, tmp_path):
    path = layouts.gap(kit, built.ring(kit, kind), tmp_path / "gap.gds", tap, side=side)
    messages = [v.message for v in found("guard_ring", kit, path)]
    if kind == "dnw" and tap == "n":
        assert messages == ["the deep n-well pocket has no closed n+ tap ring"]
    else:
        polarity = "n" if tap == "p" else "p"
        assert messages == [f"the {polarity}-channel transistor is not inside a closed {tap}+ tap ring"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("open_first", [True, False])
def test_open_ring_of_two_is_found_in_both_orders(kit, open_first, built, tmp_path):
    closed = built.ring(kit, "p")
    opened = layouts.gap(kit, closed, tmp_path / "gap.gds", "p")
    order = [opened, closed] if open_first else [closed, opened]
    path = layouts.side_by_side(order, tmp_path / "two.gds")
    violations = found("guard_ring", kit, path)
    assert len(violations) == 1
    xs = gate_xs(kit, path)
    assert violations[0].x == pytest.approx(xs[0] if open_first else xs[1])


@pytest.mark.parametrize("index, closed", [(0, True), (1, False)])
def test_pocket_ring_is_not_replaced_by_a_substrate_ring(index, closed, built, tmp_path):
    # ring 0 is the substrate ring around the pocket, ring 1 the pocket's own p+ ring
    source = built.drawing(("pocket_in_ring",), lambda folder: layouts.pocket_in_ring(
        "pocket_in_ring", folder, built.probe_dir, GOOD_ROW))
    assert found("guard_ring", "sky130", source) == []
    path = layouts.gap("sky130", source, tmp_path / "gap.gds", "p", index=index)
    messages = [v.message for v in found("guard_ring", "sky130", path)]
    if closed:
        assert messages == []
    else:
        assert messages == ["the n-channel transistor is not inside a closed p+ tap ring"] * 6


@pytest.mark.parametrize("kit", KITS)
def test_ring_of_the_wrong_type_fails(kit, built, tmp_path):
    # without its n-well the PMOS of an n ring reads as an NMOS in an n+ ring
    path = layouts.drop_layer(kit, built.ring(kit, "n"), tmp_path / "no_well.gds", "nwell")
    messages = [v.message for v in found("guard_ring", kit, path)]
    assert messages == ["the n-channel transistor is not inside a closed p+ tap ring"]


# ------------------------------------------------------------------------------
# pocket_ties
# ------------------------------------------------------------------------------

def pocket(built, key, rows, rail="OUT"):
    return built.drawing(("pocket", key), lambda folder: layouts.pockets(
        f"pocket_{key}", folder, built.probe_dir, rows, rail))


GOOD_ROW = layouts.pocket_row([layouts.dummy("OUT"), layouts.FOLLOWER, layouts.dummy("OUT")])


def test_four_follower_pockets_pass(built):
    path = pocket(built, "abba", [GOOD_ROW] * 4)
    for rule in ("pocket_ties", "pair_dummies", "guard_ring"):
        assert found(rule, "sky130", path) == [], rule


@pytest.mark.parametrize("end", [0, 2])
def test_dummy_tied_to_vss_fails_at_either_end(end, built):
    units = [layouts.dummy("OUT"), layouts.FOLLOWER, layouts.dummy("OUT")]
    units[end] = layouts.dummy("VSS")
    path = pocket(built, f"vss{end}", [layouts.pocket_row(units, ["VSS"])])
    violations = found("pocket_ties", "sky130", path)
    assert len(violations) == 2
    assert all("the dummy is on" in v.message for v in violations)
    xs = gate_xs("sky130", path)
    expected = xs[:2] if end == 0 else xs[-2:]
    assert sorted(v.x for v in violations) == pytest.approx(expected)


def test_ring_tied_to_vss_fails(built):
    row = layouts.pocket_row([layouts.dummy("OUT"), layouts.FOLLOWER, layouts.dummy("OUT")], ["VSS"])
    path = pocket(built, "ringvss", [row], rail="VSS")
    messages = [v.message for v in found("pocket_ties", "sky130", path)]
    assert sum("the follower has 0 terminals on the pocket ring's net" in m for m in messages) == 2
    assert sum("the dummy is on" in m for m in messages) == 4


def test_one_bad_pocket_of_four_is_found(built):
    bad = layouts.pocket_row([layouts.dummy("OUT"), layouts.FOLLOWER, layouts.dummy("VSS")], ["VSS"])
    path = pocket(built, "abba_bad", [GOOD_ROW, GOOD_ROW, bad, GOOD_ROW])
    violations = found("pocket_ties", "sky130", path)
    xs = gate_xs("sky130", path)
    # the third pocket holds gates 13 to 18
    assert sorted(v.x for v in violations) == pytest.approx(xs[16:18])


def test_pocket_without_a_follower_fails(built):
    path = pocket(built, "nofollower", [layouts.pocket_row([layouts.dummy("OUT")] * 2)])
    messages = [v.message for v in found("pocket_ties", "sky130", path)]
    assert len(messages) == 1 and "holds no follower" in messages[0]


def test_follower_with_both_terminals_on_the_ring_fails(built):
    shorted = layouts.Unit(gate="IN", strips=("OUT", "OUT", "OUT"))
    path = pocket(built, "shorted", [layouts.pocket_row([layouts.dummy("OUT"), shorted,
                                                         layouts.dummy("OUT")])])
    messages = [v.message for v in found("pocket_ties", "sky130", path)]
    assert len(messages) == 2 and all("has 2 terminals" in m for m in messages)


def test_pocket_on_the_substrate_net_fails(built):
    path = built.drawing(("substrate",), lambda folder: layouts.pocket_on_substrate(
        "pocket_substrate", folder, built.probe_dir))
    messages = [v.message for v in found("pocket_ties", "sky130", path)]
    assert len(messages) == 1 and "on the substrate net" in messages[0]


def test_guard_ring_cell_is_no_follower_pocket(built):
    messages = [v.message for v in found("pocket_ties", "sky130", built.ring("sky130", "dnw"))]
    assert messages == ["the follower has 0 terminals on the pocket ring's net PW, not one "
                        "(gate G, source S, drain D)"]


def test_pocket_rule_needs_deep_n_well(built):
    with pytest.raises(CheckError, match="dnwell"):
        found("pocket_ties", "sky130", built.pair("sky130"))
    with pytest.raises(CheckError, match="no deep n-well"):
        found("pocket_ties", "sg13g2", built.pair("sg13g2"))


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def bad_inputs(kit, built, folder):
    source = built.pair(kit)
    data = source.read_bytes()
    truncated = folder / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    garbled = folder / "garbled.gds"
    garbled.write_bytes(data[:4] + bytes(range(256)) * 8)
    text = folder / "text.gds"
    text.write_text("not a layout\n")
    return {
        "missing": (folder / "missing.gds", "no such file"),
        "truncated": (truncated, "unreadable GDS"),
        "garbled": (garbled, "unreadable GDS"),
        "text": (text, "not a GDS stream"),
        "no top cell": (layouts.no_cell(folder / "empty.gds"), "0 top cells"),
        "two top cells": (layouts.two_tops(source, folder / "two.gds"), "2 top cells"),
        "only metal1": (layouts.only_layer(kit, folder / "m1.gds", "m1"), "no shapes on layer"),
    }


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rule", ["pair_dummies", "guard_ring", "pocket_ties"])
def test_unreadable_inputs_fail(kit, rule, built, tmp_path):
    for case, (path, message) in bad_inputs(kit, built, tmp_path).items():
        with pytest.raises(CheckError) as error:
            found(rule, kit, path)
        if rule == "pocket_ties" and kit == "sg13g2" and case == "only metal1":
            message = "no deep n-well"
        assert message in str(error.value), case


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("layer", ["poly", "diff"])
def test_cell_without_device_layers_fails(kit, layer, built, tmp_path):
    name = {"sky130": {"poly": "poly", "diff": "diff"},
            "sg13g2": {"poly": "gatpoly", "diff": "activ"}}[kit][layer]
    path = layouts.drop_layer(kit, built.pair(kit), tmp_path / "dropped.gds", name)
    for rule in ("pair_dummies", "guard_ring"):
        with pytest.raises(CheckError, match=f"no shapes on layer {name}"):
            found(rule, kit, path)


def test_unknown_rule_fails(built):
    with pytest.raises(CheckError, match="unknown rule"):
        run_rule("no_rule", "sky130", built.pair("sky130"))


def test_rule_returning_no_list_fails(built, monkeypatch):
    monkeypatch.setitem(RULES, "pair_dummies", lambda gds: None)
    with pytest.raises(CheckError, match="not a list"):
        run_rule("pair_dummies", "sky130", built.pair("sky130"))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command(argv):
    out = io.StringIO()
    code = main(argv, out)
    return code, out.getvalue().splitlines()


def test_command_passes_clean_cells(built):
    code, lines = command(["pair_dummies", "--kit", "sky130", str(built.pair("sky130"))])
    assert code == 0
    assert lines[-1].startswith("willow.checks: PASS: pair_dummies on sky130: files 1, runs 1")


def test_command_fails_on_a_violation_or_a_missing_file(built, tmp_path):
    bad = built.pair("sg13g2", "no_right")
    code, lines = command(["pair_dummies", "--kit", "sg13g2", str(built.pair("sg13g2")), str(bad)])
    assert code == 1 and "violations 1, not checked 0" in lines[-1]
    assert lines[0].startswith(f"{bad}: pair_dummies: at (")
    code, lines = command(["guard_ring", str(built.pair("sg13g2")), "--kit", "sg13g2",
                           str(tmp_path / "missing.gds")])
    assert code == 1 and "violations 0, not checked 1" in lines[-1]
    assert lines[-1].startswith("willow.checks: FAIL")


def test_command_fails_on_a_crash(built, monkeypatch):
    def crash(gds):
        raise ZeroDivisionError("planted")
    monkeypatch.setitem(RULES, "guard_ring", crash)
    code, lines = command(["guard_ring", "--kit", "sky130", str(built.pair("sky130"))])
    assert code == 1
    assert "cannot check: ZeroDivisionError: planted" in lines[0]


@pytest.mark.parametrize("argv", [
    ["no_rule", "--kit", "sky130", "x.gds"],
    ["pair_dummies", "--kit", "nokit", "x.gds"],
    ["pair_dummies", "--kit", "sky130"],
    ["pair_dummies", "--kit", "sky130", "--kit", "sg13g2", "x.gds"],
    ["all", "--kit", "sky130", "x.gds"],
])
def test_command_refuses_bad_arguments(argv):
    code, lines = command(argv)
    assert code == 2 and lines[-1] == "willow.checks: FAIL: nothing was checked"


def test_all_fails_on_a_missing_build(tmp_path):
    code, lines = command(["all", "--kit", "sg13g2", "--build", str(tmp_path)])
    assert code == 1
    runs = sum(len(catalog.rules_for(c)) for c in catalog.cells("sg13g2")) + len(catalog.block_rules(get_kit("sg13g2")))
    assert sum("cannot check" in line and "no such file" in line for line in lines) == runs
    assert f"not checked {runs}" in lines[-1]


# ------------------------------------------------------------------------------
# Catalog
# ------------------------------------------------------------------------------

def test_catalog_lists_rules_by_class():
    class LevelShifter:
        def __init__(self, kit):
            self.kit = get_kit(kit)

    assert catalog.rules_for(LevelShifter("sky130")) == ["pair_dummies", "guard_ring", "pocket_ties"]
    assert catalog.rules_for(LevelShifter("sg13g2")) == ["pair_dummies", "guard_ring", "sg13g2_lu_b",
                                                         "sg13g2_wide_metal"]
    for kit in KITS:
        for cell in catalog.cells(kit):
            rules = catalog.rules_for(cell)
            kind = type(cell).__name__
            transistors = kind in ("Mirror", "DiffPair", "GuardRing", "CascodeMirror", "LevelShifter")
            assert ("guard_ring" in rules) == transistors, cell.name
            assert ("pair_dummies" in rules) == (transistors and kind != "GuardRing"), cell.name
            assert ("pocket_ties" in rules) == (kind == "LevelShifter" and kit == "sky130"), cell.name
            assert ("sg13g2_lu_b" in rules) == (kit == "sg13g2"), cell.name
    assert set(rule for rule in catalog.RULE_CELLS) <= set(RULES)


def test_block_rules_follow_the_laid_out_kits():
    assert catalog.block_rules(get_kit("sky130")) == []
    assert catalog.block_rules(get_kit("sg13g2")) == [("ccii_top", rule) for rule in catalog.BLOCK_RULES]


def test_all_names_the_block_on_its_kit(tmp_path):
    code, lines = command(["all", "--kit", "sg13g2", "--build", str(tmp_path)])
    assert code == 1
    assert sum("ccii_top.gds" in line and "cannot check" in line for line in lines) == len(catalog.BLOCK_RULES)
