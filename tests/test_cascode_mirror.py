# ------------------------------------------------------------------------------
# tests/test_cascode_mirror.py
# Cascode mirror generator, bench part and bias window
# ------------------------------------------------------------------------------

import re

import pytest

from willow import catalog
from willow.benches import mirror_part, primitives_bench
from willow.kits import get_kit
from willow.primitives.cascode_mirror import CascodeMirror

from conftest import PDK_ROOT, attempt, run_deck

KITS = ["sky130", "sg13g2"]
SKY130_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"


# ------------------------------------------------------------------------------
# Refused parameters
# ------------------------------------------------------------------------------

def test_nokit_is_refused(tmp_path, probe_dir):
    message = attempt(lambda: CascodeMirror("nokit", "c", "n", 2000, 1000, 1), tmp_path, probe_dir)
    assert "unknown kit 'nokit'" in message


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_sizes_below_the_minimum_are_refused(kit_name, polarity, tmp_path, probe_dir):
    kit = get_kit(kit_name)
    device = kit.device("nmos" if polarity == "n" else "pmos")
    w, l = device.min_w, device.min_l
    message = attempt(lambda: CascodeMirror(kit, "c", polarity, w - kit.grid, 1000, 1), tmp_path, probe_dir)
    assert "below" in message and "w =" in message
    message = attempt(lambda: CascodeMirror(kit, "c", polarity, 2000, l - kit.grid, 1), tmp_path, probe_dir)
    assert "below" in message and "l =" in message
    message = attempt(lambda: CascodeMirror(kit, "c", polarity, 2000, 1000, 1, cascode_l=l - kit.grid),
                      tmp_path, probe_dir)
    assert "below" in message and "l =" in message
    at_minimum = CascodeMirror(kit, "c", polarity, w, l, 1)
    assert f"w={kit.spice_length(w)} l={kit.spice_length(l)}" in at_minimum.spice()


@pytest.mark.parametrize("ratio, units", [(0, 1), (1, 0), (-1, 1), (1.5, 1)])
def test_counts_below_one_are_refused(ratio, units, tmp_path, probe_dir):
    attempt(lambda: CascodeMirror("sky130", "c", "n", 2000, 1000, ratio, units), tmp_path, probe_dir)


def test_bad_polarity_is_refused(tmp_path, probe_dir):
    attempt(lambda: CascodeMirror("sky130", "c", "x", 2000, 1000, 1), tmp_path, probe_dir)


# ------------------------------------------------------------------------------
# Ports and unit pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_template_ports_equal_layout_labels(kit_name, probe_dir):
    for cascode in catalog.cascodes(kit_name):
        subckt = re.search(r"^\.subckt (\S+) (.*)$", cascode.spice(), re.MULTILINE)
        assert subckt and subckt.group(1) == cascode.name
        script = cascode.layout(probe_dir).script()
        labelled = re.findall(r"^label (\S+) ", script, re.MULTILINE)
        assert labelled == subckt.group(2).split() == ["IN", "OUT", "VB", cascode.rail], cascode.name


def test_unit_pattern():
    cascode = CascodeMirror("sky130", "c", "n", 1000, 500, 4, units=2)
    assert cascode.roles() == ["dummy"] + ["out"] * 4 + ["ref"] * 2 + ["out"] * 4 + ["dummy"]
    odd = CascodeMirror("sky130", "c", "p", 1000, 500, 3)
    assert odd.roles() == ["dummy", "out", "ref", "out", "out", "dummy"]


