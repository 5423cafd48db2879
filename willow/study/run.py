# ------------------------------------------------------------------------------
# willow/study/run.py
# One study run per kit and crossing
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..blocks.conveyor import BlockError, Conveyor
from ..corners import load_corners
from ..kits import PDK_ROOT, get_kit
from ..simulate import SimulationError, run_ngspice
from . import decks, measure, netlist
from .measure import MeasureError
from .netlist import NetlistError

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "study"
JOBS = 2
SAMPLES = 40
TIMEOUT = {"sky130": 900, "sg13g2": 2400}

# label, table corner, temperature, supply
CROSSINGS = (
    ("tt", "tt", 27, 1.2),
    ("ss", "ss", -40, 1.1),
    ("sf", "sf", -40, 1.1),
    ("ff 1.1 V", "ff", 125, 1.1),
    ("ff 1.32 V", "ff", 125, 1.32),
    ("fs 1.1 V", "fs", 125, 1.1),
    ("fs 1.32 V", "fs", 125, 1.32),
    ("ss_lowrc", "ss_lowrc", 125, 1.1),
    ("ff_highrc", "ff_highrc", -40, 1.32),
)

# the resistor arrays of the reference and the bias branch
LINEAR_ROLES = ("rs", "rbn")
SKY130_CARD = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
SKY130_SHEET = "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
SHEET_NAME = "sw_sky130_fd_pr__res_xhigh_po_rs"
CARD_TC1 = -2.47e-3
CARD_TC2 = 2.7e-6

SKY130_MISMATCH = "sky130A/libs.tech/combined/continuous/models_global.spice"
SG13G2_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


class StudyError(RuntimeError):
    pass


def crossing_corners(kit):
    """(label, Corner) of every crossing, passive corners from the kit's limits table."""
    table = load_corners(kit)
    found = []
    for label, name, temp, vdd in CROSSINGS:
        if name not in table:
            raise StudyError(f"the limits table of {get_kit(kit).name} has no corner {name}")
        found.append((label, dataclasses.replace(table[name], name=label, temp=float(temp), vdd=float(vdd))))
    return found


def folder_name(label):
    return re.sub(r"[^A-Za-z0-9_.]+", "_", label).strip("_")


# ------------------------------------------------------------------------------
# Kit constants
# ------------------------------------------------------------------------------

def xhigh_po_card(root=None):
    """tc1, tc2 and tnom of the res_xhigh_po body at the nominal sheet resistance."""
    root = Path(root or PDK_ROOT)
    card = (root / SKY130_CARD).read_text()
    match = re.search(r"^\.model resbody r tc1 = \{([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([-+][0-9.]+(?:e[-+]?[0-9]+)?)\*" + SHEET_NAME
                      + r"\} tc2 = ([-+0-9.eE]+) tnom = ([0-9.]+)", card, re.MULTILINE)
    if not match:
        raise StudyError(f"{root / SKY130_CARD} has no resbody card of the expected form")
    sheet = re.search(rf"{SHEET_NAME} = \{{([0-9.]+)\+corner_factor\*0\.0\}}", (root / SKY130_SHEET).read_text())
    if not sheet:
        raise StudyError(f"{root / SKY130_SHEET} gives no nominal {SHEET_NAME}")
    tc1 = float(match[1]) + float(match[2]) * float(sheet[1])
    tc2, tnom = float(match[3]), float(match[4])
    if not (math.isclose(tc1, CARD_TC1, rel_tol=1e-9) and math.isclose(tc2, CARD_TC2, rel_tol=1e-9)):
        raise StudyError(f"the card gives tc1 = {tc1:g}, tc2 = {tc2:g}, not {CARD_TC1:g} and {CARD_TC2:g}")
    return tc1, tc2, tnom


