# ------------------------------------------------------------------------------
# tests/test_pending.py
# Every listed miss names a test that exists
# ------------------------------------------------------------------------------

import subprocess
import sys

from conftest import ROOT, listed_misses


def test_listed_misses_name_collected_tests():
    result = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    keys = set()
    for line in result.stdout.splitlines():
        path, separator, name = line.partition("::")
        if separator:
            keys.add(f"{path.rsplit('/', 1)[-1].removesuffix('.py')}.{name}")
    missing = sorted(set(listed_misses()) - keys)
    assert not missing, f"listed misses with no test: {missing}"


def test_miss_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("willow:miss:*  the pattern row\n"
                       "willow:miss:test_a.test_b[x-y]  it fails because\n"
                       "other:row  not a miss\n")
    assert listed_misses(pending) == {"test_a.test_b[x-y]": "it fails because"}
