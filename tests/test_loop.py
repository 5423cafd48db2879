# ------------------------------------------------------------------------------
# tests/test_loop.py
# Unloaded loop check: arithmetic, netlist break and real runs
# ------------------------------------------------------------------------------

import cmath
import dataclasses
import math
import subprocess
import time
from pathlib import Path

import numpy
import pytest

from willow.kits import KitError
from willow.study import loop
from willow.study.loop import LoopError

KITS = ("sky130", "sg13g2")


# ------------------------------------------------------------------------------
# Synthetic loops
# ------------------------------------------------------------------------------

def frequencies():
    return loop.hand_frequencies()


def two_pole(margin_degrees, unity_hz=1e7, dominant_hz=100.0):
    """A two-pole loop gain whose unity-gain frequency and margin are exact."""
    second = unity_hz / math.tan(math.radians(180 - margin_degrees) - math.atan(unity_hz / dominant_hz))
    scale = abs((1 + 1j * unity_hz / dominant_hz) * (1 + 1j * unity_hz / second))

    def gain(frequency):
        return scale / ((1 + 1j * frequency / dominant_hz) * (1 + 1j * frequency / second))
    return gain


def runs(admittance_a, admittance_b, forward, reverse=0):
    """What the two injection runs read at a break between node a (X) and node b (XF).

    forward is the current into a per volt at b, reverse the current into b per volt at a.
    """
    total = admittance_a + admittance_b - forward - reverse
    v_xf = (admittance_a - reverse) / (admittance_a - reverse + admittance_b - forward)
    return v_xf - 1, v_xf, (admittance_a - forward) / total


def injections(gain):
    """Run data of a unilateral break whose loop gain is gain: 1 S at X, 1 mS at XF."""
    forward = -gain * (1 + 1e-3)
    return runs(1.0, 1e-3, forward)


def write_runs(folder, gain, vx=0.6, vy=0.6):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_op.dat").write_text(f" 1.2 {vx:.12e} {vy:.12e}\n")
    voltage, current = [], []
    for frequency in frequencies():
        v_x, v_xf, i_return = injections(gain(frequency))
        voltage.append(f" {frequency:.12e} {v_x.real:.12e} {v_x.imag:.12e} {v_xf.real:.12e} {v_xf.imag:.12e}")
        current.append(f" {frequency:.12e} {i_return.real:.12e} {i_return.imag:.12e}")
    (folder / "loop_v.dat").write_text("\n".join(voltage) + "\n")
    (folder / "loop_i.dat").write_text("\n".join(current) + "\n")


def fake_ngspice(gain, vx=0.6, garble=None):
    def run(kit, deck, folder, corner=None, timeout=None):
        write_runs(folder, gain, vx)
        if garble:
            path = Path(folder) / garble
            text = path.read_text().splitlines()
            text[5] = text[5].replace("e", "x", 1)
            path.write_text("\n".join(text) + "\n")
        return ""
    return run


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_rows_parses_a_wrdata_file(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 1.0 2.0 3.0\n\n 2.0 4.0 -5e-3\n")
    assert loop.read_rows(path, 2) == [[1.0, 2.0, 3.0], [2.0, 4.0, -5e-3]]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (" 1.0 2.0 abc\n", "not a number"),
    (" 1.0 2.0\n", "1 values, not 2"),
    (" 1.0 2.0 3.0 4.0\n", "3 values, not 2"),
    ("\n\n", "no data rows"),
    (" 1.0 nan 3.0\n", "not finite"),
])
def test_read_rows_fails_on_missing_and_garbled_files(tmp_path, text, message):
    path = tmp_path / "a.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopError, match=message):
        loop.read_rows(path, 2)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("admittance_a, admittance_b, forward", [
    (2e-6, 1e-7 + 3e-6j, -4e-3), (1e-3, 1e-3, -2e-3 + 1e-3j), (5e-5 + 1e-5j, 2e-6j, 1e-4)])
def test_loop_gain_of_a_unilateral_break(admittance_a, admittance_b, forward):
    gain = loop.loop_gain(*runs(admittance_a, admittance_b, forward))
    assert gain == pytest.approx(-forward / (admittance_a + admittance_b), rel=1e-9)


