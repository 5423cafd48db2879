# ------------------------------------------------------------------------------
# willow/sizing/design.py
# Conveyor sizes from the design choices
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from ..kits import get_kit
from ..models import resistor_ohms
from . import sweep

ROOT = Path(__file__).resolve().parents[2]
FOLDER = Path(__file__).resolve().parent

# Reference finger of the gm/Id look-up; other widths scale from it
REFERENCE_W = 4000

# Drain voltage at which devices are sized (V)
SIZING_VDS = 0.4

FINGERS = 2


class DesignError(ValueError):
    pass


def choices_path(kit):
    return FOLDER / f"choices_{get_kit(kit).name}.toml"


def load_choices(kit, path=None):
    path = Path(path) if path else choices_path(kit)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise DesignError(f"no design-choice file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise DesignError(f"{path} is not TOML: {exc}") from exc


# ------------------------------------------------------------------------------
# Device widths from gm/Id
# ------------------------------------------------------------------------------

def finger_current(kit, kind, l, gm_id):
    """Current of one REFERENCE_W finger of length l at which gm/Id equals gm_id, at tt and 27 C."""
    found = sweep.table(kit, kind, REFERENCE_W, l, "tt", 27)
    row = list(found.vds).index(SIZING_VDS)
    current = found.id[row, 0]
    ratio = found.gm[row, 0] / current
    # gm/Id falls as the current rises; take the first grid point below the target
    for k in range(1, len(current)):
        if current[k] > 1e-12 and ratio[k] <= gm_id < ratio[k - 1]:
            share = (ratio[k - 1] - gm_id) / (ratio[k - 1] - ratio[k])
            return float(math.exp(math.log(current[k - 1]) + share * math.log(current[k] / current[k - 1])))
    raise DesignError(f"{kind} l = {l} nm never reaches gm/Id = {gm_id} at tt, 27 C")


def width(kit, kind, l, gm_id, current_a, fingers):
    """Finger width for fingers carrying current_a at gm/Id = gm_id, on the kit's grid."""
    kit = get_kit(kit)
    per_finger = current_a / fingers
    w = REFERENCE_W * per_finger / finger_current(kit, kind, l, gm_id)
    device = kit.device(kind)
    step = 10 * kit.grid
    w = int(round(w / step)) * step
    if w < device.min_w or w > device.max_w:
        raise DesignError(f"{kind} at gm/Id {gm_id}, l = {l} nm, {current_a * 1e6:.3g} uA in {fingers} "
                          f"fingers needs w = {w} nm, outside {device.min_w} to {device.max_w} nm")
    return w


def long_bias(kit, kind, w, l, model_l, fingers, process, temp, current_a, vds):
    """sweep.bias of a device, taken at length model_l and equal width where model_l is given.

    Above about 5 um of L the gate current of a narrow SG13G2 finger at the top of
    a table's sweep exceeds a percent of its drain current, which the tables
    refuse. Such a device is taken as a long-channel one, whose current at a
    given bias falls as 1/L, so it carries current_a * l / model_l at model_l.
    """
    if not model_l or model_l == l:
        return sweep.bias(kit, kind, w, l, fingers, process, temp, current_a, vds)
    found = sweep.bias(kit, kind, w, model_l, fingers, process, temp, current_a * l / model_l, vds)
    found["gm"] *= model_l / l
    found["gds"] *= model_l / l
    return found


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

def resistor(kit, ohms, count, arrangement="series"):
    """Unit length for count units of the kit's resistor that give ohms, and the value it gives."""
    kit = get_kit(kit)
    device = kit.device("resistor")
    w = device.min_w
    probe_l = 10000
    per_nm = resistor_ohms(kit, w, probe_l) / probe_l
    unit = ohms / count if arrangement == "series" else ohms * count
    l = int(round(unit / per_nm / (10 * kit.grid))) * 10 * kit.grid
    if l < device.min_l:
        raise DesignError(f"{ohms:.0f} ohm in {count} units needs l = {l} nm, below {device.min_l} nm")
    value = resistor_ohms(kit, w, l)
    total = value * count if arrangement == "series" else value / count
    return {"type": "resistor", "arrangement": arrangement, "w": w, "l": l, "count": count}, total


def capacitor(kit, farads, units, columns=1):
    """Square unit size for units MiM units in two sections that give farads together."""
    kit = get_kit(kit)
    device = kit.device("mim")
    per_unit = farads / units
    step = 10 * kit.grid
    side = device.min_size
    while side < device.max_size and device.unit_capacitance(side + step, side + step) <= per_unit:
        side += step
    if abs(device.unit_capacitance(side + step, side + step) - per_unit) < abs(device.unit_capacitance(side, side) - per_unit):
        side += step
    sections = None
    for first in range(units - units // 2, units):
        second = units - first
        if (first // columns) % 2 + (second // columns) % 2 < 2 and first % columns == second % columns == 0:
            sections = [first, second]
            break
    if sections is None:
        raise DesignError(f"{units} MiM units cannot form two common-centroid sections")
    return ({"type": "mim", "w": side, "l": side, "counts": sections, "columns": columns},
            device.unit_capacitance(side, side) * units)


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def reference_resistance(kit, bias_p, bias_n, units, k, iref, vdd):
    """Rs that carries iref: the gate-voltage difference of the diode and the K device over iref.

    Each device is taken at its own drain voltage: the diode at its gate voltage,
    the K device at what the PMOS diode and Rs leave of the supply. The K
    device's source sits on Rs, so its body effect is taken at that voltage. A
    few passes settle both.
    """
    w, l = bias_n["w"], bias_n["l"]
    fingers = FINGERS * units
    pmos = sweep.bias(kit, "pmos", bias_p["w"], bias_p["l"], fingers, "tt", 27, iref, SIZING_VDS)
    for _ in range(4):
        pmos = sweep.bias(kit, "pmos", bias_p["w"], bias_p["l"], fingers, "tt", 27, iref, pmos["vgs"])
    diode = sweep.bias(kit, "nmos", w, l, fingers, "tt", 27, iref, SIZING_VDS)
    for _ in range(4):
        diode = sweep.bias(kit, "nmos", w, l, fingers, "tt", 27, iref, diode["vgs"])
    drop = 0.0
    for _ in range(6):
        # above the table's highest drain voltage the device is taken at that voltage
        drain = min(vdd - pmos["vgs"] - drop, sweep.VDS[-1])
        device = sweep.bias(kit, "nmos", w, l, fingers * k, "tt", 27, iref, drain, vsb=drop)
        drop = diode["vgs"] - device["vgs"]
        if drop <= 0:
            raise DesignError(f"a 1:{k} reference gives no gate-voltage difference at {iref * 1e6:.3g} uA")
    return drop / iref


# ------------------------------------------------------------------------------
# Whole conveyor
# ------------------------------------------------------------------------------

def size(kit, choices):
    """Parameter-file contents (cells, reference, prediction, overlap) from the design choices."""
    try:
        params = sized(get_kit(kit), choices)
        model_l = choices["devices"]["follower"].get("model_l")
    except KeyError as exc:
        raise DesignError(f"design choices lack {exc}") from exc
    params["overlap"] = overlap(kit, params, model_l)
    arrange(params["cells"], choices.get("layout", {}))
    return params


def arrange(cells, layout):
    """Rows of the long arrays and shielded pairs, which the layout draws and the
    schematic repeats as dummies; none without a [layout] table."""
    rows, shielded = layout.get("rows", {}), layout.get("shield", [])
    if not isinstance(rows, dict) or not isinstance(shielded, list):
        raise DesignError("[layout] takes rows = {role = count} and shield = [role, ...]")
    for role, count in rows.items():
        if role not in cells or not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DesignError(f"[layout] rows: {role} = {count!r} is no row count of a sized cell")
        cells[role]["rows"] = count
    for role in shielded:
        if role not in cells or cells[role]["type"] != "pair":
            raise DesignError(f"[layout] shield: {role!r} is no sized pair")
        cells[role]["shield"] = True


# the crossings of the sizing study: name, process, temperature, supply
CROSSINGS = (("tt", "tt", 27, 1.2), ("ss", "ss", -40, 1.1), ("sf", "sf", -40, 1.1),
             ("ff_1v1", "ff", 125, 1.1), ("ff_1v32", "ff", 125, 1.32),
             ("fs_1v1", "fs", 125, 1.1), ("fs_1v32", "fs", 125, 1.32))


def overlap(kit, params, model_l=None):
    """Margin (V) of the two pairs' overlap, VDD - VGSf - VSGp - Vdsat,tail - Vdsat,sink, at each crossing.

    Every device is taken at its design current; the reference's own spread
    over the crossings is left to the sizing study's simulations. Where the
    pair conducts its current at zero VSG, VSGp is taken as zero, so the
    margin there is a least value.
    """
    cells = params["cells"]
    unit = params["reference"]["iref_ua"] * 1e-6 / cells["ref_p"]["units"]
    shifter, pair, tail, sink = cells["shifter"], cells["pair"], cells["tail"], cells["sink"]
    margins = {}
    for name, process, temp, vdd in CROSSINGS:
        follower = long_bias(kit, "nmos", shifter["w"], shifter["l"], model_l, FINGERS * shifter["units"], process,
                             temp, shifter["current_ua"] * 1e-6, SIZING_VDS)
        try:
            device = sweep.bias(kit, "pmos", pair["w"], pair["l"], FINGERS * pair["units"], process, temp,
                                tail["units"] * unit / 2, SIZING_VDS)
        except sweep.SweepError as exc:
            # the fast, hot lvt PMOS carries the pair current below zero VSG
            if "below the table" not in str(exc):
                raise
            device = {"vgs": 0.0}
        source = sweep.bias(kit, "pmos", tail["w"], tail["l"], FINGERS * tail["units"], process, temp,
                            tail["units"] * unit, SIZING_VDS)
        drain = sweep.bias(kit, "nmos", sink["w"], sink["l"], FINGERS * sink["units"], process, temp,
                           sink["units"] * unit, sweep.VDS[1])
        margin = vdd - follower["vgs"] - device["vgs"] - source["vdsat"] - drain["vdsat"]
        margins[name] = round(margin, 4)
    return margins


def sized(kit, choices):
    unit = choices["bias"]["unit_ua"] * 1e-6
    ref_units = choices["bias"]["units_ref"]
    k = choices["bias"]["k"]
    currents = choices["currents"]
    devices = choices["devices"]
    passives = choices["passives"]
    iref = unit * ref_units
    cells = {}

    # bias units: every current source is a whole number of these
    p = devices["bias_p"]
    n = devices["bias_n"]
    wp = width(kit, "pmos", p["l"], p["gm_id"], unit, FINGERS)
    wn = width(kit, "nmos", n["l"], n["gm_id"], unit, FINGERS)
    cells["ref_p"] = {"type": "mirror", "polarity": "p", "w": wp, "l": p["l"], "ratio": 1, "units": ref_units}
    cells["ref_n"] = {"type": "mirror", "polarity": "n", "w": wn, "l": n["l"], "ratio": k, "units": ref_units,
                      "degenerated": True}
    rs_target = reference_resistance(kit, cells["ref_p"], cells["ref_n"], ref_units, k, iref,
                                     choices["supply"]["vdd_nominal"])
    cells["rs"], rs = resistor(kit, rs_target, passives["rs_units"])

    start = devices["start"]
    for role, kind in (("start_pullup", "pmos"), ("start_sense", "nmos"), ("start_inject", "nmos")):
        w, l = start[role.split("_")[1]]
        cells[role] = {"type": "device", "kind": kind, "w": w, "l": l}

    # cascode bias: the folded nodes sit at feed current times Rbn
    feed = currents["feed"]
    cells["feed"] = {"type": "pair", "polarity": "p", "w": wp, "l": p["l"], "units": feed}
    cells["rbn"], rbn = resistor(kit, passives["folded_mv"] * 1e-3 / (feed * unit), passives["rbn_units"])
    cascode = devices["cascode_n"]
    top_current = currents["top"] * unit
    wc = width(kit, "nmos", cascode["l"], cascode["gm_id"], top_current, 1)
    cells["cascode_n"] = {"type": "device", "kind": "nmos", "w": wc, "l": cascode["l"]}
    diode_w = int(round(wc * feed / currents["top"] / (10 * kit.grid))) * 10 * kit.grid
    cells["cn_diode"] = {"type": "device", "kind": "nmos", "w": diode_w, "l": cascode["l"]}

    # input stage
    pair = devices["pair"]
    tail = currents["tail"]
    wpair = width(kit, "pmos", pair["l"], pair["gm_id"], tail * unit / 2, FINGERS * pair["units"])
    cells["pair"] = {"type": "pair", "polarity": "p", "w": wpair, "l": pair["l"], "units": pair["units"]}
    cells["tail"] = {"type": "pair", "polarity": "p", "w": wp, "l": p["l"], "units": tail}
    follower = devices["follower"]
    follower_current = feed * unit
    model_l = follower.get("model_l")
    if model_l is not None and not (isinstance(model_l, int) and 0 < model_l <= follower["l"]):
        raise DesignError(f"follower model_l = {model_l!r} is not a length in nm up to its l = {follower['l']}")
    if model_l:
        # the same gm/Id as a device of length model_l carrying current * l / model_l
        wf = width(kit, "nmos", model_l, follower["gm_id"], follower_current * follower["l"] / model_l,
                   FINGERS * follower["units"])
    else:
        wf = width(kit, "nmos", follower["l"], follower["gm_id"], follower_current, FINGERS * follower["units"])
    cells["shifter"] = {"type": "shifter", "w": wf, "l": follower["l"], "units": follower["units"],
                        "current_ua": round(follower_current * 1e6, 6), "sink_w": wn, "sink_l": n["l"]}

    # floor on the shifted gates: followers from FL, one pair VSG below the cascode bias
    floor = devices["floor"]
    wfl = width(kit, "nmos", floor["l"], floor["gm_id"], follower_current, FINGERS * floor["units"])
    cells["floor"] = {"type": "shifter", "w": wfl, "l": floor["l"], "units": floor["units"],
                      "current_ua": round(follower_current * 1e6, 6), "sink_w": wn, "sink_l": n["l"]}
    cells["fl_diode"] = {"type": "device", "kind": "pmos", "w": wpair, "l": pair["l"]}
    cells["fl_sink"] = {"type": "device", "kind": "nmos", "w": wn, "l": n["l"]}

    # folded cascode and output
    sink = tail + currents["top"]
    cells["sink"] = {"type": "pair", "polarity": "n", "w": wn, "l": n["l"], "units": sink}
    top = devices["top"]
    wt = width(kit, "pmos", top["l"], top["gm_id"], top_current, FINGERS * top["units"])
    cells["top"] = {"type": "mirror", "polarity": "p", "w": wt, "l": top["l"], "ratio": 1, "units": top["units"]}
    out = devices["out_n"]
    out_current = currents["out"] * unit
    wo = width(kit, "nmos", out["l"], out["gm_id"], out_current, FINGERS * out["units"])
    cells["out_n"] = {"type": "pair", "polarity": "n", "w": wo, "l": out["l"], "units": out["units"]}
    cells["out_p"] = {"type": "pair", "polarity": "p", "w": wp, "l": p["l"], "units": currents["out"]}

    # compensation
    gm_out = sweep.bias(kit, "nmos", wo, out["l"], FINGERS * out["units"], "tt", 27, out_current, SIZING_VDS)["gm"]
    cells["rc"], rc = resistor(kit, passives["rc_gm_out"] / gm_out, passives["rc_units"], "parallel")
    cells["cc"], cc = capacitor(kit, passives["cc_pf"] * 1e-12, passives["cc_units"])

    # predictions at tt, 27 C
    gm_pair = sweep.bias(kit, "pmos", wpair, pair["l"], FINGERS * pair["units"], "tt", 27, tail * unit / 2,
                         SIZING_VDS)["gm"]
    follower_bias = long_bias(kit, "nmos", wf, follower["l"], model_l, FINGERS * follower["units"], "tt", 27,
                              follower_current, SIZING_VDS)
    supply_units = (ref_units * 2 + 2 * feed + 0.5 + 2 * tail + 2 * currents["top"] + 2 * currents["out"])
    prediction = {
        "gm_pair_us": round(gm_pair * 1e6, 3),
        "gm_input_us": round(2 * gm_pair * 1e6, 3),
        "gm_out_us": round(gm_out * 1e6, 3),
        "gm_ratio": round(2 * gm_pair / gm_out, 4),
        "shift_v": round(follower_bias["vgs"], 4),
        "folded_v": round(feed * unit * rbn, 4),
        "supply_ua": round(supply_units * unit * 1e6, 3),
        "rs_ohm": round(rs, 1),
        "rc_ohm": round(rc, 1),
        "cc_pf": round(cc * 1e12, 4),
        "bandwidth_mhz": round(0.6 * gm_pair / (2 * math.pi * cc) / 1e6, 3),
    }
    reference = {"iref_ua": round(iref * 1e6, 6), "rs_unit_w_nm": cells["rs"]["w"],
                 "rs_unit_l_nm": cells["rs"]["l"], "rs_units": cells["rs"]["count"], "rs_ohm": round(rs, 1),
                 "k": k}
    return {"supply": {"vdd_nominal": choices["supply"]["vdd_nominal"]}, "reference": reference,
            "prediction": prediction, "cells": cells}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def params_text(kit, params):
    kit = get_kit(kit)
    lines = ["# " + "-" * 78, f"# willow/sizing/params_{kit.name}.toml",
             f"# Conveyor and reference sizes, {kit.name.upper()}", "# " + "-" * 78,
             f"# Generated by python3 -m willow.sizing --kit {kit.name} from choices_{kit.name}.toml;",
             "# edit the choices, not this file.", ""]

    def table(name, values):
        lines.append(f"[{name}]")
        width = max(len(key) for key in values)
        for key, value in values.items():
            lines.append(f"{key:<{width}} = {value_text(value)}")
        lines.append("")

    table("supply", params["supply"])
    table("reference", params["reference"])
    table("prediction", params["prediction"])
    lines.append("# margin (V) of the pairs' overlap at each crossing, at design currents")
    table("overlap", params["overlap"])
    for role, cell in params["cells"].items():
        table(f"cells.{role}", cell)
    return "\n".join(lines)
