# ------------------------------------------------------------------------------
# willow/blocks/picture.py
# A PNG view of a built layout
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path


def render(gds, png, width=1600, height=600):
    """Draw every layer of the GDS, all levels of hierarchy, fitted into width x height pixels."""
    import klayout.lay as lay
    gds, png = Path(gds), Path(png)
    if not gds.exists():
        raise FileNotFoundError(f"no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m willow.blocks.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    try:
        path = render(args.gds, args.png, args.width, args.height)
    except (OSError, RuntimeError) as exc:
        print(f"willow: {exc}", file=sys.stderr)
        return 1
    print(f"willow: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