@pytest.mark.parametrize("seed", range(4))
def test_loop_gain_of_a_bilateral_break_vanishes_with_the_loop(seed):
    # 1 + T is the loop's determinant over a passive part, so the margin is that of the closed loop
    generator = numpy.random.default_rng(seed)
    admittance_a, admittance_b, forward, reverse = (complex(*generator.uniform(-2, 2, 2)) for _ in range(4))
    gain = loop.loop_gain(*runs(admittance_a, admittance_b, forward, reverse))
    determinant = admittance_a + admittance_b - forward - reverse
    assert (1 + gain) * (admittance_a + admittance_b - 2 * reverse) == pytest.approx(determinant, rel=1e-9)


def test_loop_gain_sign_follows_the_feedback():
    assert loop.loop_gain(*runs(1e-3, 1e-6, -0.1)).real > 0
    assert loop.loop_gain(*runs(1e-3, 1e-6, 0.1)).real < 0


def test_loop_gain_fails_without_signal():
    with pytest.raises(LoopError, match="no signal at XF"):
        loop.loop_gain(-1, 0, 0.5)
    with pytest.raises(LoopError, match="whole injection"):
        loop.loop_gain(-0.5, 0.5, 1)


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("degrees, unity_hz", [(45, 1e7), (60, 2.5e6), (76.3, 3.1e7)])
def test_margin_of_a_two_pole_loop(degrees, unity_hz):
    gain = two_pole(degrees, unity_hz)
    frequency, found = loop.margin(frequencies(), [gain(f) for f in frequencies()])
    assert found == pytest.approx(degrees, abs=0.02)
    assert frequency == pytest.approx(unity_hz, rel=2e-3)


@pytest.mark.parametrize("degrees, passed", [(51.95, False), (52.05, True)])
def test_margin_just_past_the_floor(degrees, passed):
    gain = two_pole(degrees)
    frequency, found = loop.margin(frequencies(), [gain(f) for f in frequencies()])
    point = loop.Point("tt", frequency, found)
    assert point.passed is passed


def test_margin_unwraps_past_minus_180():
    def gain(frequency):
        return 1e5 / (1 + 1j * frequency / 10) / (1 + 1j * frequency / 1e5) ** 2
    # |T| is one at 200 kHz, where x (1 + x^2) = 10 with x = f / 100 kHz
    frequency, found = loop.margin(frequencies(), [gain(f) for f in frequencies()])
    exact = 180 - math.degrees(math.atan(2e4)) - 2 * math.degrees(math.atan(2))
    assert frequency == pytest.approx(2e5, rel=2e-3)
    assert found == pytest.approx(exact, abs=0.1)
    assert found < 0


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_margin_takes_the_least_of_two_crossings(first, second):
    # |T| falls through one near 1 MHz, rises near 2.5 MHz and falls again near 5 MHz
    points = [(1e0, 100, 0), (5e5, 2, -180 + first), (2e6, 0.5, -180 + first), (3e6, 2, -180 + second),
              (8e6, 0.5, -180 + second), (1e9, 0.01, -180 + second)]
    found = loop.margin([f for f, _, _ in points], [m * cmath.exp(1j * math.radians(p)) for _, m, p in points])
    assert found[1] == pytest.approx(min(first, second), abs=1e-6)


@pytest.mark.parametrize("frequencies_, gains, message", [
    ([1, 10, 100], [0.5, 0.1, 0.01], "not above one"),
    ([1, 10, 100], [-100, -10, -0.1], "not negative feedback"),
    ([1, 10, 100], [100, 50, 10], "stays above one"),
    ([1, 10, 10], [100, 0.5, 0.1], "do not rise"),
    ([1, 10], [100, 0.5, 0.1], "equal length"),
    ([1, 10, 100, 1e3], [100, 0.5, 0.6, 2], "above one again"),
    ([1, 10, 100], [100, 0, 0.1], "zero or not finite"),
])
def test_margin_refuses_what_is_no_margin(frequencies_, gains, message):
    with pytest.raises(LoopError, match=message):
        loop.margin(frequencies_, [complex(gain) for gain in gains])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_worst_in_every_order(order):
    points = [("tt", 1.4e7, 55.0), ("ss", 6e6, 52.4), ("ff 1.32 V", 1.8e7, 53.0)]
    assert loop.worst([points[index] for index in order])[0] == "ss"


def test_worst_of_nothing_fails():
    with pytest.raises(LoopError, match="no point"):
        loop.worst([])


