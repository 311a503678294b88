#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from orx8 import dco  # noqa: E402

# Reduction: one code-stepped transient. It holds both fine ends of the coarse codes from the
# last segment wholly above 4.4 GHz to the first wholly below 3.6 GHz, with 2.5 % of room for
# the expected period (the gap check), the two extreme codes for the range, 8 neighbouring fine
# codes (20 to 27) at the coarse code nearest 4.4 GHz, where the fine step is largest because
# it grows as f squared, and the four proportional loads switched one at a time near 4 GHz
# between base points. Coarse codes outside that band are run only at their extremes, and the
# other fine codes are not run.
#
# The fine bank is a thermometer of equal units, so its steps are regular. A 24-code sweep
# (20 to 43) at tt gave steps of 2.24 MHz mean with a 0.11 MHz spread and a lag-one
# correlation of -0.5, which is the noise of each point and not an irregular unit. Eight codes
# hold the top of that sweep for a third of its time.
BAND = (3.6e9, 4.4e9)
GAP_MARGIN = 0.025  # error of the expected period at the corners
# The law takes doubled wire loads as one period factor, but they lengthen the period by 20 % at
# code 0 and 8 % at code 32, so the gap check takes more room there rather than a further run.
WIRE_GAP_MARGIN = 0.03  # more room a unit of wire_scale above 1
SWEEP_FINE = range(20, 28)
PROPORTIONAL = (("up_a", (1, 0, 0, 0), 1), ("dn_a", (0, 1, 0, 0), -1),
                ("up_b", (0, 0, 1, 0), 1), ("dn_b", (0, 0, 0, 1), -1))
CORNER_PERIOD = {"tt": 1.0, "ss": 1.19, "ff": 0.895}  # period against tt, from the corner runs
WINDOW_MARGIN = 1.08  # room in each slot for a period longer than expected
LEVEL = 0.5


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"dco bench: {name} is not set")
    return value


def nearest_coarse(target_hz, scale):
    costs = [abs(dco.expected_period(coarse, 32, scale) - 1 / target_hz) for coarse in range(64)]
    return int(np.argmin(costs))


def gap_codes(scale, margin=GAP_MARGIN):
    """Coarse codes from the last segment wholly above BAND to the first wholly below it."""
    def frequency(coarse, fine):
        return 1 / dco.expected_period(coarse, fine, scale)

    codes = range(dco.COARSE_UNITS + 1)
    first = max([c for c in codes if frequency(c, 0) > BAND[1] * (1 + margin)], default=0)
    last = min([c for c in codes if frequency(c, dco.FINE_UNITS) < BAND[0] * (1 - margin)],
               default=dco.COARSE_UNITS)
    return list(range(first, last + 1))


def segment_points(codes, settle=0.2):
    """Both fine ends of each coarse code. A point after a jump of more than one code settles longer."""
    points = []
    for index, coarse in enumerate(codes):
        first = 3 if index == 0 or coarse != codes[index - 1] + 1 else settle
        points += [dco.Point(coarse, 0, settle=first), dco.Point(coarse, dco.FINE_UNITS, settle=settle)]
    return points


def extend_gaps(gaps, pairs, count=2):
    """The count coarse codes to add beyond each band edge that the measured segments stop short of."""
    codes = [point.coarse for point in gaps[::2]]
    extra = []
    if not pairs[0][1] > BAND[1]:
        extra += range(max(codes[0] - count, 0), codes[0])
    if not pairs[-1][0] < BAND[0]:
        extra += range(codes[-1] + 1, min(codes[-1] + 1 + count, dco.COARSE_UNITS + 1))
    return extra


def schedule(scale, margin=GAP_MARGIN):
    # The sweep runs first and settles over the start, because its steps are the smallest
    # figure. Mid and the proportional loads follow it, then the extremes and the gap check.
    # Jumps across many codes move the bank plates, so the points after them settle longer.
    sweep_coarse = nearest_coarse(BAND[1], scale)
    sweep = [dco.Point(sweep_coarse, fine, periods=3) for fine in SWEEP_FINE]
    extremes = [dco.Point(0, 0, periods=2, settle=5),
                dco.Point(dco.COARSE_UNITS, dco.FINE_UNITS, periods=2, settle=3)]
    gaps = segment_points(gap_codes(scale, margin))
    mid = dco.Point(32, 32, periods=2, label="mid")
    base_coarse = nearest_coarse(4e9, scale)
    proportional = [dco.Point(base_coarse, 32, periods=2, settle=6, label="base")]
    for name, lanes, _ in PROPORTIONAL:
        proportional += [dco.Point(base_coarse, 32, lanes, periods=2, label=name),
                         dco.Point(base_coarse, 32, periods=2, label="base")]
    return extremes, gaps, sweep, mid, proportional


