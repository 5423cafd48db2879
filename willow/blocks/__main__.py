# ------------------------------------------------------------------------------
# willow/blocks/__main__.py
# Render the conveyor schematics into build/
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ..kits import get_kit
from .conveyor import BlockError, Conveyor, load_params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.blocks")
    parser.add_argument("--kit", action="append", required=True, help="sky130 or sg13g2; repeatable")
    parser.add_argument("--build", default="build")
    parser.add_argument("--params", help="parameter file in place of willow/sizing/params_KIT.toml")
    args = parser.parse_args(argv)
    for kit_name in args.kit:
        kit = get_kit(kit_name)
        try:
            conveyor = Conveyor(kit, load_params(kit, args.params) if args.params else None)
        except BlockError as exc:
            raise SystemExit(f"willow: {exc}") from exc
        path = conveyor.write(Path(args.build) / kit.name / "spice")
        print(f"willow: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
