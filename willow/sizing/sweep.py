# ------------------------------------------------------------------------------
# willow/sizing/sweep.py
# Cached operating-point tables of single MOS fingers
# ------------------------------------------------------------------------------

import hashlib
import json
import math
import os
import time
from bisect import bisect_right
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..corners import PROCESSES, Corner, model_lines
from ..kits import get_kit
from ..simulate import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "sizing"

# grid of every table; voltages are magnitudes, so a PMOS row reads VSG, VSD, VBS
VGS_STOP = 1.35
VGS_STEP = 0.005
VGS = tuple(round(step * VGS_STEP, 6) for step in range(round(VGS_STOP / VGS_STEP) + 1))
VDS = (0.05, 0.1, 0.2, 0.4, 0.7)
VSB = (0.0, 0.2, 0.4)
TEMPS = (-40, 27, 125)
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat")
JOBS = 2
FORMAT = 1

# instance and parameter names inside the kits' device subcircuits; SG13G2
# devices are PSP instances (OSDI) named N<model>, and PSP calls vdsat vdss
INSTANCE = {"sky130": "@m.xm1.m{model}", "sg13g2": "@n.xm1.n{model}"}
PARAMETERS = {
    "sky130": {"id": "id", "gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdsat"},
    "sg13g2": {"id": "ids", "gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdss"},
}

# the device's own id and the drain source current must agree at the top of
# every sweep, which fixes the sign of both conventions
SIGN_TOLERANCE = 0.01


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    """Per-finger values on the grid, each array indexed [vds, vsb, vgs]."""
    key: dict
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    vth: np.ndarray
    vdsat: np.ndarray


# ------------------------------------------------------------------------------
# Keys and cache files
# ------------------------------------------------------------------------------

def table_corner(process, temp):
    return Corner(f"{process}_{temp:g}", process, 0.0, float(temp))


def check_request(kit, kind, w_nm, l_nm, process, temp):
    if kind not in ("nmos", "pmos"):
        raise SweepError(f"device kind is nmos or pmos, not {kind!r}")
    device = kit.device(kind)
    if process not in PROCESSES:
        raise SweepError(f"process is one of {', '.join(PROCESSES)}, not {process!r}")
    for name, value, least in (("w", w_nm, device.min_w), ("l", l_nm, device.min_l)):
        if not isinstance(value, int) or value % kit.grid:
            raise SweepError(f"{name} = {value!r} nm is not an integer on the {kit.grid} nm grid")
        if value < least:
            raise SweepError(f"{name} = {value} nm is below the {kind} minimum of {least} nm on {kit.name}")
    if w_nm > device.max_w:
        raise SweepError(f"w = {w_nm} nm is wider than one finger of {device.max_w} nm on {kit.name}")
    if not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise SweepError(f"temperature {temp!r} is not a number")


def table_key(kit, kind, w_nm, l_nm, process, temp):
    kit = get_kit(kit)
    check_request(kit, kind, w_nm, l_nm, process, temp)
    lines = model_lines(kit, table_corner(process, temp))
    models = hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]
    return {"format": FORMAT, "kit": kit.name, "kind": kind, "model": kit.device(kind).model,
            "w_nm": w_nm, "l_nm": l_nm, "process": process, "temp": float(temp), "models": models}


def cache_path(key, folder):
    name = (f"{key['kit']}_{key['kind']}_w{key['w_nm']}_l{key['l_nm']}_{key['process']}"
            f"_t{key['temp']:g}_{key['models']}.json")
    return Path(folder) / "sweeps" / name


