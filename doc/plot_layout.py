#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
USAGE = "usage: $PYTHON_EXE doc/plot_layout.py FLOW_RUN_FOLDER (build/runs/flow/spec/flow/tt)"
GDS = Path("orfs/results/asap7/orx8/base/6_final.gds")
PIXELS = 720


def main(arguments):
    if len(arguments) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    gds = Path(arguments[0]) / GDS
    layers = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, layers):
        if not path.is_file():
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    out = ROOT / "doc" / "layout_rx_digital.png"
    view.save_image(str(out), PIXELS, PIXELS)
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