def test_report_marks_points_under_the_floor_and_names_the_worst(capsys):
    points = [loop.Point("tt", 1.3e7, 52.1), loop.Point("ss", 6e6, 51.9), loop.Point("sf", error="ngspice failed")]
    assert loop.report("sky130", points) is False
    text = capsys.readouterr().out
    assert "ss" in text.splitlines()[3] and "FAIL under the floor" in text.splitlines()[3]
    assert "FAIL under" not in text.splitlines()[2]
    assert "FAIL ngspice failed" in text
    assert "worst of the 2 points read: ss, 51.9 degrees" in text
    assert loop.report("sky130", points[:1]) is True
    assert loop.report("sky130", []) is False


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_loop_break_moves_the_input_gates_only(kit):
    text = loop.schematic(kit)
    flat, moved = loop.loop_netlist(text, kit)
    assert {leaf.path.rsplit(".", 1)[0] for leaf in moved} == {"xcore.xpc", "xcore.xls"}
    assert all(leaf.nets[1] == "x" and "x" not in (leaf.nets[0], leaf.nets[2]) for leaf in moved)
    body = flat[flat.index(f".subckt {loop.LOOP_TOP}"):]
    lines = [line.split() for line in body.splitlines()[1:-1]]
    assert sum(words[2] == "xf" for words in lines) == len(moved)
    assert sum("xf" in words for words in lines) == len(moved)
    assert all(words[2] == "xcore.hz" for words in lines if words[0].startswith("xcore.xon") and words[1] == "x")
    assert len(lines) == len(loop.leaves(text))


def test_loop_break_of_a_flat_netlist_with_mos_lines():
    text = "\n".join([".subckt ccii_top VDD VSS Y X Z", "M1 a X s VDD pch w=1u l=1u", "M2 X hz VSS VSS nch",
                      "C1 X VSS 1f", ".ends ccii_top"])
    flat, moved = loop.loop_netlist(text, "sky130")
    assert [leaf.path for leaf in moved] == ["m1"]
    assert "m1 a xf s vdd pch w=1u l=1u" in flat and "m2 x hz vss vss nch" in flat and "c1 x vss 1f" in flat


def test_nested_resistors_and_capacitors_are_flattened():
    text = "\n".join([".subckt ccii_top VDD VSS Y X Z", "Xa X Y VSS cell", "M1 d X s VSS nch", ".ends ccii_top",
                      ".subckt cell A B C", "R1 A n1 1k", "C1 n1 C 2f tc1=0", ".ends cell"])
    lines = loop.loop_netlist(text, "sky130")[0].splitlines()
    body = lines[lines.index(".subckt ccii_loop VDD VSS Y X Z XF") + 1:-1]
    assert body == ["Rxa.r1 x xa.n1 1k", "Cxa.c1 xa.n1 vss 2f tc1=0", "m1 d xf s vss nch"]


def test_nodesets_follow_the_schematic_or_flat_names():
    cards, count = loop.nodesets("sky130", loop.schematic("sky130"))
    assert count == len(cards) > 10
    assert any(card.startswith(".nodeset v(xdut.xcore.hz)=") for card in cards)
    flat = "\n".join([".subckt ccii_top VDD VSS Y X Z", "Xm1 X xcore_hz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1",
                       "Xm2 a_1_2# X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends ccii_top"])
    cards, count = loop.nodesets("sky130", flat)
    assert count == 1 and cards[0].startswith(".nodeset v(xdut.xcore_hz)=")


