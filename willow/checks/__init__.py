# ------------------------------------------------------------------------------
# willow/checks/__init__.py
# Registry of the own layout rule checks
# ------------------------------------------------------------------------------

from . import guard_ring, pair_dummies, pocket_ties, sg13g2_rules
from .gds import CheckError, Gds, Violation


def measured(function):
    """A rule that measures a GDS file by path, reported as violations."""
    def check(gds):
        if gds.kit.name != "sg13g2":
            raise CheckError(f"rule {function.__name__} is an SG13G2 rule, not one of {gds.kit.name}")
        return [Violation(found.rule, found.x, found.y,
                          f"{found.value:.3f} um" + (f"; {found.detail}" if found.detail else ""))
                for found in function(gds.path)]
    return check

# rule name -> function(Gds) returning a list of Violation
RULES = {
    pair_dummies.NAME: pair_dummies.check,
    guard_ring.NAME: guard_ring.check,
    pocket_ties.NAME: pocket_ties.check,
    "sg13g2_lu_b": measured(sg13g2_rules.lu_b),
    "sg13g2_wide_metal": measured(sg13g2_rules.wide_metal),
}


def run_rule(rule, kit, path):
    """Violations of one rule in one GDS file; CheckError when it cannot be judged."""
    if rule not in RULES:
        raise CheckError(f"unknown rule {rule!r}; known rules are {', '.join(sorted(RULES))}")
    gds = Gds(path, kit)
    found = RULES[rule](gds)
    if not isinstance(found, list) or not all(isinstance(v, Violation) for v in found):
        raise CheckError(f"rule {rule} returned {type(found).__name__}, not a list of violations")
    return found
