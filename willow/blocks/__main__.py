# ------------------------------------------------------------------------------
# willow/blocks/__main__.py
# Conveyor schematics and layouts into build/
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ..kits import get_kit
from .conveyor import BlockError, Conveyor, load_params
from .layout import LAYOUT_KITS, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.blocks")
    parser.add_argument("--kit", action="append", required=True, help="sky130 or sg13g2; repeatable")
    parser.add_argument("--build", default="build")
    parser.add_argument("--params", help="parameter file in place of willow/sizing/params_KIT.toml")
    parser.add_argument("--layout", action="store_true",
                        help="draw ccii_top into build/KIT/gds for the kits that have its layout")
    args = parser.parse_args(argv)
    for kit_name in args.kit:
        kit = get_kit(kit_name)
        try:
            params = load_params(kit, args.params) if args.params else None
            if args.layout:
                if kit.name not in LAYOUT_KITS:
                    print(f"willow: ccii_top has no layout on {kit.name} yet")
                    continue
                path, drawn = build(kit, Path(args.build) / kit.name, params)
                print(f"willow: wrote {path}, {drawn.width / 1000:.1f} x {drawn.height / 1000:.1f} um")
                continue
            conveyor = Conveyor(kit, params)
        except BlockError as exc:
            raise SystemExit(f"willow: {exc}") from exc
        path = conveyor.write(Path(args.build) / kit.name / "spice")
        print(f"willow: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
