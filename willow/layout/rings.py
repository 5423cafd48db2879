# ------------------------------------------------------------------------------
# willow/layout/rings.py
# Tap rings and wells
# ------------------------------------------------------------------------------

from .geometry import ring


def tap_stack(kit, kind):
    """Layers of a tap ring, each with its width, centred on the ring's middle line."""
    rules = kit.rules
    tap, contact = ("ptap", "ptap_contact") if kind == "p" else ("ntap", "ntap_contact")
    stack = [(tap, rules["tap_width"]), ("m1", rules["tap_m1"])]
    if kit.has_li:
        stack += [("li", rules["tap_li"])]
    stack += [(contact, rules["tap_contact"])]
    if kit.has_li:
        stack += [("mcon", rules["tap_contact"])]
    return stack


def tap_ring(cell, outer, kind, with_well=False):
    """Closed tap ring whose outer edge is outer; kind "p" for substrate, "n" for n-well."""
    kit = cell.kit
    rules = kit.rules
    if kind not in ("p", "n"):
        raise ValueError(f"tap ring kind must be p or n, not {kind!r}")
    if outer.width < 4 * rules["tap_width"] or outer.height < 4 * rules["tap_width"]:
        raise ValueError(f"{cell.name}: ring {outer.width} x {outer.height} nm is too small")
    if with_well:
        cell.paint("nwell", outer.grown(rules["nwell_over_ntap"]))
    for layer, width in tap_stack(kit, kind):
        inset = (rules["tap_width"] - width) // 2
        inset -= inset % kit.grid
        cell.paint_all(layer, ring(outer.grown(-inset), width))


def guard(cell, outer, kind):
    """Draw the guard of kind p, n or dnw inside outer.

    Returns the tap ring that the body rail ties to, and the outer edges of any
    other tap rings as (net, box) pairs for labels.
    """
    kit = cell.kit
    rules = kit.rules
    if kind == "p":
        tap_ring(cell, outer, "p")
        return outer, []
    if kind == "n":
        tap_ring(cell, outer, "n", with_well=True)
        return outer, []
    if kind != "dnw":
        raise ValueError(f"guard kind must be p, n or dnw, not {kind!r}")
    if not kit.has_dnwell:
        raise ValueError(f"kit {kit.name} has no deep n-well guard")
    well_ring = rules["nwell_ring_width"]
    # the n-well ring reaches over the deep n-well's edge on both sides
    cell.paint("dnwell", outer.grown(-rules["nwell_over_dnwell"]))
    cell.paint_all("nwell", ring(outer, well_ring))
    tap_inset = (well_ring - rules["tap_width"]) // 2
    tap_inset -= tap_inset % kit.grid
    well_tap = outer.grown(-tap_inset)
    tap_ring(cell, well_tap, "n")
    pocket = outer.grown(-(well_ring + rules["pocket_to_nwell"]))
    tap_ring(cell, pocket, "p")
    return pocket, [("NW", well_tap)]


def guard_margin(kit, kind):
    """Distance from a guard's outer edge to the inner edge of its tie ring."""
    rules = kit.rules
    if kind == "dnw":
        return rules["nwell_ring_width"] + rules["pocket_to_nwell"] + rules["tap_width"]
    return rules["tap_width"]
