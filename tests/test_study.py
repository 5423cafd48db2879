# ------------------------------------------------------------------------------
# tests/test_study.py
# Sizing study computations and one real run
# ------------------------------------------------------------------------------

import cmath
import math
import shutil

import pytest

from willow.study import decks, measure, netlist, run, tables
from willow.study.measure import MeasureError
from willow.study.netlist import NetlistError
from willow.study.tables import TableError


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

def test_margin_is_vds_less_vdsat_in_magnitude():
    found = measure.margins({"a": {"vds": -0.30, "vdsat": 0.12}, "b": {"vds": 0.05, "vdsat": -0.08}})
    assert found["a"] == pytest.approx(0.18)
    assert found["b"] == pytest.approx(-0.03)


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
def test_least_margin_per_branch_in_both_orders(order):
    margin = {"p": 0.101, "q": 0.099, "r": 0.5}
    least = measure.least_per_branch({"one": list(order) + ["r"], "two": ["r"]}, margin)
    assert least["one"] == (0.099, "q")
    assert least["two"] == (0.5, "r")


def test_least_margin_fails_on_a_device_without_a_value():
    with pytest.raises(MeasureError, match="no margin"):
        measure.least_per_branch({"one": ["p", "s"]}, {"p": 0.1})
    with pytest.raises(MeasureError, match="vdsat"):
        measure.margins({"a": {"vds": 0.3}})


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def injection_values(gain, z_source, z_load):
    """What the two injection runs read on a driver -gain*v(XF) behind z_source, XF loaded by z_load."""
    ratio = z_source / z_load
    v_xf = 1 / (1 + gain + ratio)
    v_x = v_xf - 1
    node = 1 / (1 / z_load + (1 + gain) / z_source)
    return v_x, v_xf, (1 + gain) * node / z_source


@pytest.mark.parametrize("gain, z_source, z_load", [(300, 2e3, 1e6), (50, 5e4, 2e4 - 3e4j), (2, 1e3, 1e3)])
def test_loop_gain_from_two_injections(gain, z_source, z_load):
    v_x, v_xf, i_series = injection_values(gain, z_source, z_load)
    expected = gain * z_load / (z_load + z_source)
    assert measure.loop_gain(v_x, v_xf, i_series) == pytest.approx(expected, rel=1e-9)

    # the voltage run alone is off by the impedance ratio, a swapped current by far more
    assert abs(-v_x / v_xf - expected) > 1e-3 * abs(expected)
    assert abs(measure.loop_gain(v_x, v_xf, -i_series) - expected) > 0.1 * abs(expected)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.parametrize("second", [3e6, 10e6, 40e6])
