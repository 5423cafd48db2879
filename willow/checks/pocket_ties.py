# ------------------------------------------------------------------------------
# willow/checks/pocket_ties.py
# Follower pocket rings and dummies tie to the follower's source
# ------------------------------------------------------------------------------

import klayout.db as db

from .gds import CheckError, Violation

NAME = "pocket_ties"


def check(gds):
    if not gds.kit.has_dnwell:
        raise CheckError(f"kit {gds.kit.name} has no deep n-well pockets")
    gds.require("dnwell", "tap", "psdm")
    found = []
    transistors = gds.transistors()
    ptap = gds.taps("p")
    wells = gds.region("dnwell")

    # substrate ties: p+ taps outside every pocket
    substrate = {gds.net_of("tap", tie) for tie in ptap.not_interacting(wells).each()}

    for pocket in wells.each():
        place = gds.place(pocket.bbox())
        rings = [ring for ring in ptap.interacting(db.Region(pocket)).each() if ring.holes()]
        if not rings:
            found.append(Violation(NAME, *place, "the pocket has no closed p+ tap ring"))
            continue
        for ring in rings:
            found += check_ring(gds, ring, transistors, substrate, place)
    if wells.is_empty():
        found.append(Violation(NAME, *gds.place(gds.top.bbox()), "the cell has no deep n-well pocket"))
    return found


def check_ring(gds, ring, transistors, substrate, place):
    found = []
    opening = db.Region(ring).holes()
    ring_net = gds.net_of("tap", ring)
    inside = [t for t in transistors if not db.Region(t.diffusion).inside(opening).is_empty()]
    followers = [t for t in inside if not t.is_dummy]
    dummies = [t for t in inside if t.is_dummy]
    if not followers:
        found.append(Violation(NAME, *place, f"the pocket ring on {ring_net} holds no follower"))
    if ring_net in substrate:
        found.append(Violation(NAME, *place, f"the pocket ring is on the substrate net {ring_net}"))

    for follower in followers:
        terminals = [follower.source_net, follower.drain_net]
        if terminals.count(ring_net) != 1:
            found.append(Violation(
                NAME, *gds.place(follower.gate.bbox()),
                f"the follower has {terminals.count(ring_net)} terminals on the pocket ring's "
                f"net {ring_net}, not one ({follower.nets_text()})"))
    for dummy in dummies:
        if dummy.gate_net != ring_net:
            found.append(Violation(
                NAME, *gds.place(dummy.gate.bbox()),
                f"the dummy is on {dummy.gate_net}, not on the pocket ring's net {ring_net}"))
    return found