def mismatch_constants(kit, model, root=None):
    """A_VT in V um and A_beta (relative, um) of a MOS model, from the kit's mismatch model."""
    kit = get_kit(kit)
    root = Path(root or PDK_ROOT)
    if kit.name == "sky130":
        text = (root / SKY130_MISMATCH).read_text()
        return measure.card_number(text, f"sw_mm_vth0_{model}"), 0.0
    text = (root / SG13G2_MISMATCH).read_text()
    name = model.replace("sg13_", "sg13g2_")
    return measure.card_number(text, f"{name}_delvto_mm"), measure.card_number(text, f"{name}_factuo_mm")


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def device_values(folder, tag, devices, parameters):
    """path -> parameter -> value from the TAG_PARAMETER_CHUNK.dat files."""
    values = {device.path: {} for device in devices}
    for parameter in parameters:
        for start in range(0, len(devices), decks.CHUNK):
            part = devices[start:start + decks.CHUNK]
            rows = measure.read_columns(Path(folder) / f"{tag}_{parameter}_{start // decks.CHUNK}.dat", len(part))
            for device, value in zip(part, rows[0][1:]):
                values[device.path][parameter] = value
    return values


def complex_rows(path, count):
    """Frequency and count complex values a row, from real and imaginary column pairs."""
    rows = measure.read_columns(path, 2 * count)
    return [(row[0], [complex(row[1 + 2 * k], row[2 + 2 * k]) for k in range(count)]) for row in rows]


def loop_curve(folder, tag, extra=0):
    voltages = complex_rows(Path(folder) / f"{tag}_v.dat", 2 + extra)
    currents = complex_rows(Path(folder) / f"{tag}_i.dat", 1)
    if len(voltages) != len(currents):
        raise MeasureError(f"{tag}: {len(voltages)} voltage and {len(currents)} current points")
    frequencies = [row[0] for row in voltages]
    gains = [measure.loop_gain(v[1][0], v[1][1], i[1][0]) for v, i in zip(voltages, currents)]
    return frequencies, gains, voltages


def pick(devices, role, **nets):
    found = [device for device in netlist.role_devices(devices, role)
             if all(device.nets[terminal] == net for terminal, net in nets.items())]
    if not found:
        raise StudyError(f"no device of {role} with {nets}")
    return found


def total(values, devices, parameter):
    return sum(values[device.path][parameter] for device in devices)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def offset_groups(devices):
    """Matched group -> (two sides, each a device list, and how a side's error reaches the input)."""
    return {
        "conventional pair": ((pick(devices, "xcore.xpc", g="y"), pick(devices, "xcore.xpc", g="xf")), "self"),
        "shifted pair": ((pick(devices, "xcore.xps", g="xcore.ys"), pick(devices, "xcore.xps", g="xcore.xs")),
                         "self"),
        "followers": ((pick(devices, "xcore.xls", g="y"), pick(devices, "xcore.xls", g="xf")), "follower"),
        "follower sinks": ((pick(devices, "xcore.xls", d="xcore.ys", s="vss"),
                            pick(devices, "xcore.xls", d="xcore.xs", s="vss")), "follower sink"),
        "folded sinks": ((pick(devices, "xcore.xsink", d="xcore.fy"), pick(devices, "xcore.xsink", d="xcore.fx")),
                         "self"),
        "top mirror": ((pick(devices, "xcore.xtop", d="xcore.hz"), pick(devices, "xcore.xtop", d="xcore.dx")),
                       "self"),
    }


def offset_contributions(kit, devices, values, gm_input):
    """Group -> input-referred sigma in volts, Pelgrom per side, referred through gm ratios."""
    shifted = {"y": pick(devices, "xcore.xps", g="xcore.ys"), "xf": pick(devices, "xcore.xps", g="xcore.xs")}
    followers = {"y": pick(devices, "xcore.xls", g="y"), "xf": pick(devices, "xcore.xls", g="xf")}
    sink_side = {"xcore.ys": "y", "xcore.xs": "xf"}
    gate_node = {"y": "xcore.ys", "xf": "xcore.xs"}

    # every follower that drives a shifted gate, the floor followers included:
    # where the followers cut off, the floor's gm carries the sinks' error
    def driving_gm(name):
        floor = [device for device in devices if device.path.startswith("xcore.xfl")
                 and device.nets["s"] == gate_node[name] and device.nets["d"] == "vdd"]
        return total(values, followers[name], "gm") + total(values, floor, "gm")

    contributions = {}
    for group, (sides, path) in offset_groups(devices).items():
        terms = []
        for side in sides:
            model = side[0].model
            a_vt, a_beta = mismatch_constants(kit, model)
            area = sum(device.w_um * device.l_um for device in side)
            current = abs(total(values, side, "id"))
            gm = total(values, side, "gm")
            sigma = measure.pelgrom_sigma(a_vt, a_beta, area, current / gm)
            if path == "self":
                reach = gm
            elif path == "follower":
                name = side[0].nets["g"]
                reach = gm * total(values, shifted[name], "gm") / driving_gm(name)
            else:
                name = sink_side[side[0].nets["d"]]
                reach = gm * total(values, shifted[name], "gm") / driving_gm(name)
            terms.append((sigma, reach))
        contributions[group] = measure.group_offset(terms, gm_input)
    return contributions