def test_phase_margin_of_a_two_pole_loop(second):
    gain, first = 1000.0, 5e3
    frequencies = [10 ** (k / 20) for k in range(0, 181)]
    gains = [two_pole(f, gain, first, second) for f in frequencies]
    frequency, margin = measure.phase_margin(frequencies, gains)
    expected_frequency, expected_margin = exact_margin(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert frequency == pytest.approx(expected_frequency, rel=0.02)


def test_phase_margin_past_minus_180_unwraps():
    frequencies = [10 ** (k / 20) for k in range(0, 181)]
    gains = [two_pole(f, 1e4, 1e3, 1e5) * cmath.exp(-1j * f / 2e5) for f in frequencies]
    margin = measure.phase_margin(frequencies, gains)[1]
    assert margin < 0


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequencies = [10 ** (k / 20) for k in range(0, 101)]
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.phase_margin(frequencies, [-two_pole(f, 100, 1e3, 1e6) for f in frequencies])
    with pytest.raises(MeasureError, match="stays above one"):
        measure.phase_margin(frequencies, [two_pole(f, 1e6, 1e3, 1e9) for f in frequencies])


def test_peaking_against_the_1khz_value():
    frequencies = [1e2, 1e3, 1e4, 1e5]
    assert measure.peaking_db(frequencies, [2.0, 1.0, 1.122, 0.5]) == pytest.approx(1.0, abs=0.01)
    assert measure.peaking_db(frequencies, [1.0, 1.0, 0.9, 0.5]) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        measure.peaking_db([1e5, 1e6], [1.0, 1.0])


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_pelgrom_sum_against_a_hand_value():
    # 10.89 mV um over sqrt(40 um2) is 1.7219 mV a side; both sides at half Gm
    sigma = measure.pelgrom_sigma(10.89e-3, 0.0, 40.0, 0.05)
    assert sigma == pytest.approx(1.7219e-3, rel=1e-4)
    group = measure.group_offset([(sigma, 50e-6), (sigma, 50e-6)], 100e-6)
    assert group == pytest.approx(1.2176e-3, rel=1e-4)
    total = measure.total_sigma({"pair": group, "sinks": 0.5e-3})
    assert total == pytest.approx(math.hypot(1.2176e-3, 0.5e-3), rel=1e-4)

    # the current-factor term adds (Id/gm) A_beta in quadrature
    assert measure.pelgrom_sigma(3.9e-3, 5e-3, 1.0, 0.04) == pytest.approx(math.hypot(3.9e-3, 2e-4))


def test_offset_refuses_bad_inputs():
    with pytest.raises(MeasureError):
        measure.pelgrom_sigma(1e-3, 0, 0.0, 0.05)
    with pytest.raises(MeasureError):
        measure.group_offset([(1e-3, 1e-5)], 1e-4)
    with pytest.raises(MeasureError):
        measure.sample_sigma([1.0])


def test_mismatch_constants_from_the_kits():
    assert run.mismatch_constants("sky130", "sky130_fd_pr__pfet_01v8_lvt") == (pytest.approx(10.89e-3), 0.0)
    assert run.mismatch_constants("sky130", "sky130_fd_pr__nfet_01v8")[0] == pytest.approx(3.356e-3)
    assert run.mismatch_constants("sg13g2", "sg13_lv_nmos") == (pytest.approx(3.9e-3), pytest.approx(5e-3))


# ------------------------------------------------------------------------------
# Resistor card
# ------------------------------------------------------------------------------

def test_xhigh_po_card_coefficients():
    tc1, tc2, tnom = run.xhigh_po_card()
    assert (tc1, tc2, tnom) == (pytest.approx(-2.47e-3), pytest.approx(2.7e-6), 25.0)


def test_xhigh_po_card_garbled_fails(tmp_path):
    for name in (run.SKY130_CARD, run.SKY130_SHEET):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(run.PDK_ROOT + "/" + name, target)
    assert run.xhigh_po_card(tmp_path)[0] == pytest.approx(-2.47e-3)
    card = tmp_path / run.SKY130_CARD
    card.write_text(card.read_text().replace("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.9e-6 tnom = 25"))
    with pytest.raises(run.StudyError, match="not"):
        run.xhigh_po_card(tmp_path)
    card.write_text("* no card\n")
    with pytest.raises(run.StudyError, match="no resbody"):
        run.xhigh_po_card(tmp_path)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def prepared():
    return run.prepare("sky130")


def test_flattened_branches_and_loop_break(prepared):
    conveyor, text, study, devices = prepared
    members = netlist.branch_members(devices)
    assert set(members) == {name for name, _ in netlist.BRANCHES}
    assert all(not device.dummy for branch in members.values() for device in branch)
    gates = {device.nets["g"] for device in netlist.role_devices(devices, "xcore.xpc")}
    assert gates == {"y", "xf"}
    follower_gates = {device.nets["g"] for device in netlist.role_devices(devices, "xcore.xls")
                      if device.nets["d"] == "vdd"}
    assert follower_gates == {"y", "xf"}
    assert "Vsi BP SID 0" in study and "Vsu st SUD 0" in study


def test_a_missing_branch_role_fails(prepared):
    devices = [device for device in prepared[3] if device.role != "xcore.xcy"]
    with pytest.raises(NetlistError, match="xcore.xcy"):
        netlist.branch_members(devices)


def test_loop_break_needs_the_input_cells(prepared):
    conveyor, text = prepared[0], prepared[1]
    names = dict(conveyor.names(), shifter="nocell")
    with pytest.raises(NetlistError, match="no input"):
        netlist.study_netlist(text, names)


def test_linear_resistors_replace_the_reference_units(prepared):
    conveyor, study = prepared[0], prepared[2]
    cells = [conveyor.names()[role] for role in run.LINEAR_ROLES]
    model = "sky130_fd_pr__res_xhigh_po_0p69"
    lengths = netlist.unit_lengths(study, cells, model)
    linear, count = netlist.linear_resistors(study, cells, model, {length: 1e4 for length in lengths},
                                             -2.47e-3, 2.7e-6, 25)
    assert count == 10
    assert "tc1=-0.00247 tc2=2.7e-06 tnom=25" in linear
    with pytest.raises(NetlistError, match="no resistance"):
        netlist.linear_resistors(study, cells, model, {}, -2.47e-3, 2.7e-6, 25)


def test_sweep_points_hold_the_ends_and_mid_supply():
    points = decks.sweep_points(1.1)
    assert points[0] == 0.15 and points[-1] == 0.95 and 0.55 in points
    assert all(b > a for a, b in zip(points, points[1:]))


# ------------------------------------------------------------------------------
# Files and tables
# ------------------------------------------------------------------------------

def test_read_columns_fails_on_missing_and_garbled(tmp_path):
    path = tmp_path / "a.dat"
    with pytest.raises(MeasureError, match="missing"):
        measure.read_columns(path, 2)
    path.write_text(" 1 2 3\n")
    assert measure.read_columns(path, 2) == [[1.0, 2.0, 3.0]]
    path.write_text(" 1 2\n")
    with pytest.raises(MeasureError, match="1 values"):
        measure.read_columns(path, 2)
    path.write_text(" 1 2 nan\n")
    with pytest.raises(MeasureError, match="finite"):
        measure.read_columns(path, 2)
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        measure.read_columns(path, 2)


VALUES = "row,where,value,unit,netlist\nsupply_current,tt temp=27 vdd=1.2,61.5,uA,schematic\n"


def test_values_csv_reading(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(TableError, match="no sign-off values"):
        tables.read_values(path)
    path.write_text(VALUES)
    assert tables.read_values(path)[0]["value"] == 61.5
    for garbled in (VALUES.replace("netlist", "net"), VALUES.replace("61.5", "lots"),
                    VALUES.replace(",schematic", ""), "row,where,value,unit,netlist\n", ""):
        path.write_text(garbled)
        with pytest.raises(TableError):
            tables.read_values(path)


def test_signoff_table_marks_misses():
    rows = [{"row": "supply_current", "where": "tt", "value": 150.1, "unit": "uA", "netlist": "schematic"},
            {"row": "supply_current", "where": "ff", "value": 149.9, "unit": "uA", "netlist": "schematic"},
            {"row": "supply_current", "where": "ss", "value": 170.0, "unit": "uA", "netlist": "layout"}]
    text = tables.signoff_table("sky130", rows, {"supply_current": (None, 150, "uA")}, "t")
    assert "150 (!)" in text and "- 150\n" in text and "170" not in text


@pytest.mark.parametrize("value, floor, ceiling, marked", [
    (199.9, 200, None, True), (200.1, 200, None, False),
    (150.1, None, 150, True), (149.9, None, 150, False),
    (-0.001, 0.0, None, True), (float("nan"), 0.0, None, True)])
def test_marking_at_a_floor_or_limit(value, floor, ceiling, marked):
    assert tables.cell(value, 4, floor, ceiling).endswith("(!)") == marked


# ------------------------------------------------------------------------------
# One real run
# ------------------------------------------------------------------------------

def test_real_run_on_the_sky130_schematic_at_tt(tmp_path):
    corner = dict(run.crossing_corners("sky130"))["tt"]
    result = run.run_crossing("sky130", "tt", corner, tmp_path, step=0.45)
    assert [round(point["y"], 3) for point in result["sweep"]] == [0.15, 0.6, 1.05]
    assert result["loop_gain_loaded"] > 10
    assert result["loop_gain_hand"] == pytest.approx(result["loop_gain_loaded"], rel=0.5)
    assert 0 < result["pm_open"] < 120 and 0 < result["pm_loaded"] < 120
    assert 20e-6 < result["idd_mid"] < 150e-6
    # the card lowers the resistors' value by a fraction of a percent at 27 C only
    assert result["idd_mid_card"] == pytest.approx(result["idd_mid"], rel=0.02)
    assert result["injector"] == pytest.approx(result["injector_ammeter"], abs=1e-9)
    assert set(result["headroom"]) == {"low", "mid", "high"}
    assert 0 < result["offset_total"] < 0.02


def test_follower_sink_offset_reaches_through_the_floor_when_the_followers_cut_off():
    """With the followers off, the sinks' error reaches the shifted gates through the floor's gm."""
    from willow.study.netlist import Device
    from willow.study.run import offset_contributions

    def device(path, d, g, s, model="sky130_fd_pr__nfet_01v8", w=4.0, l=1.0):
        nets = {"d": d, "g": g, "s": s, "b": "vss"}
        return Device(path, model, w, l, nets, dict(nets))

    pmos = "sky130_fd_pr__pfet_01v8_lvt"
    devices = [
        device("xcore.xpc.xm1", "xcore.fy", "y", "xcore.sc", pmos), device("xcore.xpc.xm2", "xcore.fx", "xf", "xcore.sc", pmos),
        device("xcore.xps.xm1", "xcore.fy", "xcore.ys", "xcore.ss", pmos),
        device("xcore.xps.xm2", "xcore.fx", "xcore.xs", "xcore.ss", pmos),
        device("xcore.xls.xm1", "vdd", "y", "xcore.ys"), device("xcore.xls.xm2", "vdd", "xf", "xcore.xs"),
        device("xcore.xls.xm3", "xcore.ys", "ib", "vss"), device("xcore.xls.xm4", "xcore.xs", "ib", "vss"),
        device("xcore.xfl.xm1", "vdd", "fl", "xcore.ys"), device("xcore.xfl.xm2", "vdd", "fl", "xcore.xs"),
        device("xcore.xsink.xm1", "xcore.fy", "bn", "vss"), device("xcore.xsink.xm2", "xcore.fx", "bn", "vss"),
        device("xcore.xtop.xm1", "xcore.hz", "xcore.dx", "vdd", pmos),
        device("xcore.xtop.xm2", "xcore.dx", "xcore.dx", "vdd", pmos),
    ]
    values = {item.path: {"id": 1e-6, "gm": 20e-6} for item in devices}
    for path in ("xcore.xls.xm1", "xcore.xls.xm2"):
        values[path] = {"id": 1e-15, "gm": 1e-14}
    sigma = offset_contributions("sky130", devices, values, 40e-6)
    # the sink's own error, carried by the floor: gm_sink / gm_floor = 1, times gm_shifted / Gm = 1/2
    area = 4.0
    from willow.study.run import mismatch_constants
    a_vt, _ = mismatch_constants("sky130", "sky130_fd_pr__nfet_01v8")
    side = a_vt / (area ** 0.5) * 0.5
    assert sigma["follower sinks"] == pytest.approx(side * 2 ** 0.5, rel=0.05)
    # a cut-off follower carries almost none of its own error to the pair
    assert sigma["followers"] < 1e-6
