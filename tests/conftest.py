# ------------------------------------------------------------------------------
# tests/conftest.py
# Shared fixtures
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from willow.build import write_cell

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def probe_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("probe")


def files_under(folder):
    return sorted(p.relative_to(folder) for p in Path(folder).rglob("*") if p.is_file())


def attempt(factory, root, probe_dir):
    """Build a primitive from factory into root; the error must leave root empty."""
    with pytest.raises(ValueError) as error:
        write_cell(factory(), root, probe_dir)
    assert files_under(root) == []
    return str(error.value)


PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SG13G2_INIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def run_deck(folder, body, kit_name="sky130"):
    """Run a whole deck, models included, with ngspice in folder; return exit code and output."""
    folder = Path(folder)
    deck = folder / "deck.sp"
    deck.write_text(body)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    if kit_name == "sg13g2":
        (folder / ".spiceinit").write_text(SG13G2_INIT.read_text())
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=folder, timeout=300, stdin=subprocess.DEVNULL, env=env)
    return result.returncode, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

MISS_PREFIX = "willow:miss:"


def listed_misses(path=ROOT / "signoff" / "pending"):
    """Test key -> reason of every willow:miss row but the pattern row."""
    misses = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(MISS_PREFIX):
            continue
        key, _, reason = line[len(MISS_PREFIX):].partition(" ")
        if key != "*":
            misses[key] = reason.strip()
    return misses


def test_key(item):
    return f"{item.module.__name__}.{item.name}"


def pytest_collection_modifyitems(config, items):
    # A listed miss still runs; it must fail, and a pass fails the run so the row is removed.
    misses = listed_misses()
    for item in items:
        reason = misses.get(test_key(item))
        if reason is not None:
            item.add_marker(pytest.mark.xfail(reason=reason, strict=True))
