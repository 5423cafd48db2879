# ------------------------------------------------------------------------------
# tests/test_biquad.py
# Biquad nodal model, deviations, data files and deck
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from willow.decks.biquad import deck
from willow.kits import KitError
from willow.post import biquad
from willow.post.biquad import (EXCITATIONS, FILTER_FILES, PORT_FILES, PORT_NETS, PORT_SOURCES, DataError, PortModel,
                                deviation_db, figures, hand_f0_q, ideal_response, main,
                                nodal_response, one_pole, output_vector, scalar_response)

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "ccii_standin.spice"
FREQ = np.logspace(3, math.log10(3e6), 140)
FIXTURE_OHM = 5e3


def params(kit_name):
    return tomllib.loads((ROOT / "willow" / "sizing" / f"params_{kit_name}.toml").read_text())


def closed_form(freq, inputs, alpha1, alpha2, beta1):
    """V(d) of the circuit solved on paper with Zx = 0, Zz and Zy infinite."""
    s = 2j * np.pi * np.asarray(freq)
    r1 = r2 = 5e3
    c1 = c2 = 100e-12
    v1, v2, v3 = inputs
    integrator = s * c1 * r1 * (1 + s * c2 * r2)
    return (alpha1 * alpha2 * v1 + integrator * v3 - alpha2 * s * c2 * r1 * v2) / (alpha1 * alpha2 * beta1 + integrator)


# ------------------------------------------------------------------------------
# Synthetic run folders
# ------------------------------------------------------------------------------

def fixture_runs(freq, ports):
    """Fixture vectors that a conveyor with these port terms gives in the three sweeps."""
    terms = ports.at(len(freq))
    zero = np.zeros(len(freq), complex)
    one = np.ones(len(freq), complex)
    runs = {}
    # Y driven, X through the resistor to AC ground, Z held
    ix = -terms["beta"] / (FIXTURE_OHM + terms["zx"])
    runs["y"] = dict(vy=one, vx=-ix * FIXTURE_OHM, vz=zero, iy=terms["yy"], ix=ix, iz=terms["alpha"] * ix)
    # resistor end driven
    ix = 1 / (FIXTURE_OHM + terms["zx"])
    runs["x"] = dict(vy=zero, vx=terms["zx"] * ix, vz=zero, iy=zero, ix=ix, iz=terms["alpha"] * ix)
    # Z driven
    runs["z"] = dict(vy=zero, vx=zero, vz=one, iy=zero, ix=zero, iz=terms["yz"])
    return runs


def write_wrdata(path, freq, columns):
    header = "frequency".ljust(16) + "".join(name.ljust(16) * 2 for name in columns)
    rows = [header]
    for k, f in enumerate(freq):
        words = [f"{f:.8e}"]
        for values in columns.values():
            words += [f"{values[k].real:.12e}", f"{values[k].imag:.12e}"]
        rows.append(" ".join(words))
    Path(path).write_text("\n".join(rows) + "\n")


