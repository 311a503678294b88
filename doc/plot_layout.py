#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
USAGE = "usage: python3 doc/plot_layout.py FLOW_RUN_FOLDER (build/runs/flow/spec/flow/tt)"
GDS = Path("orfs/results/asap7/orx8/base/6_final.gds")
OUTPUT = ROOT / "doc" / "layout_rx_digital.png"
# kit GDS layer numbers (datatype 0) of the routing layers, lowest first
ROUTING = (("M2", 20, "tab:blue"), ("M3", 30, "tab:orange"), ("M4", 40, "tab:green"),
           ("M5", 50, "tab:red"), ("M6", 60, "tab:purple"), ("M7", 70, "tab:brown"))


def shapes(layout, top, number):
    """Every polygon of one layer, flattened, in um."""
    index = layout.find_layer(number, 0)
    if index is None:
        return []
    polygons = []
    for item in top.begin_shapes_rec(index).each():
        polygon = item.shape().polygon.transformed(item.trans())
        polygons.append([(point.x * layout.dbu, point.y * layout.dbu)
                         for point in polygon.each_point_hull()])
    return polygons


def main(arguments):
    if len(arguments) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    gds = folder / GDS
    if not gds.is_file():
        print(f"plot_layout: {gds} is missing", file=sys.stderr)
        return 1
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()

    parts = folder.resolve().parts
    run = parts[parts.index("spec") - 1] if "spec" in parts else folder.name
    figure, axes = plt.subplots(figsize=(5.8, 6.0), dpi=85)
    for name, number, colour in ROUTING:
        polygons = shapes(layout, top, number)
        if not polygons:
            print(f"plot_layout: no {name} shapes in {gds}", file=sys.stderr)
            return 1
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=0.55, label=f"{name} ({len(polygons)})"))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=6, fontsize=7,
                frameon=False, handlelength=1)
    axes.set_title(f"rx_digital after detailed routing, {box.width():.1f} x {box.height():.1f} um\n"
                   f"routed logic, run {run} (flow/run.sh, ORFS asap7)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
