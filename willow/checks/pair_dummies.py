# ------------------------------------------------------------------------------
# willow/checks/pair_dummies.py
# Every matched transistor row ends in dummies
# ------------------------------------------------------------------------------

from .gds import Violation, rows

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
    return found
