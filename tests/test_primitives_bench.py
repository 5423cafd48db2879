# ------------------------------------------------------------------------------
# tests/test_primitives_bench.py
# The primitives deck measures a known mirror error with the right sign
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from willow import catalog
from willow.benches import primitives_bench
from willow.kits import KitError, get_kit

from conftest import run_deck

ROOT = Path(__file__).resolve().parent.parent
SKY130_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# planted output-device errors, each just past the 1.5 % limit, in both senses,
# one for each simple mirror of the catalogue, degenerated ones included
PLANTED = [1.6, -1.6, 1.6, -1.6, 1.6, -1.6, 1.6, -1.6, 1.6, -1.6]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_deck_is_current(kit_name):
    committed = (ROOT / "benches" / f"primitives_{kit_name}.sp").read_text()
    assert committed == primitives_bench(kit_name)


def test_nokit_deck_is_refused():
    with pytest.raises(KitError):
        primitives_bench("nokit")


def standins(kit, planted):
    """Exact mirrors of repeated unit devices, plus a current at OUT of planted percent.

    The output devices of a degenerated mirror have their sources on S, so a
    bench that left S open would read about -100 %.
    """
    lines = []
    mirrors = catalog.mirrors(kit)
    assert len(mirrors) == len(planted)
    for mirror, error in zip(mirrors, planted):
        model = kit.device(mirror.kind).model
        rail = mirror.rail
        source = "S" if mirror.degenerated else rail
        w = mirror.w / 1000
        l = mirror.l / 1000
        extra = error / 100 * mirror.ratio * catalog.mirror_current_ua(kit, mirror.name)
        fingers = 2 * mirror.units
        lines.append(f".subckt {mirror.name} {' '.join(mirror.ports())}")
        for index in range(fingers):
            lines.append(f"XR{index} IN IN {rail} {rail} {model} w={w} l={l}")
        for index in range(fingers * mirror.ratio):
            lines.append(f"XO{index} OUT IN {source} {rail} {model} w={w} l={l}")
        # the planted current adds to the output current in both polarities
        if mirror.polarity == "n":
            lines.append(f"Iplant OUT {rail} DC {extra:.6f}u")
        else:
            lines.append(f"Iplant {rail} OUT DC {extra:.6f}u")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def mirror_deck(kit):
    return primitives_bench(kit, [mirror.name for mirror in catalog.mirrors(kit)])


def with_models(deck, cells):
    title, rest = deck.split("\n", 1)
    return f"{title}\n.lib {SKY130_LIB} tt\n{cells}{rest}".replace("{vdd}", "1.2")


def test_deck_reads_planted_errors(tmp_path):
    kit = get_kit("sky130")
    code, output = run_deck(tmp_path, with_models(mirror_deck(kit), standins(kit, PLANTED)))
    assert code == 0, output[-2000:]
    values = [float(v) for v in re.findall(r"^mirror_error_pct = (\S+)", output, re.MULTILINE)]
    assert len(values) == len(PLANTED)
    for value, planted in zip(values, PLANTED):
        assert value == pytest.approx(planted, abs=0.02)
    # every planted value lies outside the limit, so a run of these would fail
    assert all(abs(v) > 1.5 for v in values)


def test_degenerated_mirror_with_s_open_fails(tmp_path):
    """The same deck with S of each degenerated mirror on its own node reads far below the limit."""
    kit = get_kit("sky130")
    deck = mirror_deck(kit)
    names = [mirror.name for mirror in catalog.mirrors(kit)]
    opened = []
    for index, mirror in enumerate(catalog.mirrors(kit), start=1):
        if mirror.degenerated:
            line = f"X{index} in{index} out{index} 0 0 {mirror.name}"
            assert line in deck
            deck = deck.replace(line, f"X{index} in{index} out{index} open{index} 0 {mirror.name}\n"
                                      f"Ropen{index} open{index} 0 1e12")
            opened.append(names.index(mirror.name))
    assert len(opened) == 2
    code, output = run_deck(tmp_path, with_models(deck, standins(kit, PLANTED)))
    assert code == 0, output[-2000:]
    values = [float(v) for v in re.findall(r"^mirror_error_pct = (\S+)", output, re.MULTILINE)]
    assert len(values) == len(PLANTED)
    for position in opened:
        assert values[position] < -90


def test_deck_without_a_cell_gives_no_figure(tmp_path):
    kit = get_kit("sky130")
    cells = standins(kit, PLANTED)
    first = catalog.mirrors(kit)[0].name
    cells = re.sub(rf"\.subckt {first} .*?\.ends\n", "", cells, flags=re.DOTALL)
    code, output = run_deck(tmp_path, with_models(mirror_deck(kit), cells))
    assert "mirror_error_pct = " not in output


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError):
        primitives_bench("sky130", ["nocell"])