# ------------------------------------------------------------------------------
# One crossing
# ------------------------------------------------------------------------------

def mos_models(kit):
    kit = get_kit(kit)
    return {kit.device("nmos").model, kit.device("pmos").model}


def prepare(kit, params=None):
    conveyor = Conveyor(kit, params)
    text = conveyor.spice()
    study = netlist.study_netlist(text, conveyor.names())
    devices = netlist.flatten(study, "ccii_study_top", mos_models(kit))
    return conveyor, text, study, devices


def run_crossing(kit, label, corner, folder, step=decks.SWEEP_STEP_V, fixture=False):
    """Run and read every deck of one crossing; returns its figures as a dict."""
    kit = get_kit(kit)
    started = time.monotonic()
    conveyor, text, study, devices = prepare(kit)
    probed = netlist.active(devices)
    members = netlist.branch_members(devices)
    headroom = sorted({device for branch in members.values() for device in branch}, key=lambda d: d.path)
    deck, points = decks.study_deck(kit, study, corner.vdd, probed, headroom, step)
    main = Path(folder) / "main"
    run_ngspice(kit, deck, main, corner=corner, timeout=TIMEOUT[kit.name])
    result = {"label": label, "corner": dataclasses.asdict(corner)}

    # Y sweep
    sweep = []
    for index, y in enumerate(points):
        op = measure.read_columns(main / f"sweep{index}_op.dat", 4)[0][1:]
        frequencies, gains, _ = loop_curve(main, f"sweep{index}")
        sweep.append({"y": op[0], "x": op[1], "fx": op[2], "fy": op[3], "loop_gain": abs(gains[0]),
                      "loop_gain_real": gains[0].real})
    result["sweep"] = sweep

    # headroom at three points
    result["headroom"] = {}
    for name in ("low", "mid", "high"):
        values = device_values(main, f"head_{name}", headroom, ("vds", "vdsat"))
        margin = measure.margins(values)
        least = measure.least_per_branch({branch: [device.path for device in chosen]
                                          for branch, chosen in members.items()}, margin)
        result["headroom"][name] = {branch: {"margin": value, "device": path}
                                    for branch, (value, path) in least.items()}
        if name == "mid":
            result["tail_margin_mid"] = min(margin[device.path] for device in members["tail, pair, sink"]
                                            if device.role == "xcore.xtail")
        if name == "low":
            pairs = {"xcore.xpc": "conventional", "xcore.xps": "shifted"}
            result["window"] = {label_: min(margin[device.path] for device in netlist.role_devices(devices, role))
                                for role, label_ in pairs.items()}
            low = next(point for point in sweep if abs(point["y"] - decks.END_MARGIN_V) < 1e-6)
            result["window"].update({"fx": low["fx"], "fy": low["fy"]})

    # loaded operating point
    op = measure.read_columns(main / "load_op.dat", 7)[0][1:]
    values = device_values(main, "load", probed, ("id", "gm", "gds", "vds", "vdsat"))
    result["idd_mid"] = -op[0]
    result["vx_vy_load"] = op[2] - op[1]
    result["vx"], result["vhz"] = op[2], op[3]
    result["injector_ammeter"] = op[4]
    result["v_rs"] = op[5]
    result["pullup_ammeter"] = abs(op[6])
    result["injector"] = total(values, netlist.role_devices(devices, netlist.INJECTOR), "id")
    result["pullup"] = abs(total(values, netlist.role_devices(devices, netlist.PULL_UP), "id"))
    result["idd_top"] = -measure.read_columns(main / "top_op.dat", 3)[0][1]

    # Gm and gm_out
    frequencies, gains, voltages = loop_curve(main, "loaded", extra=1)
    follower_gain = (voltages[0][1][2] / voltages[0][1][1]).real
    gm_conventional = total(values, pick(devices, "xcore.xpc", g="xf"), "gm")
    gm_shifted = total(values, pick(devices, "xcore.xps", g="xcore.xs"), "gm")
    result["gm_conventional"] = gm_conventional
    result["gm_shifted"] = gm_shifted
    result["follower_gain"] = follower_gain
    result["gm_input"] = gm_conventional + follower_gain * gm_shifted
    result["gm_out"] = total(values, pick(devices, "xcore.xon", d="x"), "gm")
    result["loop_gain_loaded"] = abs(gains[0])
    result["fu_loaded"], result["pm_loaded"] = measure.phase_margin(frequencies, gains)
    open_frequencies, open_gains, _ = loop_curve(main, "open")
    result["fu_open"], result["pm_open"] = measure.phase_margin(open_frequencies, open_gains)
    izix = complex_rows(main / "izix.dat", 1)
    result["izix_peak_db"] = measure.peaking_db([row[0] for row in izix], [-row[1][0] for row in izix])

    # hand small-signal loop gain with 5 kohm at X, from the operating point
    result["loop_gain_hand"] = hand_loop_gain(devices, values, result["gm_input"])

    # offset
    contributions = offset_contributions(kit, devices, values, result["gm_input"])
    result["offset"] = contributions
    result["offset_total"] = measure.total_sigma(contributions)

    # supply current with the card's resistor coefficients
    if kit.name == "sky130":
        result.update(corrected_supply(kit, conveyor, study, corner, Path(folder)))

    if fixture:
        result["gm_fixture"] = fixture_gm(kit, text, corner, result["vx"], result["vhz"], Path(folder) / "fixture")
    result["seconds"] = time.monotonic() - started
    return result


