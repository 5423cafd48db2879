# ------------------------------------------------------------------------------
# willow/checks/pair_dummies.py
# Every matched transistor row ends in dummies
# ------------------------------------------------------------------------------

from .gds import CheckError, Violation, rows

NAME = "pair_dummies"


def check(gds):
    found = []
    transistors = gds.transistors()
    if not transistors:
        box = gds.top.bbox()
        return [Violation(NAME, *gds.place(box), "no transistor in the cell")]

    matched = [row for row in rows(gds, transistors) if len(row) > 1]
    if not matched:
        return [Violation(NAME, *gds.place(gds.top.bbox()),
                          "no row of two or more fingers in the cell")]

    for row in matched:
        for end, finger in (("first", row[0]), ("last", row[-1])):
            if not finger.is_dummy:
                found.append(Violation(
                    NAME, *gds.place(finger.gate.bbox()),
                    f"the {end} finger of a {len(row)}-finger row is not a dummy "
                    f"({finger.nets_text()})"))
        found += pitch_violations(gds, row)
    return found


# ------------------------------------------------------------------------------
# Dummy beside the outermost active fingers
# ------------------------------------------------------------------------------

def doubled_centre(finger):
    """Twice the gate centre in x, in database units."""
    box = finger.gate.bbox()
    return box.left + box.right


def row_spacings(row):
    """In-unit spacings and spacings across unit gaps of neighbouring active fingers, doubled."""
    inside, between = [], []
    for left, right in zip(row, row[1:]):
        if left.is_dummy or right.is_dummy:
            continue
        spacing = doubled_centre(right) - doubled_centre(left)
        (inside if left.diffusion == right.diffusion else between).append(spacing)
    return inside, between


def mirrored(finger, neighbour, outward):
    """Doubled spacing across a unit gap with the neighbour placed in its unit as the finger is."""
    own, other = finger.diffusion.bbox(), neighbour.diffusion.bbox()
    if outward < 0:
        reach = doubled_centre(finger) - 2 * own.left
        gap = own.left - other.right
    else:
        reach = 2 * own.right - doubled_centre(finger)
        gap = other.left - own.right
    return 2 * reach + 2 * gap


def pitch_violations(gds, row):
    """The dummy gate beside each outermost active finger must sit at the row's gate pitch.

    Within a unit the pitch is the row's in-unit finger spacing. Across a unit
    gap it is the finger's distance to the end of its own diffusion, twice,
    plus the gap, and it must also equal every spacing across a unit gap
    between two active fingers of the row. A row with no such inner gap needs
    its two end spacings across unit gaps to match each other.
    """
    active = [index for index, finger in enumerate(row) if not finger.is_dummy]
    if not active:
        return []
    inside, between = row_spacings(row)

    # A spacing matches when it is off by less than half a grid step, since
    # drawn edges lie on the kit grid and one step off is a real difference.
    step = gds.nm(gds.kit.grid)
    to_um = gds.dbu / 2
    found = []
    across = []
    for end, index, outward in (("first", active[0], -1), ("last", active[-1], 1)):
        if not 0 <= index + outward < len(row):
            continue
        finger, neighbour = row[index], row[index + outward]
        spacing = abs(doubled_centre(finger) - doubled_centre(neighbour))
        if finger.diffusion == neighbour.diffusion:
            if not inside:
                x, y = gds.place(finger.gate.bbox())
                raise CheckError(f"{gds.path}: the row at ({x:.3f}, {y:.3f}) um has no in-unit "
                                 f"spacing between active fingers to compare its {end} dummy with")
            expected = inside
        else:
            expected = [mirrored(finger, neighbour, outward)] + between
            across.append(spacing)
        wrong = [pitch for pitch in expected if abs(spacing - pitch) >= step]
        if wrong:
            found.append(Violation(
                NAME, *gds.place(finger.gate.bbox()),
                f"the dummy gate beside the {end} active finger of a {len(row)}-finger row is "
                f"{spacing * to_um:.3f} um from it, not at the row's gate pitch of "
                f"{wrong[0] * to_um:.3f} um"))

    # ends of a row without an inner unit gap
    if not found and not between and len(across) == 2 and abs(across[0] - across[1]) >= step:
        first, last = row[active[0]], row[active[-1]]
        found.append(Violation(
            NAME, *gds.place(first.gate.bbox() + last.gate.bbox()),
            f"the dummy gates beside the first and last active fingers of a {len(row)}-finger row "
            f"are {across[0] * to_um:.3f} and {across[1] * to_um:.3f} um from them, and a row "
            f"without a unit gap between active fingers needs the two to match"))
    return found
