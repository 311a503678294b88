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


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/plot_eye.py LANE_RUN_FOLDER")
    folder = Path(sys.argv[1])
    eye = json.loads((folder / "eye.json").read_text())
    data = waves.read_wrdata(folder / eye["waveforms"], [eye["la_p"], eye["la_n"]])
    t = data["time"]
    vdiff = (data[eye["la_p"]] - data[eye["la_n"]]) * 1e3
    unit = eye["unit_interval"]
    centres = np.array(eye["bit_times"])

    # two unit intervals around each compared bit centre
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-unit, unit, 201)
    for centre in centres:
        axes.plot(offsets / unit, np.interp(centre + offsets, t, vdiff), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    half = eye["height_mv"] / 2
    axes.plot([0, 0], [-half, half], color="tab:red", linewidth=1.5,
              label=f"height {eye['height_mv']:.0f} mV, width {eye['width_ui']:.2f} UI")
    axes.set_xlabel("time from the bit centre (UI)")
    axes.set_ylabel("la_p - la_n (mV)")
    axes.set_title(f"Sampler input, {len(centres)} compared bits, {eye['corner']}")
    axes.set_xlim(-1, 1)
    top = 1.3 * float(np.max(np.abs(vdiff[(t > centres[0] - unit) & (t < centres[-1] + unit)])))
    axes.set_ylim(-top, top)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper center", fontsize=8)
    figure.tight_layout()
    output = ROOT / "doc" / f"eye_{eye['corner']}.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main()