def hand_loop_gain(devices, values, gm_input):
    """Gm over the conductance at HZ, times gm_out over the conductance at X with 5 kohm.

    The HZ side sees the top mirror output and the Y-side cascode, whose source
    sees the Y-side sink and both pairs' Y-side drains.
    """
    def conductance(role, **nets):
        return total(values, pick(devices, role, **nets), "gds")

    below = (conductance("xcore.xsink", d="xcore.fy") + conductance("xcore.xpc", d="xcore.fy")
             + conductance("xcore.xps", d="xcore.fy"))
    cascode = pick(devices, "xcore.xcy")
    gm_cascode = total(values, cascode, "gm")
    g_hz = conductance("xcore.xtop", d="xcore.hz") + total(values, cascode, "gds") * below / gm_cascode
    gm_out = total(values, pick(devices, "xcore.xon", d="x"), "gm")
    g_x = conductance("xcore.xon", d="x") + conductance("xcore.xop", d="x") + 1 / decks.AC_LOAD_OHM
    return gm_input / g_hz * gm_out / g_x


def corrected_supply(kit, conveyor, study, corner, folder):
    """Supply currents with the reference's resistors linear, carrying the card's coefficients."""
    model = kit.device("resistor").model
    cells = [conveyor.names()[role] for role in LINEAR_ROLES]
    lengths = netlist.unit_lengths(study, cells, model)
    cold = dataclasses.replace(corner, temp=27.0)
    unit = folder / "units"
    run_ngspice(kit, decks.unit_deck(kit, model, lengths), unit, corner=cold)
    values = {}
    for index, length in enumerate(lengths):
        current = -measure.read_columns(unit / f"unit_{index}.dat", 1)[0][1]
        if not current > 0:
            raise StudyError(f"unit resistor l = {length} carries {current} A at 0.1 V")
        values[length] = 0.1 / current
    tc1, tc2, tnom = xhigh_po_card()
    linear, count = netlist.linear_resistors(study, cells, model, values, tc1, tc2, tnom)
    supply = folder / "supply"
    run_ngspice(kit, decks.supply_deck(kit, linear, corner.vdd), supply, corner=corner)
    middle = measure.read_columns(supply / "mid_op.dat", 2)[0]
    top = measure.read_columns(supply / "top_op.dat", 2)[0]
    return {"idd_mid_card": -middle[1], "idd_top_card": -top[1], "v_rs_card": middle[2],
            "unit_ohm": values, "linear_count": count}