def test_rows_and_template_agree():
    """Both rows repeat the pattern; each schematic finger has the nets of its layout unit."""
    cascode = CascodeMirror("sky130", "c", "n", 2000, 1000, 2, cascode_l=500)
    mirror_row, cascode_row = cascode.rows()
    assert (mirror_row.l, cascode_row.l) == (1000, 500)
    assert mirror_row.w == cascode_row.w == 2000
    devices = re.findall(r"^XM\d+ (\S+) (\S+) (\S+) (\S+) \S+ w=(\S+) l=(\S+)$", cascode.spice(), re.MULTILINE)
    assert len(devices) == 2 * 2 * len(cascode.roles())
    expected = []
    for row, length in ((mirror_row, "1"), (cascode_row, "0.5")):
        for unit in row.units:
            outer, middle, _ = unit.strips
            expected += [(middle, unit.gate, outer, "VSS", "2", length)] * 2
    assert devices == expected
    assert [u.gate for u in cascode_row.units] == ["VSS", "VB", "VB", "VB", "VSS"]
    assert [u.strips[1] for u in cascode_row.units] == ["VSS", "OUT", "IN", "OUT", "VSS"]
    assert [u.strips[1] for u in mirror_row.units] == ["VSS", "MID_OUT", "MID_REF", "MID_OUT", "VSS"]


def test_catalog_sizes():
    for kit_name in KITS:
        for polarity in "np":
            rows = [row for row in catalog.cascode_rows(kit_name)
                    if row[1] == polarity and "_min_" not in row[0]]
            assert len(rows) >= 3
            assert len({row[2] for row in rows}) > 1    # W
            assert len({row[3] for row in rows}) > 1    # L
            assert len({row[4] for row in rows}) > 1    # N
    with pytest.raises(KeyError):
        catalog.cascode_offset_mv("sky130", "mirror_n_w2_l1_x1")


# ------------------------------------------------------------------------------
# Bench part on stand-in cells
# ------------------------------------------------------------------------------

# planted output errors (percent): just past each limit and just inside it
PLANTED = [1.55, -1.55, 1.45, -1.45, 1.55, -1.55, 1.45, -1.45]


def standins(kit, planted):
    """Exact cascode mirrors of repeated fingers, plus a current at OUT of planted percent."""
    lines = []
    for cascode, error in zip(catalog.cascodes(kit), planted):
        model = kit.device(cascode.kind).model
        rail = cascode.rail
        w, l, cascode_l = cascode.w / 1000, cascode.l / 1000, cascode.cascode_l / 1000
        extra = error / 100 * cascode.ratio * catalog.mirror_current_ua(kit, cascode.name)
        fingers = 2 * cascode.units
        lines.append(f".subckt {cascode.name} IN OUT VB {rail}")
        for index in range(fingers):
            lines.append(f"XR{index} A IN {rail} {rail} {model} w={w} l={l}")
            lines.append(f"XRC{index} IN VB A {rail} {model} w={w} l={cascode_l}")
        for index in range(fingers * cascode.ratio):
            lines.append(f"XO{index} B IN {rail} {rail} {model} w={w} l={l}")
            lines.append(f"XOC{index} OUT VB B {rail} {model} w={w} l={cascode_l}")
        # the planted current adds to the output current in both polarities
        if cascode.polarity == "n":
            lines.append(f"Iplant OUT {rail} DC {extra:.6f}u")
        else:
            lines.append(f"Iplant {rail} OUT DC {extra:.6f}u")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def cascode_deck(kit):
    return primitives_bench(kit, [cascode.name for cascode in catalog.cascodes(kit)])


def with_models(deck, cells):
    title, rest = deck.split("\n", 1)
    return f"{title}\n.lib {SKY130_LIB} tt\n{cells}{rest}".replace("{vdd}", "1.2")


def test_deck_reads_planted_errors(tmp_path):
    kit = get_kit("sky130")
    code, output = run_deck(tmp_path, with_models(cascode_deck(kit), standins(kit, PLANTED)))
    assert code == 0, output[-2000:]
    values = [float(v) for v in re.findall(r"^mirror_error_pct = (\S+)", output, re.MULTILINE)]
    assert len(values) == len(PLANTED)
    for value, planted in zip(values, PLANTED):
        assert value == pytest.approx(planted, abs=0.02)
    assert [abs(v) > 1.5 for v in values] == [abs(p) > 1.5 for p in PLANTED]


