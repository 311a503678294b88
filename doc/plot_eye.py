#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from orx8 import waves  # noqa: E402

COLOURS = ("tab:blue", "tab:orange")
USAGE = ("usage: python3 doc/plot_eye.py LANE_RUN_FOLDER [DOUBLED_WIRE_RUN_FOLDER]\n"
         "One folder gives doc/eye_CORNER.png. Two folders of one corner, at wire_scale 1 and 2,\n"
         "give doc/eye_CORNER_wire_x2.png on shared axes.")


def read_eye(folder):
    folder = Path(folder)
    eye = json.loads((folder / "eye.json").read_text())
    data = waves.read_wrdata(folder / eye["waveforms"], [eye["la_p"], eye["la_n"]])
    eye["t"] = data["time"]
    eye["vdiff_mv"] = (data[eye["la_p"]] - data[eye["la_n"]]) * 1e3
    eye["centres"] = np.array(eye["bit_times"])
    # signoff sim writes a bench's runs under OUT/spec/BENCH/CONDITION, and OUT names the run
    parts = folder.resolve().parts
    eye["run"] = parts[parts.index("spec") - 1] if "spec" in parts else folder.name
    return eye


def trace_eye(axes, eye, colour, offset, label):
    """Two unit intervals around each compared bit centre, and the inner height at the centre."""
    unit = eye["unit_interval"]
    offsets = np.linspace(-unit, unit, 201)
    for centre in eye["centres"]:
        axes.plot(offsets / unit, np.interp(centre + offsets, eye["t"], eye["vdiff_mv"]),
                  color=colour, linewidth=0.5, alpha=0.35)
    half = eye["height_mv"] / 2
    axes.plot([offset, offset], [-half, half], color=colour, linewidth=2,
              label=f"{label}: height {eye['height_mv']:.0f} mV, width {eye['width_ui']:.2f} UI")
    window = (eye["t"] > eye["centres"][0] - unit) & (eye["t"] < eye["centres"][-1] + unit)
    return float(np.max(np.abs(eye["vdiff_mv"][window])))


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit(USAGE)
    eyes = [read_eye(folder) for folder in arguments]
    corners = {eye["corner"] for eye in eyes}
    if len(corners) != 1:
        sys.exit(f"the runs are from different corners: {', '.join(sorted(corners))}")
    corner = corners.pop()
    if len(eyes) == 2 and [eye.get("wire_scale") for eye in eyes] != [1.0, 2.0]:
        sys.exit("the two runs must be at wire_scale 1 and 2, in that order")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    top = 0.0
    for index, eye in enumerate(eyes):
        label = f"wire_scale {eye['wire_scale']:g}" if len(eyes) == 2 else "inner eye"
        top = max(top, trace_eye(axes, eye, COLOURS[index], 0.02 * index, label))
    bits = len(eyes[0]["centres"])
    axes.set_xlabel("time from the bit centre (UI)")
    axes.set_ylabel("la_p - la_n (mV)")
    runs = ", ".join(eye["run"] for eye in eyes)
    axes.set_title(f"Sampler input, {bits} compared bits, {corner}\nschematic, runs {runs}",
                   fontsize=10)
    axes.set_xlim(-1, 1)
    axes.set_ylim(-1.3 * top, 1.3 * top)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper center", fontsize=8)
    figure.tight_layout()
    suffix = "_wire_x2" if len(eyes) == 2 else ""
    output = ROOT / "doc" / f"eye_{corner}{suffix}.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main(sys.argv[1:])
