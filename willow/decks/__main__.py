# ------------------------------------------------------------------------------
# willow/decks/__main__.py
# Writes every generated bench deck into benches/
# ------------------------------------------------------------------------------

import argparse
import importlib
import pkgutil
import sys
import tomllib
from pathlib import Path

from .. import decks

ROOT = Path(__file__).resolve().parents[2]
KITS = ("sky130", "sg13g2")


def bench_names():
    """Every module of this package that has a deck function."""
    names = []
    for module in pkgutil.iter_modules(decks.__path__):
        if module.name.startswith("_"):
            continue
        if hasattr(importlib.import_module(f"{decks.__name__}.{module.name}"), "deck"):
            names.append(module.name)
    return sorted(names)


def parameters(kit):
    with open(ROOT / "willow" / "sizing" / f"params_{kit}.toml", "rb") as file:
        return tomllib.load(file)


def render(bench, kit):
    module = importlib.import_module(f"{decks.__name__}.{bench}")
    return module.deck(kit, parameters(kit))


def deck_path(bench, kit, root=ROOT):
    return Path(root) / "benches" / f"{bench}_{kit}.sp"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.decks", description="write the bench decks")
    parser.add_argument("--kit", action="append", choices=KITS, help="a kit (default: both)")
    parser.add_argument("--bench", action="append", help="a bench module (default: all)")
    parser.add_argument("--check", action="store_true", help="report stale decks and write nothing")
    args = parser.parse_args(argv)
    known = bench_names()
    benches = args.bench or known
    unknown = [name for name in benches if name not in known]
    if unknown:
        parser.error(f"no deck module {', '.join(unknown)}; known: {', '.join(known)}")

    stale = []
    for bench in benches:
        for kit in args.kit or KITS:
            path = deck_path(bench, kit)
            text = render(bench, kit)
            if args.check:
                if not path.is_file() or path.read_text() != text:
                    stale.append(path)
            else:
                path.write_text(text)
                print(f"wrote {path.relative_to(ROOT)}")
    for path in stale:
        print(f"stale: {path.relative_to(ROOT)}", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
