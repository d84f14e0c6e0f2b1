#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/latrec_cal.gds"
OUT = ROOT / "doc/plots/latrec_cal_layout.png"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--height", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell so that it keeps its aspect ratio.
    box = view.active_cellview().cell.dbbox()
    width = round(args.height * box.width() / box.height())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), width, args.height)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