def table_from_record(record, key):
    """A Table from a cache record, refused unless every value is there and sound."""
    if not isinstance(record, dict) or record.get("key") != key:
        raise SweepError("the record is for another table")
    grids = {"vgs": VGS, "vds": VDS, "vsb": VSB}
    for name, grid in grids.items():
        if record.get(name) != list(grid):
            raise SweepError(f"the record's {name} grid differs from the sweep's")
    shape = (len(VDS), len(VSB), len(VGS))
    arrays = {}
    for name in QUANTITIES:
        try:
            values = np.array(record[name], dtype=float)
        except (KeyError, TypeError, ValueError) as exc:
            raise SweepError(f"the record's {name} is missing or not numbers") from exc
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise SweepError(f"the record's {name} is not a full {shape} table of numbers")
        arrays[name] = values
    check_table(arrays)
    return Table(key, *(np.array(grid) for grid in grids.values()), **arrays)


def check_table(arrays):
    """Refuse a table whose current is not positive and rising with |VGS|."""
    current = arrays["id"]
    if not np.all(current[:, :, 0] > 0):
        raise SweepError("id is not positive at |VGS| = 0")
    rising = np.diff(current, axis=2) > 0
    if not np.all(rising):
        vds, vsb, step = np.argwhere(~rising)[0]
        raise SweepError(f"id does not rise with |VGS| at |VDS| = {VDS[vds]}, |VSB| = {VSB[vsb]}, "
                         f"|VGS| = {VGS[step + 1]} V")
    for name in ("gm", "vdsat"):
        if not np.all(arrays[name][:, :, -1] > 0):
            raise SweepError(f"{name} is not positive at the top of a sweep")