def test_deck_without_a_cell_gives_no_figure(tmp_path):
    kit = get_kit("sky130")
    first = catalog.cascodes(kit)[0].name
    cells = re.sub(rf"\.subckt {first} .*?\.ends\n", "", standins(kit, PLANTED), flags=re.DOTALL)
    code, output = run_deck(tmp_path, with_models(cascode_deck(kit), cells))
    assert "mirror_error_pct = " not in output


def test_bench_bias_sense():
    """VB lies above V(IN) for NMOS and below it for PMOS, by the catalogue's offset."""
    for cascode in catalog.cascodes("sky130"):
        offset = catalog.cascode_offset_mv("sky130", cascode.name) / 1000
        lines = mirror_part("sky130", cascode, 7).lines
        source = next(line for line in lines if line.startswith("Vb7 "))
        plus, minus, value = source.split()[1:]
        assert float(value) == pytest.approx(offset)
        # a voltage source's value is V(plus) - V(minus)
        assert (plus, minus) == (("vb7", "follow7") if cascode.polarity == "n" else ("follow7", "vb7"))


# ------------------------------------------------------------------------------
# Saturation at the bench's cascode bias (schematic, tt, 27 C)
# ------------------------------------------------------------------------------

SATURATION_CASES = [
    ("sky130", "cascode_n_w2_l1_x1"),
    ("sky130", "cascode_p_min_x2"),
    ("sg13g2", "cascode_n_w1_l0p13_x1"),
    ("sg13g2", "cascode_p_min_x2"),
]


def instance(kit, cascode, finger):
    model = kit.device(cascode.kind).model
    if kit.name == "sky130":
        return f"@m.x1.xm{finger}.m{model}"
    return f"@n.x1.xm{finger}.n{model}"


