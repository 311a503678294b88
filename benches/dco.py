#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from orx8 import dco  # noqa: E402
from orx8 import step as stepping  # noqa: E402
from orx8.blocks import JUMP_UNITS, PLATE_SETTLE  # noqa: E402

# Reduction: two code-stepped transients. The first runs the two extreme codes for the range
# and code 32/32, and the period law is bent through these three (the anchors), so the codes of
# the second land where intended at any corner, crossing or wire load. The second holds 8
# neighbouring fine codes (20 to 27) at the coarse code nearest 4.4 GHz, where the fine step is
# largest because it grows as f squared, the four proportional loads switched one at a time at
# the code nearest 4 GHz between two base points, and both fine ends of the coarse codes from
# the last segment wholly above 4.4 GHz to the first wholly below 3.6 GHz, with 0.8 % of room
# for the estimate (the gap check). Coarse codes outside that band are run only at their
# extremes, and the other fine codes are not run. The proportional loads and the gap check are
# read on the eight ring taps, whose edges come about every eighth of a period, so one period
# and a fifth holds a whole period of some tap.
#
# The fine bank is a thermometer of equal units, so its steps are regular. A 24-code sweep
# (20 to 43) at tt gave steps of 2.24 MHz mean with a 0.11 MHz spread and a lag-one
# correlation of -0.5, which is the noise of each point and not an irregular unit. Eight codes
# hold the top of that sweep for a third of its time. That noise is the same on every tap and
# changes with any shift of the code edges, so the anchors and the sweep keep their timing:
# a sweep moved by a few picoseconds reads its largest step up to 5 % away.
BAND = (3.6e9, 4.4e9)
BASE_HZ = 4e9
# Room for the anchored estimate's error at the band edges, which was up to 0.84 % (ss) at tt,
# ss, ff and two crossings, each with both wire loads. A larger error leaves a band edge short,
# and further codes then run in another transient.
GAP_MARGIN = 0.008
SWEEP_FINE = range(20, 28)
PROPORTIONAL = (("up_a", (1, 0, 0, 0), 1), ("dn_a", (0, 1, 0, 0), -1),
                ("up_b", (0, 0, 1, 0), 1), ("dn_b", (0, 0, 0, 1), -1))
ANCHOR_CODES = ((0, 0), (32, 32), (dco.COARSE_UNITS, dco.FINE_UNITS))
# The corner's name only lays out the anchors' transient. The model's blocks bench reads it too.
CORNER_PERIOD = {"tt": 1.0, "ss": 1.19, "ff": 0.895}  # period against tt, from the corner runs
WINDOW_MARGIN = 1.08  # room in each anchor slot for a period longer than the corner's law
ANCHORED_MARGIN = 1.04  # room in each later slot for the anchored estimate's error
LEVEL = 0.5
GAP_JUMP_SETTLE = 1.5  # periods, after a jump across coarse codes
# Every part's figures moved at a 2 ps step, and those of the anchors, the sweep and the
# proportional loads at 1.5 ps too: code 0/0 up to 3.7 MHz low, the fine step up to 19 % high,
# the proportional steps up to 6 % and the quadrature error up to 23 % off, and the gap check's
# segment ends up to 3.4 MHz and their overlaps up to 7 %. So every deck keeps 1 ps.
MAXIMUM_STEP = 1e-12


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"dco bench: {name} is not set")
    return value


def nearest_coarse(target_hz, period):
    costs = [abs(period(coarse, 32) - 1 / target_hz) for coarse in range(dco.COARSE_UNITS + 1)]
    return int(np.argmin(costs))


def nearest_fine(target_hz, period, coarse):
    costs = [abs(period(coarse, fine) - 1 / target_hz) for fine in range(dco.FINE_UNITS + 1)]
    return int(np.argmin(costs))


def gap_codes(period, margin=GAP_MARGIN):
    """Coarse codes from the last segment wholly above BAND to the first wholly below it."""
    def frequency(coarse, fine):
        return 1 / period(coarse, fine)

    codes = range(dco.COARSE_UNITS + 1)
    first = max([c for c in codes if frequency(c, 0) > BAND[1] * (1 + margin)], default=0)
    last = min([c for c in codes if frequency(c, dco.FINE_UNITS) < BAND[0] * (1 - margin)],
               default=dco.COARSE_UNITS)
    return list(range(first, last + 1))


def segment_points(codes, layout=None, previous=None, settle=0.2):
    """Both fine ends of each coarse code, one period each on the eight taps. A point after a
    jump of more than one code settles longer, and one after a jump that switches more than
    JUMP_UNITS coarse units off waits PLATE_SETTLE for the plates of those units.

    layout is the period function the points are laid out with, and previous the coarse code
    that runs before the first point.
    """
    points = []
    before = previous
    for coarse in codes:
        first = settle if before is not None and coarse == before + 1 else GAP_JUMP_SETTLE
        if before is not None and before - coarse > JUMP_UNITS:
            if layout is None:
                raise ValueError("a jump that switches coarse units off needs the layout's period")
            first = max(first, PLATE_SETTLE / layout(coarse, 0))
        points += [dco.Point(coarse, 0, settle=first, room=dco.TAP_ROOM),
                   dco.Point(coarse, dco.FINE_UNITS, settle=settle, room=dco.TAP_ROOM)]
        before = coarse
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


def anchor_points():
    # Jumps across many codes move the bank plates, so the points after them settle longer.
    return [dco.Point(coarse, fine, periods=2, settle=5 if index == 0 else 3)
            for index, (coarse, fine) in enumerate(ANCHOR_CODES)]


