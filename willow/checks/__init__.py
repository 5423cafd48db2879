# ------------------------------------------------------------------------------
# willow/checks/__init__.py
# Registry of the own layout rule checks
# ------------------------------------------------------------------------------

from . import guard_ring, pair_dummies, pocket_ties
from .gds import CheckError, Gds, Violation

# rule name -> function(Gds) returning a list of Violation
RULES = {
    pair_dummies.NAME: pair_dummies.check,
    guard_ring.NAME: guard_ring.check,
    pocket_ties.NAME: pocket_ties.check,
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
