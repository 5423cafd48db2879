# ------------------------------------------------------------------------------
# willow/sizing/__main__.py
# Write the parameter files from the design choices
# ------------------------------------------------------------------------------

import argparse
import sys

from ..kits import get_kit
from .design import FOLDER, DesignError, load_choices, params_text, size
from .sweep import SweepError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.sizing")
    parser.add_argument("--kit", action="append", required=True, help="sky130 or sg13g2; repeatable")
    parser.add_argument("--choices", help="design-choice file in place of willow/sizing/choices_KIT.toml")
    parser.add_argument("--out", help="parameter file to write in place of willow/sizing/params_KIT.toml")
    args = parser.parse_args(argv)
    for name in args.kit:
        kit = get_kit(name)
        try:
            params = size(kit, load_choices(kit, args.choices))
        except (DesignError, SweepError) as exc:
            raise SystemExit(f"willow: {exc}") from exc
        path = args.out or FOLDER / f"params_{kit.name}.toml"
        with open(path, "w") as handle:
            handle.write(params_text(kit, params))
        print(f"willow: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