def schedule(period, margin=GAP_MARGIN):
    """The gap check, the sweep and the proportional loads, to be laid out at ANCHORED_MARGIN
    of the period estimate."""
    def layout(coarse, fine):
        return ANCHORED_MARGIN * period(coarse, fine)

    # The sweep runs first and settles over the start, because its steps are the smallest
    # figure. The proportional loads follow it, then the gap check, whose first code lies 5 to
    # 8 coarse units below the proportional base.
    sweep_coarse = nearest_coarse(BAND[1], period)
    sweep = [dco.Point(sweep_coarse, fine, periods=3) for fine in SWEEP_FINE]
    base_coarse = nearest_coarse(BASE_HZ, period)
    base_fine = nearest_fine(BASE_HZ, period, base_coarse)
    room = dco.TAP_ROOM
    proportional = [dco.Point(base_coarse, base_fine, periods=2, settle=6, label="base", room=room)]
    proportional += [dco.Point(base_coarse, base_fine, lanes, periods=2, label=name, room=room)
                     for name, lanes, _ in PROPORTIONAL]
    proportional.append(dco.Point(base_coarse, base_fine, periods=2, label="base", room=room))
    gaps = segment_points(gap_codes(period, margin), layout, base_coarse)
    return gaps, sweep, proportional


def proportional_steps(proportional, frequency):
    """Signed step of each lane's load from the straight line through the bases before and after
    the loads, taken at the middle of each window. frequency maps id(point) to Hz."""
    if len(proportional) != len(PROPORTIONAL) + 2:
        raise ValueError("the schedule must hold a base, each lane's load and a base")
    values = [frequency[id(point)] for point in proportional]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError("frequencies must be finite and positive")
    middles = [(point.measured + point.stop) / 2 for point in proportional]
    if not all(later > earlier for earlier, later in zip(middles, middles[1:])):
        raise ValueError("the windows must follow each other")
    bases = np.interp(middles[1:-1], [middles[0], middles[-1]], [values[0], values[-1]])
    return {name: float(direction * (value - base))
            for (name, _, direction), value, base in zip(PROPORTIONAL, values[1:-1], bases)}


def main():
    corner = setting("SIGNOFF_CORNER")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    workdir = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    setting("SIGNOFF_TEMP")
    wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
    scale = CORNER_PERIOD.get(corner, 1.2) * (1 + 0.12 * (wire_scale - 1))
    step = stepping.maximum(MAXIMUM_STEP)

    # ANCHORS
    anchors = anchor_points()
    anchor_found, _, cpu = dco.run_points("dco_anchors", header, netlist, workdir, anchors,
                                          scale * WINDOW_MARGIN, shared_sources=True, step=step)
    period = dco.anchored_law([(point.coarse, point.fine, value)
                               for point, value in zip(anchors, anchor_found)])

    def window(coarse, fine):
        return ANCHORED_MARGIN * period(coarse, fine)

    gaps, sweep, proportional = schedule(period)
    points = sweep + proportional + gaps
    probes = (*dco.TAPS, "i(vdda)")
    found, data, main_cpu = dco.run_points("dco", header, netlist, workdir, points, window, probes,
                                           shared_sources=True, step=step)
    cpu += main_cpu
    frequency = dict(zip(map(id, points + anchors), list(found) + list(anchor_found)))
    mid = anchors[1]

    # The sweep is read on clk0 alone. Its largest step is a maximum over steps that carry
    # about 0.1 MHz of noise each, and a reading on more taps draws another maximum.
    level = dco.THRESHOLD * dco.level_of(data["v(clk0)"])
    for point in sweep:
        frequency[id(point)] = dco.window_frequency(data["time"], data["v(clk0)"], level,
                                                    point.measured, point.stop)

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
        more = segment_points(extra, window)
        more_found, _, more_cpu = dco.run_points(f"dco_gaps{attempt}", header, netlist, workdir,
                                                 more, window, dco.TAPS, shared_sources=True,
                                                 step=step)
        cpu += more_cpu
        frequency.update(zip(map(id, more), more_found))
        gaps = sorted(gaps + more, key=lambda point: (point.coarse, point.fine))
        pairs = [(frequency[id(low)], frequency[id(high)]) for high, low in zip(gaps[::2], gaps[1::2])]
    dco.check_cover(pairs, *BAND)
    gap = dco.largest_gap(pairs, *BAND)
    sweep_frequencies = [frequency[id(point)] for point in sweep]
    fine = dco.largest_step(sweep_frequencies)
    figures = {
        "f_min_ghz": min(frequency.values()) / 1e9,
        "f_max_ghz": max(frequency.values()) / 1e9,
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
    steps = proportional_steps(proportional, frequency)
    figures["prop_step_mhz"] = min(steps.values()) / 1e6
    figures["prop_step_max_mhz"] = max(steps.values()) / 1e6
    for name, value in steps.items():
        figures[f"prop_{name}_mhz"] = value / 1e6
    figures["prop_base_ghz"] = frequency[id(proportional[0])] / 1e9
    figures["prop_base_coarse"] = proportional[0].coarse
    figures["prop_base_fine"] = proportional[0].fine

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
    figures["simulated_ns"] = 1e9 * (anchors[-1].stop + points[-1].stop)
    figures["cpu_seconds"] = cpu

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    stepping.report(step)


if __name__ == "__main__":
    main()