@pytest.mark.parametrize("text, message", [
    (".subckt other VDD VSS Y X Z\n.ends other\n", "no subckt ccii_top"),
    (".subckt ccii_top VDD VSS Y X\n.ends ccii_top\n", "has ports"),
    (".subckt ccii_top VDD VSS Y X Z\nXm1 X hz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ccii_top\n",
     "no MOS gate on X"),
    (".subckt ccii_top VDD VSS Y X Z\nXm1 X hz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
    (".subckt ccii_top VDD VSS Y X Z\nXa X Y cell\n.ends ccii_top\n.subckt cell A B\nE1 A B A B 1\n.ends cell\n",
     "cannot be flattened"),
    (".subckt ccii_top VDD VSS Y X Z\n.param w=1\nM1 d X s VSS nch w=w\n.ends ccii_top\n", "cannot be flattened"),
    (".subckt ccii_top VDD VSS Y X Z\nM1 d X s\n.ends ccii_top\n", "too few words"),
])
def test_loop_break_fails_on_a_wrong_netlist(text, message):
    with pytest.raises(LoopError, match=message):
        loop.loop_netlist(text, "sky130")


# ------------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------------

def test_two_stage_formula_against_a_nodal_solve():
    hand = loop.Hand(gm_direct=6e-5, gm_shifted=4e-5, gm_out=4e-4, g_hz=2e-8, g_x=5e-6, c_hz=2.5e-13,
                     c_x=2.4e-13, cc=8e-13, rc=3.1e3, g_fy=1e-4, c_fy=3e-13, g_fx=1e-4, c_fx=3e-13,
                     g_dx=5e-5, c_dx=3e-13, g_xs=5e-5, c_xs=2e-13)
    for frequency in (1.0, 1e5, 1.3e7, 2e8):
        s = 2j * math.pi * frequency
        # nodes HZ, the Rc-Cc node and X, with -Gm into HZ for 1 V at the input
        matrix = numpy.array([
            [hand.g_hz + s * hand.c_hz + 1 / hand.rc, -1 / hand.rc, 0],
            [-1 / hand.rc, 1 / hand.rc + s * hand.cc, -s * hand.cc],
            [hand.gm_out, -s * hand.cc, hand.g_x + s * hand.c_x + s * hand.cc]])
        nodes = numpy.linalg.solve(matrix, numpy.array([-hand.gm_input, 0, 0]))
        assert loop.two_stage_gain(hand, frequency) == pytest.approx(complex(nodes[2]), rel=1e-9)
    assert loop.hand_gain(hand, 1e-3) == pytest.approx(
        hand.gm_input * hand.gm_out / (hand.g_hz * hand.g_x), rel=1e-4)


def test_hand_unity_gain_frequency_is_gm_over_cc_with_far_poles():
    hand = loop.Hand(gm_direct=5e-5, gm_shifted=5e-5, gm_out=1e-2, g_hz=1e-6, g_x=1e-4, c_hz=1e-15,
                     c_x=1e-15, cc=1e-12, rc=50.0, g_fy=1, c_fy=1e-15, g_fx=1, c_fx=1e-15, g_dx=1, c_dx=1e-15,
                     g_xs=1, c_xs=1e-15)
    figures = loop.hand_figures(hand)
    assert figures["frequency"] == pytest.approx(1e-4 / (2 * math.pi * 1e-12), rel=0.01)
    assert figures["degrees"] == pytest.approx(90, abs=1)
    assert figures["zero"] < 0


# ------------------------------------------------------------------------------
# Failing runs
# ------------------------------------------------------------------------------

def crossing(kit, label="tt"):
    return dict(loop.crossing_corners(kit))[label]


def test_synthetic_runs_read_back_their_margin(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_ngspice", fake_ngspice(two_pole(57.0, 8e6)))
    point = loop.run_point("sky130", "tt", crossing("sky130"), loop.schematic("sky130"), tmp_path / "tt")
    assert point.error == ""
    assert point.degrees == pytest.approx(57.0, abs=0.05)
    assert point.frequency == pytest.approx(8e6, rel=2e-3)


@pytest.mark.parametrize("garble, vx, message", [
    ("loop_v.dat", 0.6, "not a number"),
    ("loop_i.dat", 0.6, "not a number"),
    (None, 0.66, "not at its operating point"),
])
def test_garbled_runs_fail_the_point(tmp_path, monkeypatch, garble, vx, message):
    monkeypatch.setattr(loop, "run_ngspice", fake_ngspice(two_pole(57.0), vx, garble))
    point = loop.run_point("sky130", "tt", crossing("sky130"), loop.schematic("sky130"), tmp_path / "tt")
    assert message in point.error
    assert not point.passed


def test_a_check_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code = loop.main(["--kit", "sky130", "--crossing", "tt", "--run", str(tmp_path / "run")])
    assert code == 1
    assert "ngspice is not on PATH" in capsys.readouterr().out


def test_cli_fails_on_a_missing_or_wrong_netlist(tmp_path, capsys):
    assert loop.main(["--kit", "sky130", "--netlist", str(tmp_path / "none.spice"), "--run", str(tmp_path)]) == 1
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt ccii_top VDD VSS Y X Z\nR1 X Y 1k\n.ends ccii_top\n")
    assert loop.main(["--kit", "sky130", "--netlist", str(wrong), "--crossing", "tt", "--run", str(tmp_path)]) == 1
    assert "no MOS gate on X" in capsys.readouterr().out


def test_an_unknown_kit_fails():
    with pytest.raises(SystemExit):
        loop.main(["--kit", "nokit"])
    with pytest.raises(KitError):
        loop.run_kit("nokit")


# ------------------------------------------------------------------------------
# Real runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    found = {}

    def get(kit):
        if kit not in found:
            started = time.monotonic()
            points = loop.run_kit(kit, folder=tmp_path_factory.mktemp(f"loop_{kit}"))
            found[kit] = (points, time.monotonic() - started)
        return found[kit]
    return get


def agrees(figures, point):
    """The hand model's unity-gain frequency within 25 % and its margin within 10 degrees."""
    return abs(figures["frequency"] / point.frequency - 1) <= 0.25 and abs(figures["degrees"] - point.degrees) <= 10


@pytest.mark.parametrize("kit", KITS)
def test_hand_model_against_the_simulated_margin_at_tt(kit, kit_runs):
    points, _ = kit_runs(kit)
    typical = next(point for point in points if point.label == "tt")
    assert typical.error == ""
    assert agrees(typical.hand_figures, typical)

    # the comparison is tight enough to see Gm or Cc off by a factor of 2 either way
    hand = typical.hand
    for factor in (0.5, 2):
        scaled = dataclasses.replace(hand, gm_direct=hand.gm_direct * factor, gm_shifted=hand.gm_shifted * factor)
        assert not agrees(loop.hand_figures(scaled), typical)
        assert not agrees(loop.hand_figures(dataclasses.replace(hand, cc=hand.cc * factor)), typical)


@pytest.mark.parametrize("kit", KITS)
def test_unloaded_loop_holds_52_degrees_at_every_crossing(kit, kit_runs):
    points, _ = kit_runs(kit)
    assert [point.label for point in points] == [label for label, *_ in loop.CROSSINGS]
    assert [point.error for point in points] == [""] * len(points)
    under = [(point.label, round(point.degrees, 1)) for point in points if not point.passed]
    assert under == [], f"under {loop.FLOOR_DEGREES:g} degrees: {under}"


@pytest.mark.parametrize("labelled", [True, False], ids=["labelled", "unlabelled"])
def test_a_flat_netlist_gives_the_schematic_figure(tmp_path, kit_runs, labelled):
    # internal nets named as an extraction with labels names them, or with none of the schematic's names
    text = loop.schematic("sky130")
    ports = {port.lower() for port in loop.PORTS}
    lines = [".subckt ccii_top VDD VSS Y X Z"]
    for index, leaf in enumerate(loop.leaves(text)):
        nets = [net if net in ports else ("" if labelled else "n_") + net.replace(".", "_") for net in leaf.nets]
        lines.append(f"X{index} {' '.join(nets)} {leaf.cell} {leaf.parameters}")
    flat = tmp_path / "flat.spice"
    flat.write_text("\n".join(lines + [".ends ccii_top", ""]))
    shared = loop.nodesets("sky130", text)[1] if labelled else 0
    assert loop.nodesets("sky130", flat.read_text())[1] == shared
    point = loop.run_kit("sky130", netlist=flat, folder=tmp_path / "run", only=["tt"])[0]
    schematic = next(point for point in kit_runs("sky130")[0] if point.label == "tt")
    assert point.error == ""
    assert point.hand_figures is None
    assert point.degrees == pytest.approx(schematic.degrees, abs=0.2)
    assert point.frequency == pytest.approx(schematic.frequency, rel=0.01)


# ------------------------------------------------------------------------------
# Extracted layout
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """ccii_top's netlist with wiring R and C, as signoff extracts it from the built layout."""
    root = Path(__file__).resolve().parents[1]
    gds = root / "build" / "sg13g2" / "gds" / "ccii_top.gds"
    assert gds.exists(), f"{gds} is not built; run make layouts schematics"
    result = subprocess.run(["signoff", "extract", "signoff/ccii_sg13g2_short.toml", "ccii_top"], cwd=root,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = root / "build" / "extracted" / "ccii_top.spice"
    copy = tmp_path_factory.mktemp("extracted") / "ccii_top.spice"
    copy.write_text(netlist.read_text())
    return copy


@pytest.mark.parametrize("kit", ["sg13g2"])
def test_unloaded_loop_on_the_extracted_layout(kit, extracted, tmp_path):
    points = loop.run_kit(kit, netlist=extracted, folder=tmp_path)
    assert [point.error for point in points] == [""] * len(points)
    under = [(point.label, round(point.degrees, 1)) for point in points if not point.passed]
    assert under == [], f"under {loop.FLOOR_DEGREES:g} degrees: {under}"
