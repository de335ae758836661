#!/usr/bin/env python3
"""Picture of a drawn layout in the kit's layer colours, for the docs (made by `make layout-image`)."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1000)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds))
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.png), arguments.width, arguments.height)
    print(f"wrote {arguments.png} ({arguments.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