def saturation_deck(kit, cascode, sweep):
    """The cell's bench part at tt, 27 C: an operating point, or the offset swept."""
    key = "vdsat" if kit.name == "sky130" else "vdss"
    roles = cascode.roles()
    count = 2 * len(roles)
    fingers = [f + 1 for f in range(count) if roles[f // 2] != "dummy"]
    fingers += [count + f for f in fingers]
    names = {f: instance(kit, cascode, f) for f in fingers}
    models = (f".lib {SKY130_LIB} tt" if kit.name == "sky130" else ".lib cornerMOSlv.lib mos_tt")
    lines = ["* saturation at the bench bias", models, ".temp 27", "Vdd vdd 0 1.2",
             cascode.spice()] + mirror_part(kit, cascode, 1).lines
    saves = [f"{names[f]}[{quantity}]" for f in fingers for quantity in ("vds", key, "vgs")]
    lines += [".control", "save " + " ".join(saves)]
    if sweep:
        lines += ["dc Vb1 0 0.8 0.005", "wrdata sweep.txt " + " ".join(saves)]
    else:
        lines += ["op"] + [f"print {s}" for s in saves]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", fingers, names, key


@pytest.mark.parametrize("kit_name, name", SATURATION_CASES)
def test_devices_saturated_at_bench_bias(kit_name, name, tmp_path):
    kit = get_kit(kit_name)
    cascode = next(c for c in catalog.cascodes(kit) if c.name == name)
    offset = catalog.cascode_offset_mv(kit, name) / 1000

    # operating point at the bench's offset
    deck, fingers, names, key = saturation_deck(kit, cascode, sweep=False)
    code, output = run_deck(tmp_path, deck, kit_name)
    assert code == 0, output[-2000:]
    value = {}
    for finger in fingers:
        for quantity in ("vds", key, "vgs"):
            label = re.escape(f"{names[finger]}[{quantity}]".lower())
            found = re.search(rf"^{label} = (\S+)", output, re.MULTILINE | re.IGNORECASE)
            assert found, f"{names[finger]}[{quantity}] not printed"
            value[finger, quantity] = abs(float(found.group(1)))
    for finger in fingers:
        assert value[finger, "vds"] > value[finger, key], f"finger {finger} of {name} is not saturated"

    # estimated window: with the body effect taken as VGS3 - VGS1 = slope * VDS1,
    # VDS1 = offset / (1 + slope) and VDS3 = VGS1 - offset / (1 + slope)
    mirror, upper_finger = fingers[0], fingers[len(fingers) // 2]
    slope = (value[upper_finger, "vgs"] - value[mirror, "vgs"]) / value[mirror, "vds"]
    low = value[mirror, key] * (1 + slope)
    high = (value[mirror, "vgs"] - value[upper_finger, key]) * (1 + slope)
    assert low < offset < high

    # the window found by sweeping the offset agrees with the estimate
    deck, fingers, names, key = saturation_deck(kit, cascode, sweep=True)
    code, output = run_deck(tmp_path, deck, kit_name)
    assert code == 0, output[-2000:]
    rows = [[float(v) for v in line.split()] for line in (tmp_path / "sweep.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("I", "i"))]
    inside = []
    for row in rows:
        numbers = [abs(v) for v in row[1::2]]
        margins = [numbers[3 * k] - numbers[3 * k + 1] for k in range(len(fingers))]
        if min(margins) > 0:
            inside.append(row[0])
    assert inside, f"{name}: no offset saturates every finger"
    print(f"{name}: estimate {low:.3f} to {high:.3f} V, sweep {min(inside):.3f} to {max(inside):.3f} V")
    assert min(inside) == pytest.approx(low, abs=0.03)
    assert max(inside) == pytest.approx(high, abs=0.03)


# ------------------------------------------------------------------------------
# Saturation at the fast, hot corners (schematic, bench bias, 125 C)
# ------------------------------------------------------------------------------

FAST_HOT = ["ff", "fs"]
CORNER_RUNS = {}


def corner_margins(kit_name, corner, folder):
    """Least |VDS| - VDSAT over the used fingers of every cascode cell, one run per corner."""
    if (kit_name, corner) in CORNER_RUNS:
        return CORNER_RUNS[kit_name, corner]
    kit = get_kit(kit_name)
    key = "vdsat" if kit.name == "sky130" else "vdss"
    models = (f".lib {SKY130_LIB} {corner}" if kit.name == "sky130" else f".lib cornerMOSlv.lib mos_{corner}")
    lines = ["* cascode saturation at a fast, hot corner", models, ".temp 125", "Vdd vdd 0 1.1"]
    saves = {}
    for index, cascode in enumerate(catalog.cascodes(kit), start=1):
        lines += [cascode.spice()] + mirror_part(kit, cascode, index).lines
        roles = cascode.roles()
        count = 2 * len(roles)
        fingers = [f + 1 for f in range(count) if roles[f // 2] != "dummy"]
        fingers += [count + f for f in fingers]
        prefix = "m" if kit.name == "sky130" else "n"
        model = kit.device(cascode.kind).model
        saves[cascode.name] = [f"@{prefix}.x{index}.xm{f}.{prefix}{model}" for f in fingers]
    wanted = [f"{name}[{quantity}]" for names in saves.values() for name in names for quantity in ("vds", key)]
    lines += [".control", "save " + " ".join(wanted), "op"] + [f"print {w}" for w in wanted]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    code, output = run_deck(folder, "\n".join(lines) + "\n", kit_name)
    assert code == 0, output[-2000:]

    def read(name):
        found = re.search(rf"^{re.escape(name.lower())} = (\S+)", output, re.MULTILINE | re.IGNORECASE)
        assert found, f"{name} not printed"
        return abs(float(found.group(1)))

    margins = {cell: min(read(f"{n}[vds]") - read(f"{n}[{key}]") for n in names)
               for cell, names in saves.items()}
    CORNER_RUNS[kit_name, corner] = margins
    return margins


@pytest.mark.parametrize("kit_name, name", [(kit, cascode.name) for kit in KITS
                                            for cascode in catalog.cascodes(kit)])
def test_saturated_at_fast_hot_corners(kit_name, name, tmp_path_factory):
    for corner in FAST_HOT:
        folder = tmp_path_factory.mktemp(f"{kit_name}_{corner}")
        margin = corner_margins(kit_name, corner, folder)[name]
        assert margin > 0, f"{name} at {corner}, 125 C: a finger is {-margin * 1000:.0f} mV out of saturation"
