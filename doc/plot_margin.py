#!/usr/bin/env python3
import importlib.util
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, params as model_params  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402

CORNERS = ("tt", "ss", "ff")
OUTPUT = ROOT / "doc" / "margin.png"
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
BER_AXIS = (1e-20, 1.0)


# PHASE MARGIN

def _crossing(phases, logs, inside, outside, goal):
    """Phase between two neighbouring samples where log10 BER reaches goal."""
    share = (goal - logs[inside]) / (logs[outside] - logs[inside])
    return float(phases[inside] + share * (phases[outside] - phases[inside]))


def phase_margin(curve, target=budget.TARGET_BER):
    """Edges (UI) where the BER rises through target either side of its lowest point.

    log10 BER is interpolated between samples. An edge that stays below target to the end of
    the scan is put at the end and flagged open. A curve whose lowest BER is above target has
    no edges and a width of 0.
    """
    phases = np.asarray(curve.phases, float)
    ber = np.asarray(curve.ber, float)
    if phases.ndim != 1 or phases.shape != ber.shape or phases.size < 3:
        raise ValueError("a bathtub needs matching phase and BER lists of at least 3 points")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(ber))):
        raise ValueError("a bathtub holds a value that is not finite")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("bathtub phases must rise")
    if np.any(ber <= 0) or np.any(ber > 1):
        raise ValueError("a BER must lie in (0, 1]")
    if not 0 < target < 1:
        raise ValueError(f"target BER must lie in (0, 1), got {target!r}")

    best = int(np.argmin(ber))
    if ber[best] > target:
        return {"left_ui": None, "right_ui": None, "width_ui": 0.0, "best_ui": float(phases[best]),
                "open_left": False, "open_right": False}
    logs, goal = np.log10(ber), math.log10(target)
    above = np.flatnonzero(ber > target)
    before, after = above[above < best], above[above > best]
    left = _crossing(phases, logs, before[-1] + 1, before[-1], goal) if before.size else phases[0]
    right = _crossing(phases, logs, after[0] - 1, after[0], goal) if after.size else phases[-1]
    return {"left_ui": float(left), "right_ui": float(right), "width_ui": float(right - left),
            "best_ui": float(phases[best]), "open_left": not before.size,
            "open_right": not after.size}


# CURVES

def bench_assumptions():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assumed = module.ASSUMED
    return {"noise_in_arms": assumed["noise_in_arms"], "random_ui": assumed["rj_ui"],
            "offset_v": assumed["sampler_offset_v"] + assumed["la_offset_v"]}


def bathtubs(corner, assumed):
    """Bathtubs at a corner with the set's own noise and offsets, and with the assumed ones."""
    params = model_params.load(ROOT / "tests" / "cases" / f"model_params_{corner}.json")
    if params.corner != corner:
        raise ValueError(f"model_params_{corner}.json holds corner {params.corner!r}")
    if params.decision_noise is None or params.la_offset is None:
        raise ValueError(f"model_params_{corner}.json carries no decision_noise or la_offset; "
                         "tb/write_params.py writes a set that has them")
    frontend = FrontEnd(params)
    measured = budget.ber_curve(params, frontend, random_ui=assumed["random_ui"])
    assumed_curve = budget.ber_curve(params, frontend, **assumed)
    return params, {"measured": measured, "assumed": assumed_curve}


# PLOT

def plot(curves, assumed, output=OUTPUT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(6.6, 4), dpi=100, sharey=True)
    titles = {"measured": "noise and offsets of each set",
              "assumed": f"{assumed['noise_in_arms'] * 1e6:g} uA rms noise, "
                         f"{assumed['offset_v'] * 1e3:g} mV offset"}
    for axes, kind in zip(panels, ("measured", "assumed")):
        for corner, (params, pair) in curves.items():
            curve = pair[kind]
            margin = phase_margin(curve)
            label = f"{corner}: {margin['width_ui']:.2f} UI"
            if kind == "measured":
                label += (f" ({curve.assumptions['noise_in_arms'] * 1e6:.2f} uA, "
                          f"{curve.assumptions['offset_v'] * 1e3:.1f} mV)")
            axes.semilogy(curve.phases, curve.ber, color=COLOURS[corner], linewidth=1.2,
                          label=label)
            if margin["width_ui"] > 0:
                axes.plot([margin["left_ui"], margin["right_ui"]], [budget.TARGET_BER] * 2, "|",
                          color=COLOURS[corner], markersize=9)
        axes.axhline(budget.TARGET_BER, color="black", linestyle="--", linewidth=0.8)
        axes.set_title(titles[kind], fontsize=9)
        axes.set_xlim(-0.5, 0.5)
        axes.set_ylim(*BER_AXIS)
        axes.grid(True, which="major", linewidth=0.3)
        axes.legend(fontsize=7, loc="upper center", title="width at 1e-12", title_fontsize=7)
        axes.tick_params(labelsize=8)
    panels[0].set_ylabel("BER estimate")
    figure.supxlabel("sampling phase from the eye centre (UI)", fontsize=9, y=0.12)
    figure.suptitle("Bathtub from the model, PRBS31 at 50 uA pp, "
                    f"{assumed['random_ui']:g} UI rms random jitter", fontsize=10)
    caption = ("model/budget.py ber_curve on tests/cases/model_params_{tt,ss,ff}.json, each from "
               "signoff sim blocks --corner C (schematic).\nOffsets are taken at the worse sign. "
               "Left panel: decision noise (LA to 40 GHz and sampler),\nsampler and LA residual "
               "offsets at |mean| + 3 sigma of the set's seeds.")
    figure.text(0.01, 0.01, caption, fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.11, 1, 1))
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)
    return output


def main():
    assumed = bench_assumptions()
    curves = {corner: bathtubs(corner, assumed) for corner in CORNERS}
    print(plot(curves, assumed).relative_to(ROOT))
    for corner, (params, pair) in curves.items():
        for kind, curve in pair.items():
            margin = phase_margin(curve)
            edges = "closed" if margin["width_ui"] == 0 else \
                f"{margin['left_ui']:+.3f} to {margin['right_ui']:+.3f} UI"
            print(f"{corner} {kind}: width {margin['width_ui']:.3f} UI at 1e-12, {edges}, "
                  f"lowest {curve.ber.min():.2g} at {margin['best_ui']:+.3f} UI, "
                  f"noise {curve.assumptions['noise_in_arms'] * 1e6:.3g} uA rms, "
                  f"offset {curve.assumptions['offset_v'] * 1e3:.3g} mV, "
                  f"set {params.raw.get('generated_by', params.source)}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"CPU {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"plot_margin: {error}")
