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
    """Every module of this package that has a deck function, or a decks
    function for a bench of several decks."""
    names = []
    for module in pkgutil.iter_modules(decks.__path__):
        if module.name.startswith("_"):
            continue
        found = importlib.import_module(f"{decks.__name__}.{module.name}")
        if hasattr(found, "deck") or hasattr(found, "decks"):
            names.append(module.name)
    return sorted(names)


def parameters(kit):
    with open(ROOT / "willow" / "sizing" / f"params_{kit}.toml", "rb") as file:
        return tomllib.load(file)


def render(bench, kit, root=ROOT):
    """Each deck of a bench for a kit, by its path."""
    module = importlib.import_module(f"{decks.__name__}.{bench}")
    if hasattr(module, "decks"):
        return {deck_path(bench, kit, root, part): text for part, text in module.decks(kit).items()}
    return {deck_path(bench, kit, root): module.deck(kit, parameters(kit))}


def deck_path(bench, kit, root=ROOT, part=None):
    """benches/BENCH_KIT.sp, or benches/BENCH_KIT_PART.sp for one deck of several."""
    suffix = f"_{part}" if part else ""
    return Path(root) / "benches" / f"{bench}_{kit}{suffix}.sp"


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
            for path, text in render(bench, kit).items():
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
