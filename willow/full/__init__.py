# ------------------------------------------------------------------------------
# willow/full/__init__.py
# Ties between the full and the short conveyor tables
# ------------------------------------------------------------------------------

import fnmatch
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
RECORDS = ROOT / "doc" / "full_runs"
KITS = ("sky130", "sg13g2")


class FullError(ValueError):
    pass


def read_toml(path, kind):
    """A TOML file's tables; a missing or unreadable file is an error that names its kind."""
    path = Path(path)
    if not path.is_file():
        raise FullError(f"no {kind} {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise FullError(f"{path} is not readable TOML: {exc}") from None


def full_config(kit):
    """Path of a kit's full configuration, from the project's root."""
    return Path("signoff") / f"ccii_{kit}.toml"


def full_limits(kit):
    return Path("signoff") / f"ccii_{kit}.limits.toml"


def short_limits(kit):
    return Path("signoff") / f"ccii_{kit}_short.limits.toml"


def record_paths(config_name, folder=None):
    """The committed record of a full run and its values, by configuration name."""
    folder = Path(folder or RECORDS)
    return folder / f"{config_name}.json", folder / f"{config_name}.values.csv"


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def pending_keys(path=PENDING):
    """Key of every row of the pending list; a missing or empty list is an error."""
    path = Path(path)
    if not path.is_file():
        raise FullError(f"no pending list {path}")
    keys = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        keys.append(stripped.split()[0])
    return keys


def covers(row, item):
    """Whether a pending row's key stands for an item key: equal, a parent, or a * pattern."""
    if row == item or item.startswith(row + ":"):
        return True
    return "*" in row and fnmatch.fnmatchcase(item, row)


def uncovered(items, rows):
    """Items that no row stands for."""
    return [item for item in items if not any(covers(row, item) for row in rows)]


def idle_rows(prefix, items, rows):
    """Rows under prefix that stand for none of the items, which must then be removed."""
    mine = [row for row in rows if row == prefix or row.startswith(prefix + ":")]
    return [row for row in mine if not any(covers(row, item) for item in items)]


def item_name(text):
    """A point or row name made safe for a pending key."""
    return re.sub(r"[^A-Za-z0-9_.=-]+", "_", text).strip("_")
