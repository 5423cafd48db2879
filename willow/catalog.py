# ------------------------------------------------------------------------------
# willow/catalog.py
# Primitive cells built and signed off on each kit
# ------------------------------------------------------------------------------

from .kits import get_kit
from .primitives.cascode_mirror import CascodeMirror
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import GuardRing
from .primitives.level_shifter import LevelShifter
from .primitives.mim_array import MimArray
from .primitives.mirror import Mirror
from .primitives.resistor_array import ResistorArray


# Mirror sizes: name, polarity, finger width, length, ratio, reference units,
# and the input current of the primitives bench (uA).
MIRRORS = [
    ("mirror_n_w2_l1_x1",   "n", 2000, 1000, 1, 1, 10),
    ("mirror_n_w4_l2_x2",   "n", 4000, 2000, 2, 1, 10),
    ("mirror_n_w1_l0p5_x4", "n", 1000,  500, 4, 2, 10),
    ("mirror_p_w2_l1_x1",   "p", 2000, 1000, 1, 1, 5),
    ("mirror_p_w4_l2_x2",   "p", 4000, 2000, 2, 1, 5),
    ("mirror_p_w1_l0p5_x4", "p", 1000,  500, 4, 2, 5),
]

# Each kit also gets its smallest mirror, cascode mirror, pair and level
# shifter, at the smallest finger width and length that the row layout is used for.
MIN_MIRRORS = [
    ("mirror_n_min_x2", "n", 2, 1, 5),
    ("mirror_p_min_x2", "p", 2, 1, 2),
]

# Degenerated mirrors, as MIRRORS: the output units' sources are on port S, for
# the resistor of a beta multiplier.
DEGENERATED_MIRRORS = [
    ("mirror_n_w2_l1_x4_degenerated", "n", 2000, 1000, 4, 1, 5),
    ("mirror_n_w1_l2_x8_degenerated", "n", 1000, 2000, 8, 1, 2),
]

# Cascode mirror sizes of each kit: name, polarity, finger width, mirror
# length, cascode length, ratio, reference units, the input current of the
# primitives bench (uA) and the bench's cascode bias offset from V(IN) (mV).
# Sizes differ by kit because each must leave a bias window (see
# willow.benches): the SG13G2 NMOS has one only at its shortest lengths, the
# SG13G2 PMOS only with a short cascode over a long mirror device.
CASCODES = {
    "sky130": [
        ("cascode_n_w2_l1_x1",         "n", 2000, 1000, 1000, 1, 1, 10, 400),
        ("cascode_n_w4_l2_x2",         "n", 4000, 2000, 2000, 2, 1, 10, 380),
        ("cascode_n_w1_l0p5_x4",       "n", 1000,  500,  500, 4, 2, 10, 385),
        ("cascode_p_w2_l1_c0p5_x1",    "p", 2000, 1000,  500, 1, 1, 1, 105),
        ("cascode_p_w4_l2_c0p5_x2",    "p", 4000, 2000,  500, 2, 1, 1, 30),
        ("cascode_p_w1_l0p5_c0p35_x4", "p", 1000,  500,  350, 4, 2, 2, 135),
    ],
    "sg13g2": [
        ("cascode_n_w1_l0p13_x1",      "n", 1000,  130,  130, 1, 1, 40, 295),
        ("cascode_n_w1_l0p18_x2",      "n", 1000,  180,  180, 2, 1, 40, 275),
        ("cascode_n_w0p5_l0p13_x4",    "n",  500,  130,  130, 4, 2, 40, 300),
        ("cascode_p_w2_l1_c0p5_x1",    "p", 2000, 1000,  500, 1, 1, 10, 255),
        ("cascode_p_w4_l2_c0p5_x2",    "p", 4000, 2000,  500, 2, 1, 20, 255),
        ("cascode_p_w1_l0p5_c0p13_x4", "p", 1000,  500,  130, 4, 2, 40, 270),
    ],
}

MIN_CASCODES = {
    "sky130": [
        ("cascode_n_min_x2", "n", 2, 1, 5, 365),
        ("cascode_p_min_x2", "p", 2, 1, 1, 250),
    ],
    "sg13g2": [
        ("cascode_n_min_x2", "n", 2, 1, 10, 285),
        ("cascode_p_min_x2", "p", 2, 1, 5, 270),
    ],
}