def read_cache(path, key):
    """The cached Table, or None when the file is absent or unsound (it is then rebuilt)."""
    try:
        record = json.loads(Path(path).read_text())
        return table_from_record(record, key)
    except (FileNotFoundError, ValueError, SweepError):
        return None


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def sweep_deck(kit, kind, w_nm, l_nm):
    """One finger with its source grounded; each (|VDS|, |VSB|) gets one DC sweep of the gate."""
    kit = get_kit(kit)
    device = kit.device(kind)
    sign = 1 if device.polarity == "n" else -1
    instance = INSTANCE[kit.name].format(model=device.model)
    names = PARAMETERS[kit.name]
    vectors = [f"{instance}[{names[name]}]" for name in QUANTITIES]
    lines = [f"* operating-point table: {device.model} w {w_nm} nm, l {l_nm} nm",
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0",
             f"XM1 d g 0 b {device.model} w={kit.spice_length(w_nm)} l={kit.spice_length(l_nm)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save v(g) i(vd) " + " ".join(vectors)]
    for number, (vds, vsb) in enumerate(grid_points()):
        lines += [f"alter vd dc = {sign * vds:g}", f"alter vb dc = {-sign * vsb:g}",
                  f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
                  f"wrdata sweep{number}.dat i(vd) " + " ".join(vectors)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def grid_points():
    return [(vds, vsb) for vds in VDS for vsb in VSB]


def read_sweeps(folder, polarity):
    """Arrays of the run's sweep files; the device's own id must match the drain supply's current."""
    sign = 1 if polarity == "n" else -1
    arrays = {name: np.empty((len(VDS), len(VSB), len(VGS))) for name in QUANTITIES}
    for number, (vds, vsb) in enumerate(grid_points()):
        path = Path(folder) / f"sweep{number}.dat"
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as exc:
            raise SweepError(f"unreadable sweep file {path}: {exc}") from exc
        if data.shape != (len(VGS), 2 + len(QUANTITIES)):
            raise SweepError(f"{path} holds {data.shape} values, not {(len(VGS), 2 + len(QUANTITIES))}")
        if not np.allclose(sign * data[:, 0], VGS, atol=1e-9):
            raise SweepError(f"{path} is not swept over the table's gate voltages")
        drain = -sign * data[-1, 1]
        own = data[-1, 2]
        if not (own > 0 and abs(own - drain) <= SIGN_TOLERANCE * drain):
            raise SweepError(f"{path}: device id {own:.4g} A and drain supply current {drain:.4g} A "
                             "disagree at the top of the sweep")
        where = (VDS.index(vds), VSB.index(vsb))
        for column, name in enumerate(QUANTITIES, start=2):
            arrays[name][where] = data[:, column]

    # Both kits give PMOS id, vth and vdsat as positive magnitudes already;
    # gm can dip to -0.2 pA/V at zero gate voltage, cold, and is kept as it is.
    return arrays


def simulate_table(key, folder):
    """Run one table in this worker's own run folder and write its cache file."""
    kit = get_kit(key["kit"])
    run = Path(folder) / "run" / f"worker{os.getpid()}"
    deck = sweep_deck(kit, key["kind"], key["w_nm"], key["l_nm"])
    try:
        run_ngspice(kit, deck, run, corner=table_corner(key["process"], key["temp"]), timeout=300)
    except SimulationError as exc:
        raise SweepError(f"ngspice gave no table for {describe(key)}: {exc}") from exc
    arrays = read_sweeps(run, kit.device(key["kind"]).polarity)
    check_table(arrays)

    record = {"key": key, "vgs": list(VGS), "vds": list(VDS), "vsb": list(VSB)}
    # eight digits cut a quarter of the file and move no value by more than 1e-8 of itself
    record.update({name: np.vectorize(lambda value: float(f"{value:.8g}"))(values).tolist()
                   for name, values in arrays.items()})
    target = cache_path(key, folder)
    target.parent.mkdir(parents=True, exist_ok=True)
    spare = target.with_suffix(f".{os.getpid()}.tmp")
    spare.write_text(json.dumps(record))
    spare.replace(target)
    return table_from_record(record, key)


def describe(key):
    return (f"{key['kit']} {key['kind']} w {key['w_nm']} nm l {key['l_nm']} nm "
            f"at {key['process']}, {key['temp']:g} C")


# ------------------------------------------------------------------------------
# Public functions
# ------------------------------------------------------------------------------

def table(kit, kind, w_nm, l_nm, process, temp, folder=None):
    """The operating-point table of one finger, from the cache or from a new ngspice run."""
    folder = Path(folder) if folder else FOLDER
    key = table_key(kit, kind, w_nm, l_nm, process, temp)
    found = read_cache(cache_path(key, folder), key)
    return found if found is not None else simulate_table(key, folder)


def prefetch(kit, specs, processes=PROCESSES, temps=TEMPS, jobs=JOBS, folder=None):
    """Fill the cache for every (kind, w_nm, l_nm) in specs at each process and temperature.

    Returns the number of tables simulated and the wall time in seconds, cache reads included.
    """
    folder = Path(folder) if folder else FOLDER
    if not isinstance(jobs, int) or jobs < 1:
        raise SweepError(f"jobs = {jobs!r} is not a count of workers")
    start = time.monotonic()
    keys = [table_key(kit, kind, w_nm, l_nm, process, temp)
            for kind, w_nm, l_nm in specs for process in processes for temp in temps]
    missing = [key for key in keys if read_cache(cache_path(key, folder), key) is None]
    missing = list({json.dumps(key, sort_keys=True): key for key in missing}.values())
    if missing:
        with ProcessPoolExecutor(max_workers=min(jobs, len(missing))) as pool:
            list(pool.map(simulate_table, missing, [folder] * len(missing)))
    return len(missing), time.monotonic() - start


def bracket(grid, value, name):
    """Index i and weight t with value = (1 - t) grid[i] + t grid[i + 1]."""
    if not grid[0] - 1e-12 <= value <= grid[-1] + 1e-12:
        raise SweepError(f"{name} = {value:g} V is outside the table's {grid[0]:g} to {grid[-1]:g} V")
    index = min(max(bisect_right(grid, value) - 1, 0), len(grid) - 2)
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


def at_current(curve, current, where):
    """Values on one gate sweep where its id equals current, log id linear in |VGS|."""
    ids = curve["id"]
    if current > ids[-1]:
        raise SweepError(f"{current:.4g} A per finger is above the table ({ids[-1]:.4g} A at "
                         f"|VGS| = {VGS[-1]} V, {where})")
    if current <= ids[0]:
        raise SweepError(f"{current:.4g} A per finger is below the table ({ids[0]:.4g} A at "
                         f"|VGS| = 0, {where})")
    upper = int(np.searchsorted(ids, current))
    lower = upper - 1
    weight = (math.log(current) - math.log(ids[lower])) / (math.log(ids[upper]) - math.log(ids[lower]))
    values = {name: (1 - weight) * curve[name][lower] + weight * curve[name][upper]
              for name in ("gm", "gds", "vth", "vdsat")}
    values["vgs"] = VGS[lower] + weight * (VGS[upper] - VGS[lower])
    return values


def along_drain(found, body, current, vds):
    """Values at one |VSB| row, monotone cubic (PCHIP) in |VDS| over the sweeps that reach current.

    Straight lines between the |VDS| sweeps put |VGS| up to 22 mV off near the
    triode edge (SKY130 pfet_01v8_lvt W/L 10/1 at 10 uA, |VDS| = 75 mV), and
    PCHIP cuts that to 7 mV.
    """
    drain, weight = bracket(VDS, vds, "|VDS|")
    needed = [index for index, share in ((drain, 1 - weight), (drain + 1, weight)) if share > 0]
    rows, errors = {}, {}
    for index in range(len(VDS)):
        curve = {name: getattr(found, name)[index, body] for name in QUANTITIES}
        try:
            rows[index] = at_current(curve, current, f"|VDS| = {VDS[index]} V, |VSB| = {VSB[body]} V")
        except SweepError as exc:
            errors[index] = exc
    for index in needed:
        if index in errors:
            raise errors[index]

    # the unbroken run of sweeps around the point that reach the current
    low, high = min(needed), max(needed)
    while low - 1 in rows:
        low -= 1
    while high + 1 in rows:
        high += 1
    reach = range(low, high + 1)
    grid = [VDS[index] for index in reach]
    if len(grid) == 1:
        return rows[low]
    return {name: float(PchipInterpolator(grid, [rows[index][name] for index in reach])(vds))
            for name in rows[low]}


def bias(kit, kind, w_nm, l_nm, fingers, process, temp, current_a, vds, vsb=0.0, folder=None):
    """|VGS|, gm, gds, vdsat and vth of fingers parallel fingers carrying current_a in all.

    Voltages are magnitudes (VSG, VSD, VBS for a PMOS); gm and gds are of the whole device.
    """
    if not isinstance(fingers, int) or fingers < 1:
        raise SweepError(f"fingers = {fingers!r} is not a count")
    if not current_a > 0:
        raise SweepError(f"current {current_a!r} A is not positive")
    found = table(kit, kind, w_nm, l_nm, process, temp, folder)
    per_finger = current_a / fingers
    bracket(VDS, vds, "|VDS|")
    body, body_weight = bracket(VSB, vsb, "|VSB|")

    # linear in |VSB| between the two rows around the point
    result = dict.fromkeys(("vgs", "gm", "gds", "vdsat", "vth"), 0.0)
    for row, share in ((body, 1 - body_weight), (body + 1, body_weight)):
        if share == 0:
            continue
        values = along_drain(found, row, per_finger, vds)
        for name in result:
            result[name] += share * values[name]
    result["gm"] *= fingers
    result["gds"] *= fingers
    return {name: float(value) for name, value in result.items()}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def device_spec(text):
    """kind:w_nm:l_nm, as nmos:10000:1000."""
    try:
        kind, w_nm, l_nm = text.split(":")
        return kind, int(w_nm), int(l_nm)
    except ValueError as exc:
        raise SweepError(f"device {text!r} is not kind:w_nm:l_nm") from exc


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m willow.sizing.sweep",
                                     description="Fill the operating-point table cache.")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--device", action="append", required=True, type=device_spec,
                        help="kind:w_nm:l_nm, repeatable")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    for kit in args.kit:
        count, seconds = prefetch(kit, args.device, jobs=args.jobs, folder=args.folder)
        print(f"{kit}: {count} tables simulated in {seconds:.1f} s on {args.jobs} workers")


if __name__ == "__main__":
    main()