def write_case(folder, ports, outputs=None, freq=FREQ):
    """A run folder as the deck writes it; outputs default to the nodal model of ports."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if outputs is None:
        outputs = {name: nodal_response(freq, ports, inputs) for name, inputs in EXCITATIONS.items()}
    for name, inputs in EXCITATIONS.items():
        columns = {f"v({node})": nodal_response(freq, ports, inputs, node=node) for node in ("x1", "d")}
        columns[output_vector()] = outputs[name]
        write_wrdata(folder / FILTER_FILES[name], freq, columns)
    for key, run in fixture_runs(freq, ports).items():
        columns = {
            f"v({PORT_NETS['y']})": run["vy"],
            f"v({PORT_NETS['x']})": run["vx"],
            f"v({PORT_NETS['z']})": run["vz"],
            f"i({PORT_SOURCES['y']})": -run["iy"],
            f"i({PORT_SOURCES['x']})": -run["ix"],
            f"i({PORT_SOURCES['z']})": -run["iz"],
        }
        write_wrdata(folder / PORT_FILES[key], freq, columns)
    return folder


def realistic_ports(freq=FREQ):
    return PortModel(alpha=one_pole(freq, 0.99, 30e6), beta=one_pole(freq, 0.995, 20e6),
                     zx=40.0, yz=1 / 500e3 + 2j * np.pi * freq * 0.2e-12, yy=2j * np.pi * freq * 0.1e-12)


# ------------------------------------------------------------------------------
# Nodal model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("excitation", EXCITATIONS)
def test_ideal_ports_give_equation_12(excitation):
    inputs = EXCITATIONS[excitation]
    model = nodal_response(FREQ, PortModel(alpha=1, beta=1, zx=0, yz=0, yy=0), inputs)
    ideal = ideal_response(FREQ, inputs)
    assert np.max(np.abs(model - ideal) / np.abs(ideal)) < 1e-9


@pytest.mark.parametrize("excitation", EXCITATIONS)
def test_nodal_model_matches_closed_form(excitation):
    inputs = EXCITATIONS[excitation]
    alpha = one_pole(FREQ, 0.98, 7e6)
    beta = one_pole(FREQ, 0.99, 5e6)
    model = nodal_response(FREQ, PortModel(alpha=alpha, beta=beta), inputs)
    expected = closed_form(FREQ, inputs, alpha, alpha, beta)
    assert np.max(np.abs(model - expected) / np.abs(expected)) < 1e-9


def worst_deviations(ports, alpha1, alpha2, beta1):
    """Largest deviation of the nodal model and of the scalar model from the closed form."""
    tracked, missed = {}, {}
    for name, inputs in EXCITATIONS.items():
        exact = closed_form(FREQ, inputs, alpha1, alpha2, beta1)
        model = nodal_response(FREQ, ports, inputs)
        scalar = scalar_response(FREQ, inputs, 1.0)
        tracked[name] = deviation_db(FREQ, exact, model, model)
        missed[name] = deviation_db(FREQ, exact, scalar, model)
    return tracked, missed


def test_one_pole_beta_tracked_by_nodal_and_missed_by_scalar():
    beta = one_pole(FREQ, 1.0, 5e6)
    tracked, missed = worst_deviations(PortModel(beta=beta), 1.0, 1.0, beta)
    assert max(tracked.values()) < 1e-6
    # beta2 drives the grounded Y2, so one pole enters the loop: 0.57 dB near f0
    assert max(missed.values()) == pytest.approx(0.569, abs=0.005)
    assert min(missed.values()) > 0.5


def test_one_pole_alpha_and_beta_missed_by_scalar():
    pole = one_pole(FREQ, 1.0, 5e6)
    tracked, missed = worst_deviations(PortModel(alpha=pole, beta=pole), pole, pole, pole)
    assert max(tracked.values()) < 1e-6
    # alpha1, alpha2 and beta1 put three poles in the loop: 1.8 dB in the low-pass near f0
    assert missed["lp"] == pytest.approx(1.785, abs=0.005)


def test_hand_f0_and_q():
    # 0.99 * 0.99 * 0.98 = 0.960498, whose root is 0.98005; 1 / (2 pi 5 kohm 100 pF) = 318.310 kHz
    f0, q = hand_f0_q(0.99 * 0.99 * 0.98)
    assert f0 == pytest.approx(311.959e3, rel=1e-5)
    assert q == pytest.approx(0.98005, rel=1e-5)


def test_hand_f0_and_q_against_nodal_band_pass():
    freq = np.linspace(250e3, 400e3, 150001)
    ports = {"1": PortModel(alpha=0.99, beta=0.98), "2": PortModel(alpha=0.99, beta=0.5)}
    gain = np.abs(nodal_response(freq, ports, EXCITATIONS["bp"]))
    peak = freq[np.argmax(gain)]
    f0, q = hand_f0_q(biquad.loop_factor(ports["1"], ports["2"]))
    assert peak == pytest.approx(f0, rel=1e-4)
    wide = np.logspace(4, 7, 300001)
    band = np.abs(nodal_response(wide, ports, EXCITATIONS["bp"]))
    above = wide[band >= band.max() / math.sqrt(2)]
    assert f0 / (above[-1] - above[0]) == pytest.approx(q, rel=1e-3)


# ------------------------------------------------------------------------------
# Window and largest deviation
# ------------------------------------------------------------------------------

def gains(*decibels):
    return 10 ** (np.array(decibels, float) / 20) + 0j


def test_point_just_past_window_is_left_out():
    freq = np.array([1e3, 2e3, 3e3])
    model = gains(-19.99, -20.01, 0)
    planted = gains(0, 5, 0)
    assert deviation_db(freq, model * planted, model, model) == pytest.approx(0, abs=1e-9)
    planted = gains(5, 0, 0)
    assert deviation_db(freq, model * planted, model, model) == pytest.approx(5)


def test_frequency_window_edges():
    freq = np.array([999.0, 1e3, 3e6, 3.01e6])
    model = gains(0, 0, 0, 0)
    assert deviation_db(freq, model * gains(4, 0, 0, 4), model, model) == pytest.approx(0, abs=1e-9)
    assert deviation_db(freq, model * gains(0, 0.5, 0.7, 0), model, model) == pytest.approx(0.7)


def test_no_point_in_window_fails():
    freq = np.array([1e3, 2e3])
    model = gains(-30, -25)
    with pytest.raises(DataError, match="above -20 dB"):
        deviation_db(freq, model, model, model)


@pytest.mark.parametrize("planted", [(0.3, -0.7), (-0.7, 0.3)])
def test_largest_over_frequency_either_order(planted):
    freq = np.array([1e4, 1e5])
    model = gains(0, 0)
    assert deviation_db(freq, model * gains(*planted), model, model) == pytest.approx(0.7)


@pytest.mark.parametrize("first, last", [(0.3, 0.7), (0.7, 0.3)])
def test_largest_over_excitations_either_order(tmp_path, first, last):
    ports = realistic_ports()
    outputs = {name: nodal_response(FREQ, ports, inputs) for name, inputs in EXCITATIONS.items()}
    outputs["lp"] = outputs["lp"] * 10 ** (first / 20)
    outputs["ap"] = outputs["ap"] * 10 ** (last / 20)
    values = figures(write_case(tmp_path, ports, outputs))
    assert values["model_dev_db"] == pytest.approx(0.7, abs=1e-6)


def test_synthetic_folder_tracks_its_ports(tmp_path):
    values = figures(write_case(tmp_path, realistic_ports()))
    assert values["model_dev_db"] < 1e-6
    # 0.99 * 0.99 * 0.995 = 0.975200, root 0.987522, times 318.310 kHz
    assert values["hand_f0_khz"] == pytest.approx(314.338, rel=1e-4)
    assert values["hand_q"] == pytest.approx(0.98752, rel=1e-4)


# ------------------------------------------------------------------------------
# Bad run folders
# ------------------------------------------------------------------------------

def fails(folder, capsys, message):
    assert main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert message in error, error


def test_missing_filter_file_fails(tmp_path, capsys):
    folder = write_case(tmp_path, realistic_ports())
    (folder / FILTER_FILES["notch"]).unlink()
    fails(folder, capsys, "missing")


def test_missing_port_file_fails(tmp_path, capsys):
    folder = write_case(tmp_path, realistic_ports())
    (folder / PORT_FILES["z"]).unlink()
    fails(folder, capsys, "missing")


def test_garbled_header_fails(tmp_path, capsys):
    folder = write_case(tmp_path, realistic_ports())
    path = folder / FILTER_FILES["ap"]
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(output_vector(), "v(x2)", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(folder, capsys, "imaginary")


def test_garbled_line_fails(tmp_path, capsys):
    folder = write_case(tmp_path, realistic_ports())
    path = folder / PORT_FILES["x"]
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(folder, capsys, "not numbers")


def test_short_row_fails(tmp_path, capsys):
    folder = write_case(tmp_path, realistic_ports())
    path = folder / FILTER_FILES["bp"]
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    fails(folder, capsys, "unequal")


def test_nan_fails(tmp_path, capsys):
    folder = write_case(tmp_path, realistic_ports())
    path = folder / PORT_FILES["y"]
    lines = path.read_text().splitlines()
    words = lines[9].split()
    words[3] = "nan"
    lines[9] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    fails(folder, capsys, "finite")


def test_short_sweep_fails(tmp_path, capsys):
    freq = np.logspace(3, math.log10(2e6), 100)
    folder = write_case(tmp_path, realistic_ports(freq), freq=freq)
    fails(folder, capsys, "not over")


def test_no_gain_above_window_fails(tmp_path, capsys):
    # Z terminals shorted to AC ground leave no signal at the output
    folder = write_case(tmp_path, PortModel(yz=1e3))
    fails(folder, capsys, "above -20 dB")


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_deck_is_current(kit_name):
    committed = (ROOT / "benches" / f"biquad_{kit_name}.sp").read_text()
    assert committed == deck(kit_name, params(kit_name))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_deck_leaves_conditions_to_signoff(kit_name):
    text = deck(kit_name, params(kit_name))
    assert text.splitlines()[0].startswith("* biquad bench")
    assert "generated" in text.splitlines()[1]
    assert not re.search(r"^\s*\.(temp|lib|include|model|param)\b", text, re.IGNORECASE | re.MULTILINE)
    assert "Vdd vdd 0 {vdd}" in text
    # one filter of two conveyors and the fixture
    assert len(re.findall(r"^X\S+ vdd 0 \S+ \S+ \S+ ccii_top$", text, re.MULTILINE)) == 3


def test_nokit_deck_is_refused():
    with pytest.raises(KitError):
        deck("nokit", {})


def without_conveyor_nodesets(text):
    """The deck without its nodesets on the conveyors' inner nets, which the
    stand-in lacks; ngspice refuses a nodeset whose value is an expression on
    a net that does not exist."""
    text, count = re.subn(r"(?m)^\.nodeset v\(x(?:conveyor\d|port)\..*\n(?:\+ .*\n)*", "", text)
    assert count == 3
    return text


def test_deck_sets_every_conveyor_net():
    text = deck("sky130", params("sky130"))
    for instance in ("xconveyor1", "xconveyor2", "xport"):
        assert f"v({instance}.xcore.hz)=" in text
    assert ".nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(port_x)={vdd/2}" in text


def test_deck_on_standin(tmp_path):
    text = without_conveyor_nodesets(deck("sky130", params("sky130")))
    title, rest = text.split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n.param vdd = 1.2\n{STANDIN.read_text()}{rest}")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60, stdin=subprocess.DEVNULL, env=env)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    post = subprocess.run([sys.executable, "-m", "willow.post.biquad"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=dict(env, SIGNOFF_DIR=str(tmp_path)))
    assert post.returncode == 0, post.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.MULTILINE)}
    assert values["model_dev_db"] < 1e-3
    # the stand-in's 10 MHz follower pole keeps it well away from Equation 12
    assert values["ideal_dev_db"] > 1
    # alpha 0.99 twice and beta 1: 0.99 * 318.310 kHz, Q 0.99
    assert values["hand_f0_khz"] == pytest.approx(315.127, rel=1e-4)
    assert values["hand_q"] == pytest.approx(0.99, rel=1e-4)


def test_standin_port_terms_measured(tmp_path):
    text = without_conveyor_nodesets(deck("sky130", params("sky130")))
    title, rest = text.split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n.param vdd = 1.2\n{STANDIN.read_text()}{rest}")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60, stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0
    runs = {}
    for key, filename in PORT_FILES.items():
        freq, runs[key] = biquad.read_wrdata(tmp_path / filename, biquad.port_vectors())
    terms = biquad.measure_ports(runs).at(len(freq))
    # the stand-in's element values; its Y draws no current
    expected = {
        "alpha": one_pole(freq, 0.99, 25e6),
        "beta": one_pole(freq, 1.0, 1 / (2 * np.pi * 1e3 * 15.91549431e-12)),
        "zx": np.full(len(freq), 50.0),
        "yz": np.full(len(freq), 1 / 250e3),
    }
    for name, values in expected.items():
        assert np.max(np.abs(terms[name] - values) / np.abs(values)) < 1e-5, name
    assert np.max(np.abs(terms["yy"])) < 1e-15
