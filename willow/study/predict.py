# ------------------------------------------------------------------------------
# willow/study/predict.py
# Predicted figures from sizes and operating-point tables
# ------------------------------------------------------------------------------

import math

from ..sizing import sweep
from . import netlist


class PredictError(ValueError):
    pass


def unit_current(devices, net, iref):
    """Current per unit W/L of the diode fingers on net, which carry iref together."""
    diodes = [device for device in netlist.active(devices)
              if device.nets["d"] == net and device.nets["g"] == net]
    if not diodes:
        raise PredictError(f"no diode-connected device on {net}")
    return iref / sum(device.w_um / device.l_um for device in diodes)


def copies(devices, gate, role=None, **nets):
    found = [device for device in netlist.active(devices) if device.nets["g"] == gate
             and (role is None or device.role == role)
             and all(device.nets[terminal] == net for terminal, net in nets.items())]
    if not found:
        raise PredictError(f"no device with its gate on {gate} in {role or 'the circuit'}")
    return found


def mirrored(devices, unit):
    return sum(unit * device.w_um / device.l_um for device in devices)


def branch_currents(devices, params):
    """Design currents in amperes from the reference current and the W/L ratios."""
    iref = params["reference"]["iref_ua"] * 1e-6
    p_unit = unit_current(devices, "bp", iref)
    n_unit = unit_current(devices, "bn", iref)
    currents = {
        "from bp": mirrored(copies(devices, "bp", s="vdd"), p_unit),
        "tail conventional": mirrored(copies(devices, "bp", "xcore.xtail", d="xcore.sc"), p_unit),
        "tail shifted": mirrored(copies(devices, "bp", "xcore.xtail", d="xcore.ss"), p_unit),
        "sinks": mirrored(copies(devices, "bn", "xcore.xsink"), n_unit),
        "followers": 2 * params["cells"]["shifter"]["current_ua"] * 1e-6,
    }
    currents["top mirror"] = currents["sinks"] - currents["tail conventional"] - currents["tail shifted"]
    if currents["top mirror"] <= 0:
        raise PredictError("the sinks carry less than the tails")
    currents["supply"] = currents["from bp"] + currents["followers"] + currents["top mirror"]
    return currents


def fingers(devices, role, **nets):
    found = [device for device in netlist.active(devices) if device.role == role
             and all(device.nets[terminal] == net for terminal, net in nets.items())]
    sizes = {(device.w_um, device.l_um) for device in found}
    if len(sizes) != 1:
        raise PredictError(f"{role}: {len(sizes)} finger sizes, not one")
    w_um, l_um = sizes.pop()
    return round(w_um * 1000), round(l_um * 1000), len(found)


# |VSD| at which the pair's operating point is read from the tables
PAIR_VDS = 0.4


def input_gm(kit, devices, currents, process, temp):
    """Gm of both pairs' X sides at half their tail currents, follower gain taken as one."""
    total = 0.0
    for role, gate, tail in (("xcore.xpc", "xf", "tail conventional"), ("xcore.xps", "xcore.xs", "tail shifted")):
        w_nm, l_nm, count = fingers(devices, role, g=gate)
        total += sweep.bias(kit, "pmos", w_nm, l_nm, count, process, temp, currents[tail] / 2, PAIR_VDS)["gm"]
    return total


def tail_margin(kit, devices, currents, process, temp, vdd):
    """|VSD| - |VDSAT| of the conventional tail at Y = VDD/2: VDD - Y - VSG of the pair."""
    w_nm, l_nm, count = fingers(devices, "xcore.xpc", g="xf")
    vsg = sweep.bias(kit, "pmos", w_nm, l_nm, count, process, temp, currents["tail conventional"] / 2,
                     PAIR_VDS)["vgs"]
    vsd = vdd - vdd / 2 - vsg
    w_nm, l_nm, count = fingers(devices, "xcore.xtail", d="xcore.sc")
    clipped = min(max(vsd, sweep.VDS[0]), sweep.VDS[-1])
    found = sweep.bias(kit, "pmos", w_nm, l_nm, count, process, temp, currents["tail conventional"], clipped)
    return vsd - found["vdsat"]


def unity_gain_hz(gm_input, cc_farad):
    """Unity-gain frequency of the unloaded loop, Gm / (2 pi Cc)."""
    if cc_farad <= 0:
        raise PredictError(f"Cc = {cc_farad} F is not positive")
    return gm_input / (2 * math.pi * cc_farad)
