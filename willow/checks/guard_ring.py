# ------------------------------------------------------------------------------
# willow/checks/guard_ring.py
# Every transistor sits inside a closed tap ring
# ------------------------------------------------------------------------------

import klayout.db as db

from .gds import Violation, holes

NAME = "guard_ring"


def check(gds):
    found = []
    transistors = gds.transistors()
    if not transistors:
        return [Violation(NAME, *gds.place(gds.top.bbox()), "no transistor in the cell")]

    # body ties by polarity
    body = {"n": "p", "p": "n"}
    taps = {kind: gds.taps(kind) for kind in ("p", "n")}
    wells = gds.region("dnwell") if gds.kit.has_dnwell else db.Region()
    for transistor in transistors:
        tie = body[transistor.polarity]
        device = db.Region(transistor.diffusion)
        # an NMOS in a pocket needs the pocket's own ring, not a substrate ring around it
        rings = taps[tie]
        if tie == "p" and not wells.is_empty():
            pocket = wells.interacting(device)
            rings = rings.interacting(pocket) if not pocket.is_empty() else rings.not_interacting(wells)
        if device.inside(holes(rings)).is_empty():
            found.append(Violation(
                NAME, *gds.place(transistor.gate.bbox()),
                f"the {transistor.polarity}-channel transistor is not inside a closed "
                f"{tie}+ tap ring"))

    # deep n-well pockets and their n+ rings
    if gds.kit.has_dnwell:
        ntap = gds.taps("n")
        for pocket in gds.region("dnwell").each():
            well = db.Region(pocket)
            rings = ntap.interacting(well)
            openings = holes(rings)
            if openings.is_empty():
                found.append(Violation(NAME, *gds.place(pocket.bbox()),
                                       "the deep n-well pocket has no closed n+ tap ring"))
                continue
            for transistor in transistors:
                device = db.Region(transistor.diffusion)
                if device.interacting(well).is_empty():
                    continue
                if device.inside(openings).is_empty():
                    found.append(Violation(
                        NAME, *gds.place(transistor.gate.bbox()),
                        "the transistor in a deep n-well pocket is not inside the "
                        "pocket's closed n+ tap ring"))
    return found
