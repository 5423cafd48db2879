# ------------------------------------------------------------------------------
# willow/build.py
# Builds every primitive's GDS and schematic for a kit
# ------------------------------------------------------------------------------

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import catalog
from .benches import write_primitives_bench
from .kits import get_kit
from .layout.runner import build_cell


def write_cell(primitive, root, probe_dir=None):
    """Write the schematic and GDS of one primitive under root (spice/, gds/, run/)."""
    root = Path(root)
    cell = primitive.layout(Path(probe_dir) if probe_dir else root / "probe")
    if hasattr(primitive, "state"):
        primitive.state(root / "state" / primitive.name)
    spice_text = primitive.spice()
    gds = build_cell(primitive.kit, cell, root / "run" / primitive.name, root / "gds" / f"{primitive.name}.gds")
    primitive.finish_gds(gds)
    spice = root / "spice" / f"{primitive.name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(spice_text)
    return primitive.name


def build_one(kit_name, name, root):
    kit = get_kit(kit_name)
    primitive = next(c for c in catalog.cells(kit) if c.name == name)
    return write_cell(primitive, root)


def build_kit(kit_name, build_dir, jobs, only=None):
    """Build every cell of a kit, or the cells named in only."""
    kit = get_kit(kit_name)
    root = Path(build_dir) / kit.name
    primitives = catalog.cells(kit)
    if only:
        unknown = sorted(set(only) - {c.name for c in primitives})
        if unknown:
            raise SystemExit(f"willow: kit {kit.name} has no cell {', '.join(unknown)}")
        primitives = [c for c in primitives if c.name in only]
    names = [c.name for c in primitives]

    # probe each device once before the parallel runs share the cache
    for primitive in primitives:
        primitive.layout(root / "probe")

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_one, kit.name, name, root) for name in names]
        for future in futures:
            future.result()
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.build")
    parser.add_argument("--kit", action="append", required=True, help="sky130 or sg13g2; repeatable")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cell", action="append", help="build only this cell; repeatable")
    parser.add_argument("--bench-only", action="store_true",
                        help="write benches/primitives_KIT.sp and build no layout")
    args = parser.parse_args(argv)
    for kit_name in args.kit:
        kit = get_kit(kit_name)
        if args.bench_only:
            write_primitives_bench(kit, Path("benches") / f"primitives_{kit.name}.sp")
            continue
        start = time.monotonic()
        names = build_kit(kit.name, args.build, args.jobs, args.cell)
        print(f"willow: built {len(names)} {kit.name} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