# Pair sizes: name, finger width, length, units per side.
PAIRS = [
    ("pair_w2_l1_u2",   2000, 1000, 2),
    ("pair_w4_l1_u4",   4000, 1000, 4),
    ("pair_w1_l2_u2",   1000, 2000, 2),
]

# NMOS pairs, as PAIRS; the smallest takes the kit's smallest NMOS.
NMOS_PAIRS = [
    ("pair_n_w2_l1_u2", 2000, 1000, 2),
    ("pair_n_w4_l2_u4", 4000, 2000, 4),
]

# Guard rings: name, kind, outer width and height (nm).
RINGS = [
    ("ring_p_10x10",   "p",   10000, 10000),
    ("ring_p_16x8",    "p",   16000,  8000),
    ("ring_p_24x12",   "p",   24000, 12000),
    ("ring_n_10x10",   "n",   10000, 10000),
    ("ring_n_16x8",    "n",   16000,  8000),
    ("ring_n_24x12",   "n",   24000, 12000),
    ("ring_dnw_16x16", "dnw", 16000, 16000),
    ("ring_dnw_20x16", "dnw", 20000, 16000),
    ("ring_dnw_28x20", "dnw", 28000, 20000),
]

# Guard rings around a device of another size: name, kind, outer width and
# height (nm), device width and length (nm). Each outer size is the smallest
# whole micrometre that holds the device on both kits.
SIZED_RINGS = [
    ("ring_n_w0p42_l20", "n", 27000,  7000,   420, 20000),
    ("ring_p_w10_l1",    "p",  7000, 17000, 10000,  1000),
    ("ring_p_w1_l8",     "p", 14000,  8000,  1000,  8000),
]

# Level shifters: name, follower finger width, length, units per follower,
# follower current (uA), sink finger width and length. The smallest size takes
# the kit's smallest follower device.
SHIFTERS = [
    ("shifter_w4_l1_u2",   4000, 1000, 2, 3, 2000, 2000),
    ("shifter_w2_l2_u4",   2000, 2000, 4, 3, 2000, 2000),
    ("shifter_w1_l0p5_u2", 1000,  500, 2, 3, 2000, 2000),
]

# Resistor arrays: name, arrangement, unit length (nm), unit count. The unit
# width is the kit resistor's smallest.
RESISTORS = [
    ("res_s_l10_x8", "series",   10000, 8),
    ("res_s_l4_x4",  "series",    4000, 4),
    ("res_p_l2_x4",  "parallel",  2000, 4),
    ("res_p_l5_x2",  "parallel",  5000, 2),
]

# MiM arrays: name, unit width and length (nm), units of sections A and B,
# units per row.
MIMS = [
    ("mim_w10_a4b4", 10000, 10000, (4, 4), 2),
    ("mim_w5_a2b4",   5000,  5000, (2, 4), 2),
    ("mim_w15_a2b2", 15000, 15000, (2, 2), 1),
]


def mirror_rows(kit):
    """MIRRORS, MIN_MIRRORS and DEGENERATED_MIRRORS as MIRRORS, each with its degenerated flag."""
    kit = get_kit(kit)
    rows = [row + (False,) for row in MIRRORS]
    for name, polarity, ratio, units, current in MIN_MIRRORS:
        device = kit.device("nmos" if polarity == "n" else "pmos")
        rows.append((name, polarity, device.min_w, device.min_l, ratio, units, current, False))
    rows += [row + (True,) for row in DEGENERATED_MIRRORS]
    return rows


def mirrors(kit):
    kit = get_kit(kit)
    return [Mirror(kit, name, polarity, w, l, ratio, units, degenerated=degenerated)
            for name, polarity, w, l, ratio, units, _, degenerated in mirror_rows(kit)]


def cascode_rows(kit):
    """CASCODES and MIN_CASCODES ordered as mirror_rows, then cascode length and offset."""
    kit = get_kit(kit)
    rows = [(name, polarity, w, l, ratio, units, current, cascode_l, offset)
            for name, polarity, w, l, cascode_l, ratio, units, current, offset in CASCODES[kit.name]]
    for name, polarity, ratio, units, current, offset in MIN_CASCODES[kit.name]:
        device = kit.device("nmos" if polarity == "n" else "pmos")
        rows.append((name, polarity, device.min_w, device.min_l, ratio, units, current,
                     device.min_l, offset))
    return rows


