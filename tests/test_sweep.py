# ------------------------------------------------------------------------------
# tests/test_sweep.py
# Operating-point tables, their cache and interpolation
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from willow.kits import KitError, get_kit
from willow.simulate import read_value, run_ngspice
from willow.sizing import sweep
from willow.sizing.sweep import (QUANTITIES, VDS, VGS, VSB, SweepError, at_current, bias, cache_path,
                                 prefetch, read_sweeps, table, table_corner, table_key)

KITS = ["sky130", "sg13g2"]
KINDS = ["nmos", "pmos"]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("sizing")


# ------------------------------------------------------------------------------
# Second simulation: the same device held at the same current
# ------------------------------------------------------------------------------

def held_deck(kit, kind, w_nm, l_nm, fingers, current, vds, vsb):
    """fingers parallel devices whose gate a current loop sets so that they carry current in all."""
    device = kit.device(kind)
    sign = 1 if device.polarity == "n" else -1
    size = f"w={kit.spice_length(w_nm)} l={kit.spice_length(l_nm)}"
    instance = sweep.INSTANCE[kit.name].format(model=device.model)
    gm = sweep.PARAMETERS[kit.name]["gm"]
    lines = ["* one device held at a current by its gate",
             f"Vd d 0 {sign * vds:g}", f"Vb b 0 {-sign * vsb:g}",
             # the current source sets the gate, the drain current returns through F
             f"Iin 0 g DC {sign * current:g}", "Fg 0 g Vd 1", "Rg g 0 1e12",
             # without a start near the answer the PSP loop settles at a gate of megavolts
             f".nodeset v(g)={sign * 0.5:g}"]
    lines += [f"XM{number} d g 0 b {device.model} {size}" for number in range(1, fingers + 1)]
    gms = " + ".join(f"{instance.replace('xm1', f'xm{number}')}[{gm}]" for number in range(1, fingers + 1))
    lines += [".control", "op",
              f"let vgs = {sign} * v(g)", f"let gm = {gms}", f"let id = {-sign} * i(vd)",
              'echo "vgs = $&vgs"', 'echo "gm = $&gm"', 'echo "id = $&id"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("current, vds, vsb", [(10e-6, 0.3, 0.1), (1e-6, 0.55, 0.3)])
def test_interpolated_point_matches_a_direct_operating_point(kit_name, kind, current, vds, vsb,
                                                             folder, tmp_path):
    kit = get_kit(kit_name)
    fingers = 2
    found = bias(kit, kind, 4000, 1000, fingers, "tt", 27, current, vds, vsb, folder=folder)

    deck = held_deck(kit, kind, 4000, 1000, fingers, current, vds, vsb)
    output = run_ngspice(kit, deck, tmp_path / "held", corner=table_corner("tt", 27))
    assert read_value(output, "id") == pytest.approx(current, rel=1e-4)
    assert found["vgs"] == pytest.approx(read_value(output, "vgs"), abs=0.002)
    assert found["gm"] == pytest.approx(read_value(output, "gm"), rel=0.03)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", -40), ("ff", 125)])
def test_id_rises_with_vgs(kit_name, kind, process, temp, folder):
    found = table(kit_name, kind, 2000, 1000, process, temp, folder=folder)
    assert found.id.shape == (len(VDS), len(VSB), len(VGS))
    assert np.all(np.diff(found.id, axis=2) > 0)
    assert np.all(found.gm[:, :, -1] > 0)


def test_wider_finger_carries_more_current(folder):
    narrow = table("sg13g2", "nmos", 2000, 1000, "tt", 27, folder=folder)
    wide = table("sg13g2", "nmos", 4000, 1000, "tt", 27, folder=folder)
    assert np.all(wide.id[:, :, -1] > 1.8 * narrow.id[:, :, -1])


@pytest.mark.parametrize("kit_name", KITS)
def test_slow_cold_nmos_needs_more_vgs_than_fast_hot(kit_name, folder):
    slow = bias(kit_name, "nmos", 2000, 1000, 1, "ss", -40, 10e-6, 0.4, folder=folder)
    fast = bias(kit_name, "nmos", 2000, 1000, 1, "ff", 125, 10e-6, 0.4, folder=folder)
    assert slow["vgs"] > fast["vgs"] + 0.05


@pytest.mark.parametrize("request_args, message", [
    (("sky130", "resistor", 2000, 1000, "tt", 27), "nmos or pmos"),
    (("sky130", "nmos", 2002, 1000, "tt", 27), "not an integer on the 5 nm grid"),
    (("sky130", "nmos", 2000.0, 1000, "tt", 27), "not an integer"),
    (("sky130", "pmos", 2000, 345, "tt", 27), "below the pmos minimum"),
    (("sg13g2", "nmos", 20005, 1000, "tt", 27), "wider than one finger"),
    (("sg13g2", "nmos", 2000, 1000, "typical", 27), "process is one of"),
    (("sg13g2", "nmos", 2000, 1000, "tt", math.nan), "not a number"),
])
def test_unsound_request_is_refused(request_args, message, folder):
    with pytest.raises(SweepError, match=message):
        table(*request_args, folder=folder)


def test_request_just_inside_the_limits_is_accepted():
    assert table_key("sky130", "pmos", 20000, 350, "fs", 125)["l_nm"] == 350


def test_nokit_is_refused(folder):
    with pytest.raises(KitError, match="nokit"):
        table("nokit", "nmos", 2000, 1000, "tt", 27, folder=folder)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_exponential_curve_is_interpolated_exactly():
    vgs = np.array(VGS)
    curve = {"id": 1e-12 * np.exp(vgs / 0.05), "gm": 2e-11 * np.exp(vgs / 0.05),
             "gds": vgs, "vth": vgs, "vdsat": vgs}
    found = at_current(curve, 1e-12 * math.exp(0.4321 / 0.05), "synthetic")
    assert found["vgs"] == pytest.approx(0.4321, abs=1e-9)
    assert found["vdsat"] == pytest.approx(0.4321, abs=1e-9)


@pytest.mark.parametrize("kit_name", KITS)
def test_current_just_inside_the_table_is_served(kit_name, folder):
    found = table(kit_name, "nmos", 2000, 1000, "tt", 27, folder=folder)
    top = found.id[VDS.index(0.2), 0, -1]
    result = bias(kit_name, "nmos", 2000, 1000, 3, "tt", 27, 0.99 * 3 * top, 0.2, folder=folder)
    assert VGS[-1] - 0.02 < result["vgs"] < VGS[-1]


@pytest.mark.parametrize("kit_name", KITS)
def test_current_above_the_table_fails(kit_name, folder):
    found = table(kit_name, "nmos", 2000, 1000, "tt", 27, folder=folder)
    top = found.id[VDS.index(0.2), 0, -1]
    with pytest.raises(SweepError, match="above the table"):
        bias(kit_name, "nmos", 2000, 1000, 3, "tt", 27, 1.01 * 3 * top, 0.2, folder=folder)


def test_current_beyond_the_lower_neighbouring_sweep_fails(folder):
    found = table("sky130", "pmos", 2000, 1000, "tt", 27, folder=folder)
    lower, upper = found.id[VDS.index(0.1), 0, -1], found.id[VDS.index(0.2), 0, -1]
    assert lower < upper
    current = (lower + upper) / 2
    assert bias("sky130", "pmos", 2000, 1000, 1, "tt", 27, current, 0.2, folder=folder)["vgs"] > 0
    with pytest.raises(SweepError, match="above the table .* 0.1 V"):
        bias("sky130", "pmos", 2000, 1000, 1, "tt", 27, current, 0.15, folder=folder)


def test_current_below_the_table_fails(folder):
    found = table("sg13g2", "pmos", 2000, 1000, "tt", 27, folder=folder)
    bottom = found.id[VDS.index(0.4), 0, 0]
    bias("sg13g2", "pmos", 2000, 1000, 1, "tt", 27, 1.01 * bottom, 0.4, folder=folder)
    with pytest.raises(SweepError, match="below the table"):
        bias("sg13g2", "pmos", 2000, 1000, 1, "tt", 27, 0.99 * bottom, 0.4, folder=folder)


@pytest.mark.parametrize("vds, vsb", [(0.045, 0.0), (0.705, 0.0), (0.4, -0.005), (0.4, 0.405)])
def test_voltage_outside_the_table_fails(vds, vsb, folder):
    with pytest.raises(SweepError, match="outside the table"):
        bias("sg13g2", "nmos", 2000, 1000, 1, "tt", 27, 1e-6, vds, vsb, folder=folder)


@pytest.mark.parametrize("vds, vsb", [(0.05, 0.0), (0.7, 0.4)])
def test_voltage_at_the_table_edge_is_served(vds, vsb, folder):
    result = bias("sg13g2", "nmos", 2000, 1000, 1, "tt", 27, 1e-6, vds, vsb, folder=folder)
    assert 0 < result["vgs"] < VGS[-1]


def test_fingers_share_the_current(folder):
    one = bias("sky130", "pmos", 2000, 1000, 1, "tt", 27, 2e-6, 0.4, folder=folder)
    four = bias("sky130", "pmos", 2000, 1000, 4, "tt", 27, 8e-6, 0.4, folder=folder)
    assert four["vgs"] == pytest.approx(one["vgs"], abs=1e-12)
    assert four["gm"] == pytest.approx(4 * one["gm"], rel=1e-12)


@pytest.mark.parametrize("fingers, current", [(0, 1e-6), (1.5, 1e-6), (1, 0.0), (1, -1e-6)])
def test_unsound_bias_is_refused(fingers, current, folder):
    with pytest.raises(SweepError):
        bias("sg13g2", "nmos", 2000, 1000, fingers, "tt", 27, current, 0.4, folder=folder)


# ------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------

def garble_text(text):
    return text[: len(text) // 2]


def garble_zeros(text):
    record = json.loads(text)
    record["id"] = np.zeros(np.array(record["id"]).shape).tolist()
    return json.dumps(record)


def garble_dip(text):
    record = json.loads(text)
    curve = record["id"][3][1]
    curve[100], curve[101] = curve[101], curve[100]
    return json.dumps(record)


def garble_negative(text):
    record = json.loads(text)
    record["id"][0][0][0] = -record["id"][0][0][0]
    return json.dumps(record)


def garble_vdsat(text):
    record = json.loads(text)
    record["vdsat"][4][2][-1] = 0.0
    return json.dumps(record)


def garble_other_table(text):
    record = json.loads(text)
    record["key"]["process"] = "ff"
    return json.dumps(record)


def garble_word(text):
    record = json.loads(text)
    record["gm"][0][0][5] = "nan"
    return json.dumps(record)


def garble_short(text):
    record = json.loads(text)
    record["gds"][2][1] = record["gds"][2][1][:-1]
    return json.dumps(record)


def garble_missing(text):
    record = json.loads(text)
    del record["vdsat"]
    return json.dumps(record)


@pytest.mark.parametrize("garble", [garble_text, garble_zeros, garble_dip, garble_negative, garble_vdsat,
                                    garble_other_table, garble_word, garble_short, garble_missing])
def test_garbled_cache_file_is_rebuilt(garble, tmp_path):
    first = table("sg13g2", "nmos", 2000, 1000, "tt", 27, folder=tmp_path)
    path = cache_path(first.key, tmp_path)
    path.write_text(garble(path.read_text()))
    again = table("sg13g2", "nmos", 2000, 1000, "tt", 27, folder=tmp_path)
    for name in QUANTITIES:
        assert np.array_equal(getattr(again, name), getattr(first, name))
    assert json.loads(path.read_text())["key"] == first.key


def test_cache_is_read_without_ngspice(tmp_path, monkeypatch):
    first = table("sg13g2", "pmos", 2000, 1000, "tt", 27, folder=tmp_path)
    monkeypatch.setattr(sweep, "run_ngspice", None)
    again = table("sg13g2", "pmos", 2000, 1000, "tt", 27, folder=tmp_path)
    assert np.array_equal(again.gm, first.gm)


def test_cache_key_follows_the_model_paths(monkeypatch):
    before = table_key("sky130", "nmos", 2000, 1000, "tt", 27)["models"]
    monkeypatch.setattr(sweep, "model_lines", lambda kit, corner: [".include /elsewhere/models.spice"])
    assert table_key("sky130", "nmos", 2000, 1000, "tt", 27)["models"] != before


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def write_sweeps(folder, drain_sign):
    """Synthetic sweep files of an NMOS; drain_sign -1 is the right sense of i(vd)."""
    vgs = np.array(VGS)
    current = 1e-12 * np.exp(vgs / 0.05)
    for number in range(len(VDS) * len(VSB)):
        columns = [vgs, drain_sign * current, current, 20 * current, current / 50, 0 * vgs + 0.4, 0 * vgs + 0.1]
        np.savetxt(folder / f"sweep{number}.dat", np.column_stack(columns), header="names", comments="")


def test_sweep_files_are_read(tmp_path):
    write_sweeps(tmp_path, -1)
    arrays = read_sweeps(tmp_path, "n")
    assert arrays["id"].shape == (len(VDS), len(VSB), len(VGS))
    assert arrays["vth"][4, 2, 100] == pytest.approx(0.4)


def test_drain_current_of_the_wrong_sense_fails(tmp_path):
    write_sweeps(tmp_path, +1)
    with pytest.raises(SweepError, match="disagree"):
        read_sweeps(tmp_path, "n")


def test_missing_sweep_file_fails(tmp_path):
    write_sweeps(tmp_path, -1)
    (tmp_path / "sweep7.dat").unlink()
    with pytest.raises(SweepError, match="unreadable"):
        read_sweeps(tmp_path, "n")


def test_short_sweep_file_fails(tmp_path):
    write_sweeps(tmp_path, -1)
    path = tmp_path / "sweep3.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SweepError, match="holds"):
        read_sweeps(tmp_path, "n")


# ------------------------------------------------------------------------------
# Prefetch
# ------------------------------------------------------------------------------

def test_prefetch_fills_the_cache_once(tmp_path):
    specs = [("nmos", 2000, 1000), ("pmos", 2000, 1000)]
    count, _ = prefetch("sg13g2", specs, processes=("tt",), temps=(27, 125), jobs=2, folder=tmp_path)
    assert count == 4
    assert len(list((tmp_path / "sweeps").glob("*.json"))) == 4
    assert prefetch("sg13g2", specs, processes=("tt",), temps=(27, 125), jobs=2, folder=tmp_path)[0] == 0
    assert sorted(path.name for path in (tmp_path / "run").iterdir())[0].startswith("worker")


@pytest.mark.parametrize("jobs", [0, 1.5])
def test_prefetch_needs_a_worker_count(jobs, tmp_path):
    with pytest.raises(SweepError, match="count of workers"):
        prefetch("sg13g2", [("nmos", 2000, 1000)], jobs=jobs, folder=tmp_path)
