#!/usr/bin/env python3
"""The front end at ten times the bench's light: 500 uA pp of PRBS7 on a 420 uA mean.

The photodiode, channel, TIA with its DC-cancellation loop, S2D and LA drive the four
samplers, clocked at 4 GHz from the bench through inverter drivers, as in frontend_linear.
The run starts from the operating point at the 420 uA mean, where the DC-cancellation loop
sinks the excess at the TIA input, and the eye is read at the sampler input over the last
127 of 160 bits. The slow nodes are printed at the first compared bit beside their values at
the start, to show how far the data moves them; they gate nothing.
"""
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from orx8 import blocks, lane, measure, spice, step  # noqa: E402
from orx8 import frontend_linear as linear  # noqa: E402
from orx8.frontend_linear import FrontEndLinearError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("frontend_linear", ROOT / "benches" / "frontend_linear.py")
frontend_linear = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(frontend_linear)

# Ten times the bench's light, 42 uA mean and 50 uA pp; ORX8_LIGHT_SCALE sets another multiple
# for the input-range sweep (make input-range), never for the rows.
SCALE_VARIABLE = "ORX8_LIGHT_SCALE"
SCALE = 10.0
SETTLED_NODES = {"oc_p": "v(xla.oc_p)", "oc_n": "v(xla.oc_n)", "ref": "v(xs2d.ref)",
                 "dc": "v(xdc.g)"}


def light_scale(text):
    """The multiple of the bench's light, 10 unless ORX8_LIGHT_SCALE says otherwise."""
    if text is None or text == "":
        return SCALE
    try:
        value = float(text)
    except ValueError as error:
        raise FrontEndLinearError(f"{SCALE_VARIABLE} is not a number: {text!r}") from error
    if not (0 < value <= 20):
        raise FrontEndLinearError(f"{SCALE_VARIABLE} must lie in (0, 20], got {value!r}")
    return value


def main():
    scale = light_scale(os.environ.get(SCALE_VARIABLE))
    bench = frontend_linear.Bench(mean=scale * lane.I_MEAN, swing=scale * lane.I_PP)
    small = blocks.small_signal(bench.header, bench.netlist, bench.workdir / "small_signal")

    latency = bench.latency()
    clock = bench.clocks(small["voltages"])
    if clock["phase_error"] > linear.QUADRATURE_LIMIT:
        raise FrontEndLinearError(f"the clocks are {clock['phase_error']:.3f} of a period off "
                                  "their quadrature places")
    start = lane.data_start(clock["last_edge"], clock["period"], latency,
                            frontend_linear.DATA_FROM)
    sent, t, named, centres = bench.main_run(start, latency)

    window = slice(lane.FIRST_COMPARED, lane.LANE_BITS)
    at_sampler = centres[window] + latency
    vdiff = named["la_p"] - named["la_n"]
    opening = measure.eye(t, vdiff, at_sampler, np.array(sent)[window], lane.UNIT_INTERVAL)
    figures = {"overload_eye_mv": opening["height"] * 1e3,
               "overload_eye_ui": opening["width"],
               "light_scale": scale,
               "latency_ps": latency * 1e12}
    for name in SETTLED_NODES:
        start_v = float(named[name][0])
        first_v = float(measure.sample(t, named[name], [at_sampler[0]])[0])
        figures[f"{name}_start_v"] = start_v
        figures[f"{name}_moved_mv"] = (first_v - start_v) * 1e3
    figures["cpu_s"] = frontend_linear.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    step.report(bench.step)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FrontEndLinearError, blocks.BlocksError, spice.SimulationError, lane.LaneError,
            ValueError, OSError) as error:
        print(f"frontend_overload: {error}", file=sys.stderr)
        sys.exit(1)