def cascodes(kit):
    kit = get_kit(kit)
    return [CascodeMirror(kit, name, polarity, w, l, ratio, units, cascode_l)
            for name, polarity, w, l, ratio, units, _, cascode_l, _ in cascode_rows(kit)]


def mirror_current_ua(kit, name):
    """Bench input current of a simple or cascode mirror."""
    for row in mirror_rows(kit) + cascode_rows(kit):
        if row[0] == name:
            return row[6]
    raise KeyError(name)


def cascode_offset_mv(kit, name):
    """Bench cascode bias of a cascode mirror: VB - V(IN) for NMOS, V(IN) - VB for PMOS."""
    for row in cascode_rows(kit):
        if row[0] == name:
            return row[8]
    raise KeyError(name)


def shifters(kit):
    kit = get_kit(kit)
    nmos = kit.device("nmos")
    rows = list(SHIFTERS) + [("shifter_min_u2", nmos.min_w, nmos.min_l, 2, 3, 2000, 2000)]
    return [LevelShifter(kit, *row) for row in rows]


def resistors(kit):
    kit = get_kit(kit)
    w = kit.device("resistor").min_w
    arrays = [ResistorArray(kit, name, arrangement, w, l, count)
              for name, arrangement, l, count in RESISTORS]
    for array in arrays:
        array.companions = tuple((w, l) for _, _, l, _ in RESISTORS)
    return arrays


def mims(kit):
    kit = get_kit(kit)
    return [MimArray(kit, name, w, l, counts, columns) for name, w, l, counts, columns in MIMS]


def cells(kit):
    kit = get_kit(kit)
    out = mirrors(kit) + cascodes(kit)
    out += [DiffPair(kit, name, w, l, units) for name, w, l, units in PAIRS]
    pmos = kit.device("pmos")
    out.append(DiffPair(kit, "pair_min_u2", pmos.min_w, pmos.min_l, 2))
    out += [DiffPair(kit, name, w, l, units, polarity="n") for name, w, l, units in NMOS_PAIRS]
    nmos = kit.device("nmos")
    out.append(DiffPair(kit, "pair_n_min_u2", nmos.min_w, nmos.min_l, 2, polarity="n"))
    out += [GuardRing(kit, name, kind, width, height) for name, kind, width, height in RINGS
            if kind != "dnw" or kit.has_dnwell]
    out += [GuardRing(kit, name, kind, width, height, w, l)
            for name, kind, width, height, w, l in SIZED_RINGS]
    out += shifters(kit)
    out += resistors(kit)
    out += mims(kit)
    return out


# Own layout rules and the primitive classes and kits they apply to (None: every
# class or every kit). Classes are named, so that a primitive is picked up as
# soon as the catalog lists it.
RULE_CELLS = {
    "pair_dummies": (("Mirror", "DiffPair", "CascodeMirror", "LevelShifter"), None),
    "guard_ring": (("Mirror", "DiffPair", "GuardRing", "CascodeMirror", "LevelShifter"), None),
    "pocket_ties": (("LevelShifter",), ("sky130",)),
    "sg13g2_lu_b": (None, ("sg13g2",)),
    "sg13g2_wide_metal": (None, ("sg13g2",)),
}


def rules_for(primitive):
    """Names of the own layout rules run on a primitive's GDS."""
    kind = type(primitive).__name__
    return [rule for rule, (classes, kits) in RULE_CELLS.items()
            if (classes is None or kind in classes) and (kits is None or primitive.kit.name in kits)]


# The same rules on the blocks that are laid out, whose rows are the primitives'
BLOCK_RULES = ("pair_dummies", "guard_ring", "sg13g2_lu_b", "sg13g2_wide_metal")


def block_rules(kit):
    """(block, rule) of every laid-out block of a kit."""
    from .blocks.layout import LAYOUT_KITS, TOP
    if kit.name not in LAYOUT_KITS:
        return []
    return [(TOP, rule) for rule in BLOCK_RULES
            if RULE_CELLS[rule][1] is None or kit.name in RULE_CELLS[rule][1]]