def fixture_gm(kit, text, corner, vx, vhz, folder):
    """Current into the held HZ per volt at X, at 1 kHz."""
    deck = decks.fixture_deck(kit, netlist.fixture_netlist(text), vx, vhz)
    run_ngspice(kit, deck, folder, corner=corner)
    current = complex_rows(folder / "fixture_ac.dat", 1)[0][1][0]
    held = measure.read_columns(folder / "fixture_op.dat", 2)[0][1]
    return {"gm": abs(current), "held_dc": held}


def offset_sample(kit, corner, seed, folder):
    conveyor = Conveyor(kit)
    output = run_ngspice(kit, decks.offset_deck(kit, conveyor.spice()), folder, corner=corner, seed=seed)
    match = re.findall(r"^vos = (\S+)\s*$", output, re.MULTILINE)
    if len(match) != 1:
        raise StudyError(f"sample {seed}: {len(match)} vos lines in {folder}")
    return float(match[0])


# ------------------------------------------------------------------------------
# A whole kit
# ------------------------------------------------------------------------------

def task(job):
    kind, kit, arguments = job
    try:
        if kind == "crossing":
            return kind, arguments[0], run_crossing(kit, *arguments)
        return kind, arguments[1], offset_sample(kit, *arguments)
    except (SimulationError, MeasureError, NetlistError, StudyError, BlockError, OSError, KeyError) as exc:
        raise StudyError(f"{get_kit(kit).name} {kind} {arguments[0]}: {exc}") from exc


def run_kit(kit, run_name, folder=None, samples=SAMPLES, jobs=JOBS, step=decks.SWEEP_STEP_V, only=None):
    """Every crossing of a kit and the offset samples at tt; writes study.json in the run folder."""
    kit = get_kit(kit)
    base = Path(folder or FOLDER) / kit.name / run_name
    started = time.monotonic()
    corners = [(label, corner) for label, corner in crossing_corners(kit) if not only or label in only]
    jobs_list = [("crossing", kit.name, (label, corner, base / folder_name(label), step, label == "tt"))
                 for label, corner in corners]
    typical = dict(crossing_corners(kit))["tt"]
    jobs_list += [("sample", kit.name, (typical, seed, base / "offset" / f"seed{seed}"))
                  for seed in range(1, samples + 1)]
    results, offsets = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for kind, key, value in pool.map(task, jobs_list):
            if kind == "crossing":
                results[key] = value
            else:
                offsets[key] = value
    record = {"kit": kit.name, "run": run_name, "params": Conveyor(kit).params, "date": time.strftime("%Y-%m-%d"),
              "commit": commit(), "crossings": [results[label] for label, _ in corners],
              "offset_samples": [offsets[seed] for seed in sorted(offsets)],
              "seconds": time.monotonic() - started}
    base.mkdir(parents=True, exist_ok=True)
    (base / "study.json").write_text(json.dumps(record, indent=1))
    return record


def commit():
    import subprocess
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise StudyError(f"no git commit: {exc}") from exc
    return result.stdout.strip() + ("+changes" if dirty else "")


def load_record(kit, run_name, folder=None):
    path = Path(folder or FOLDER) / get_kit(kit).name / run_name / "study.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise StudyError(f"no study run {path}") from exc
    except json.JSONDecodeError as exc:
        raise StudyError(f"{path} is not JSON: {exc}") from exc
