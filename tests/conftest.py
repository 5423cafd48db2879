# ------------------------------------------------------------------------------
# tests/conftest.py
# Shared fixtures
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def probe_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("probe")


def files_under(folder):
    return sorted(p.relative_to(folder) for p in Path(folder).rglob("*") if p.is_file())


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