def main():
    corner = setting("SIGNOFF_CORNER")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    workdir = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    setting("SIGNOFF_TEMP")
    wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
    scale = CORNER_PERIOD.get(corner, 1.2) * (1 + 0.12 * (wire_scale - 1))

    margin = GAP_MARGIN + WIRE_GAP_MARGIN * max(wire_scale - 1, 0)
    extremes, gaps, sweep, mid, proportional = schedule(scale, margin)
    points = sweep + [mid] + proportional + extremes + gaps
    probes = ("v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "i(vdda)")
    found, data, cpu = dco.run_points("dco", header, netlist, workdir, points,
                                      scale * WINDOW_MARGIN, probes)
    frequency = dict(zip(map(id, points), found))

    # RANGE AND FINE STEP
    # When the measured segments stop short of a band edge, the next codes run in a further
    # transient, and the band must be covered after that.
    pairs = [(frequency[id(low)], frequency[id(high)]) for high, low in zip(gaps[::2], gaps[1::2])]
    # Each further transient runs twice as many codes, for a corner far from the period law,
    # so five of them reach every code.
    for attempt in range(5):
        extra = extend_gaps(gaps, pairs, 2 << attempt)
        if not extra:
            break
        more = segment_points(extra)
        more_found, _, more_cpu = dco.run_points(f"dco_gaps{attempt}", header, netlist, workdir,
                                                 more, scale * WINDOW_MARGIN)
        cpu += more_cpu
        frequency.update(zip(map(id, more), more_found))
        gaps = sorted(gaps + more, key=lambda point: (point.coarse, point.fine))
        pairs = [(frequency[id(low)], frequency[id(high)]) for high, low in zip(gaps[::2], gaps[1::2])]
    dco.check_cover(pairs, *BAND)
    gap = dco.largest_gap(pairs, *BAND)
    sweep_frequencies = [frequency[id(point)] for point in sweep]
    fine = dco.largest_step(sweep_frequencies)
    figures = {
        "f_min_ghz": min(found) / 1e9,
        "f_max_ghz": max(found) / 1e9,
        "f_mid_code_ghz": frequency[id(mid)] / 1e9,
        "fine_step_mhz": max(fine, gap) / 1e6,
        "fine_sweep_step_mhz": fine / 1e6,
        "coarse_gap_mhz": gap / 1e6,
        "fine_sweep_coarse": sweep[0].coarse,
        "gap_check_coarse_low": gaps[0].coarse,
        "gap_check_coarse_high": gaps[-1].coarse,
        "fine_sweep_low_ghz": min(sweep_frequencies) / 1e9,
        "fine_sweep_high_ghz": max(sweep_frequencies) / 1e9,
    }

    # PROPORTIONAL STEPS
    steps = {}
    for index, (name, _, direction) in enumerate(PROPORTIONAL):
        before, stepped, after = proportional[2 * index: 2 * index + 3]
        steps[name] = dco.signed_step(frequency[id(before)], frequency[id(stepped)],
                                      frequency[id(after)], direction)
    figures["prop_step_mhz"] = min(steps.values()) / 1e6
    figures["prop_step_max_mhz"] = max(steps.values()) / 1e6
    for name, value in steps.items():
        figures[f"prop_{name}_mhz"] = value / 1e6
    figures["prop_base_ghz"] = frequency[id(proportional[0])] / 1e9
    figures["prop_base_coarse"] = proportional[0].coarse

    # CLOCKS AND POWER AT THE BASE POINT
    base = proportional[-1]
    t = data["time"]
    clocks = [data[f"v(clk{phase})"] for phase in (0, 90, 180, 270)]
    level = LEVEL * vdd
    figures["quadrature_error_ps"] = 1e12 * dco.quadrature_error(t, clocks, level, base.measured, base.stop)
    figures["clk0_rise_20_80_ps"] = 1e12 * dco.edge_time(t, clocks[0], 0.2 * vdd, 0.8 * vdd, "rise",
                                                         base.measured, base.stop)
    figures["clk0_fall_80_20_ps"] = 1e12 * dco.edge_time(t, clocks[0], 0.2 * vdd, 0.8 * vdd, "fall",
                                                         base.measured, base.stop)
    inside = (t >= base.measured) & (t <= base.stop)
    current = -np.trapezoid(data["i(vdda)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    if not current > 0:
        raise SystemExit("dco bench: the dco supply delivers no power")
    figures["dco_power_mw"] = 1e3 * vdd * current
    figures["simulated_ns"] = 1e9 * points[-1].stop
    figures["cpu_seconds"] = cpu

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
