import copy
import json
import math

import numpy as np
import pytest

from orx8 import blocks
from orx8.blocks import BlocksError


def valid_params():
    return {
        "corner": "tt",
        "source": "benches/blocks.py, corner tt, wire_scale 1",
        "vdd": 0.7,
        "frontend": {
            "ac": {"freq_hz": [1e4, 1e5, 1e6], "re_ohm": [1e3, 2e4, 3e4], "im_ohm": [5e3, 1e3, -10.0]},
            "limit": {"v_linear": [-2.0, -1.0, 0.0, 1.0, 2.0], "v_out": [-0.5, -0.4, 0.0, 0.4, 0.5]},
            "noise_in_arms": 1.0e-6,
            "low_corner_hz": 1.4e5,
            "powerup_s": 1.3e-5,
            "power_w": 2.1e-3,
        },
        "sampler": {"offset_sigma_v": 6e-3, "offset_mean_v": 1e-3, "seeds": 8, "power_w": 1.2e-5},
        "la_residual_v": 2e-6,
        "la_offset": {"mean_v": -3e-4, "sigma_v": 1.5e-3, "seeds": list(range(1000, 1012))},
        "decision_noise": {"in_arms": math.hypot(2.3e-6, 1.2e-8), "la_in_arms": 2.3e-6,
                           "sampler_in_arms": 1.2e-8, "sampler_vrms": 6e-4,
                           "integration_s": 8.4e-12, "transimpedance_ohm": 5e4, "band_hz": 40e9},
        "dco": {
            "points": [[63, 32, 3.0e9], [36, 32, 4.0e9]],
            "prop": {"up_a_hz": 1.1e7, "dn_a_hz": 1.1e7, "up_b_hz": 1.1e7, "dn_b_hz": 1.1e7},
            "prop_delay_cycles": 1,
            "power_w": 3e-4,
        },
    }


# LIMITING CURVE

def tanh_sweep(gain=20.0, swing=0.5, span=0.15, step=1e-3):
    v_in = np.arange(-span, span + step / 2, step)
    return v_in, swing * np.tanh(gain * v_in / swing)


def test_origin_slope_of_a_line():
    v_in = np.linspace(-2e-3, 2e-3, 41)
    slope, offset = blocks.origin_slope(v_in, 23.0 * v_in + 0.004, 1e-3)
    assert slope == pytest.approx(23.0)
    assert offset == pytest.approx(0.004)


@pytest.mark.parametrize("v_in", [np.array([0.0, 1e-4, 2e-4, 3e-4]), np.array([-1e-4, 0.0])])
def test_origin_slope_needs_points_on_both_sides(v_in):
    with pytest.raises(BlocksError):
        blocks.origin_slope(v_in, 10 * v_in, 1e-3)


def test_limiting_curve_known_answer():
    v_in, v_out = tanh_sweep()
    linear, output = blocks.limiting_curve(v_in, v_out, 20.0, 0.0)
    assert linear == pytest.approx(20.0 * v_in)
    assert output == pytest.approx(v_out)
    # slope 1 at the origin
    middle = np.argmin(np.abs(linear))
    assert (output[middle + 1] - output[middle - 1]) / (linear[middle + 1] - linear[middle - 1]) \
        == pytest.approx(1.0, rel=1e-3)


def test_limiting_curve_removes_the_offset_and_sorts():
    v_in, v_out = tanh_sweep()
    order = np.arange(v_in.size)[::-1]
    linear, output = blocks.limiting_curve(v_in[order], v_out[order] + 0.01, 20.0, 0.01)
    assert np.all(np.diff(linear) > 0)
    assert output[np.argmin(np.abs(linear))] == pytest.approx(0.0, abs=1e-12)


def test_limiting_curve_of_an_inverting_stage_still_rises():
    v_in, v_out = tanh_sweep()
    linear, output = blocks.limiting_curve(v_in, -v_out, -20.0, 0.0)
    assert np.all(np.diff(linear) > 0)
    assert output[-1] == pytest.approx(0.5, rel=1e-3)
    assert output[0] == pytest.approx(-0.5, rel=1e-3)


def test_limiting_curve_range_too_short():
    v_in, v_out = tanh_sweep(span=0.05)  # v_linear reaches 2 x the swing
    with pytest.raises(BlocksError, match="swing"):
        blocks.limiting_curve(v_in, v_out, 20.0, 0.0)


def test_limiting_curve_small_droop_passes_and_fold_back_fails():
    v_in, v_out = tanh_sweep()
    droop = v_out - 1e-4 * np.sign(v_in) * np.abs(v_in) / 0.15
    blocks.limiting_curve(v_in, droop, 20.0, 0.0)
    folded = v_out - 0.2 * np.sign(v_in) * np.clip(np.abs(v_in) - 0.1, 0, None) / 0.05
    with pytest.raises(BlocksError, match="falls back"):
        blocks.limiting_curve(v_in, folded, 20.0, 0.0)


@pytest.mark.parametrize("case", ["nan", "short", "mismatch", "repeat", "zero_slope"])
def test_limiting_curve_garbled(case):
    v_in, v_out = tanh_sweep()
    slope = 20.0
    if case == "nan":
        v_out[10] = math.nan
    elif case == "short":
        v_in, v_out = v_in[:4], v_out[:4]
    elif case == "mismatch":
        v_out = v_out[:-1]
    elif case == "repeat":
        v_in[5] = v_in[6]
    elif case == "zero_slope":
        slope = 0.0
    with pytest.raises(BlocksError):
        blocks.limiting_curve(v_in, v_out, slope, 0.0)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep vout\n -1e-3 -0.02\n 0 0\n 1e-3 0.02\n")
    v_in, v_out = blocks.read_sweep(path)
    assert v_in.tolist() == [-1e-3, 0.0, 1e-3]
    assert v_out.tolist() == [-0.02, 0.0, 0.02]


@pytest.mark.parametrize("text", [
    " v-sweep vout\n",
    " v-sweep other\n 0 1\n 1 2\n",
    " v-sweep vout\n 0 1\n 1 x\n",
    " v-sweep vout\n 0 1\n 1\n",
    " v-sweep vout\n 0 1\n 1 nan\n",
])
def test_read_sweep_garbled(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(BlocksError):
        blocks.read_sweep(path)


# AC AND LOW CORNER

def high_pass(frequency, corner, gain=3e4):
    ratio = 1j * frequency / corner
    return gain * ratio / (1 + ratio)


def test_low_corner_of_a_high_pass():
    frequency = np.logspace(4, 11, 141)
    assert blocks.low_corner(frequency, high_pass(frequency, 1.4e5)) == pytest.approx(1.4e5, rel=0.01)
    assert blocks.low_corner(frequency, high_pass(frequency, 3e5)) == pytest.approx(3e5, rel=0.01)


def test_low_corner_ignores_the_high_roll_off():
    frequency = np.logspace(4, 11, 141)
    transfer = high_pass(frequency, 1.4e5) / (1 + 1j * frequency / 8e9)
    assert blocks.low_corner(frequency, transfer) == pytest.approx(1.4e5, rel=0.01)


def test_low_corner_fails_without_one():
    frequency = np.logspace(4, 11, 141)
    with pytest.raises(BlocksError):
        blocks.low_corner(frequency, np.full(frequency.size, 3e4 + 0j))
    with pytest.raises(BlocksError):
        blocks.low_corner(frequency[frequency < 1e7], high_pass(frequency[frequency < 1e7], 1e5))


def test_read_ac(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency zt_re zt_im\n 1e4 1.0 -2.0\n 1e5 3.0 4.0\n")
    frequency, transfer = blocks.read_ac(path)
    assert frequency.tolist() == [1e4, 1e5]
    assert transfer.tolist() == [1 - 2j, 3 + 4j]


@pytest.mark.parametrize("text", [
    " time zt_re zt_im\n 1e4 1 2\n 1e5 3 4\n",
    " frequency zt_re zt_im\n 1e4 1 2\n",
    " frequency zt_re zt_im\n 1e4 1 2\n 1e5 3\n",
    " frequency zt_re zt_im\n 1e4 1 2\n 1e5 3 inf\n",
    " frequency zt_re zt_im\n 1e5 1 2\n 1e4 3 4\n",
    " frequency zt_re zt_im\n 1e4 1 2\n 1e5 three 4\n",
])
def test_read_ac_garbled(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(BlocksError):
        blocks.read_ac(path)


# SETTLING

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 80e-6, 8001)
    tau = 3e-6
    error = 0.1 * np.exp(-t / tau)
    assert blocks.settle_time(t, error, 2e-3) == pytest.approx(tau * math.log(50), rel=1e-3)
    assert blocks.settle_time(t, -error, 2e-3) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    t = np.linspace(0, 10e-6, 1001)
    error = np.where((t > 6e-6) & (t < 7e-6), 5e-3, 0.0)
    assert blocks.settle_time(t, error, 2e-3) == pytest.approx(7e-6, abs=2e-8)


def test_settle_time_inside_the_band_from_the_start():
    t = np.linspace(0, 1e-6, 11)
    assert blocks.settle_time(t, np.full(11, 1e-3), 2e-3) == 0.0


@pytest.mark.parametrize("case", ["unsettled", "nan", "backwards", "mismatch"])
def test_settle_time_garbled(case):
    t = np.linspace(0, 1e-6, 11)
    error = np.zeros(11)
    if case == "unsettled":
        error[-1] = 0.01
    elif case == "nan":
        error[3] = math.nan
    elif case == "backwards":
        t = t[::-1].copy()
    elif case == "mismatch":
        error = error[:-1]
    with pytest.raises(BlocksError):
        blocks.settle_time(t, error, 2e-3)


def test_average_power_of_a_constant_current():
    t = np.linspace(0, 1e-9, 101)
    assert blocks.average_power(t, np.full(101, -1e-4), 0.7, 0.2e-9, 0.8e-9) == pytest.approx(7e-5)
    with pytest.raises(BlocksError):
        blocks.average_power(t, np.full(101, 1e-4), 0.7, 0.2e-9, 0.8e-9)
    with pytest.raises(BlocksError):
        blocks.average_power(t, np.full(101, -1e-4), 0.7, 2e-9, 3e-9)


# PROPORTIONAL STEPS

def test_decisions_follow_the_convention():
    assert blocks.decisions(0, 1, 1, 0) == (1, 0, 1, 0)  # both lanes up
    assert blocks.decisions(0, 0, 1, 1) == (0, 1, 0, 1)  # both lanes dn
    assert blocks.decisions(1, 0, 0, 1) == (1, 0, 1, 0)  # late clock of the bbpd bench
    assert blocks.decisions(1, 1, 1, 1) == (0, 0, 0, 0)  # no transition
    with pytest.raises(BlocksError):
        blocks.decisions(0, 2, 1, 0)


def ring_changes(raw):
    """Frequency change of each proportional state from the raw change each decision causes."""
    rows = [blocks.decisions(*state) for _, state in blocks.PROPORTIONAL_STATES]
    return rows, [float(np.dot(row, raw)) for row in rows]


def test_lane_steps_known_answer():
    # up raises, dn lowers: raw changes up_a, dn_a, up_b, dn_b
    rows, deltas = ring_changes([11e6, -12e6, 10e6, -9e6])
    steps, residual = blocks.lane_steps(rows, deltas)
    assert steps == pytest.approx({"up_a_hz": 11e6, "dn_a_hz": 12e6, "up_b_hz": 10e6, "dn_b_hz": 9e6})
    assert residual < 1.0


def test_lane_steps_unequal_in_the_other_order():
    rows, deltas = ring_changes([9e6, -10e6, 12e6, -11e6])
    steps, _ = blocks.lane_steps(rows, deltas)
    assert steps == pytest.approx({"up_a_hz": 9e6, "dn_a_hz": 10e6, "up_b_hz": 12e6, "dn_b_hz": 11e6})


def test_lane_steps_swapped_lane_is_negative():
    # up and dn of lane a swapped at the detector's output
    rows, deltas = ring_changes([-11e6, 11e6, 11e6, -11e6])
    steps, _ = blocks.lane_steps(rows, deltas)
    assert steps["up_a_hz"] == pytest.approx(-11e6)
    assert steps["dn_a_hz"] == pytest.approx(-11e6)
    assert steps["up_b_hz"] > 0 and steps["dn_b_hz"] > 0


def test_check_proportional_passes_every_step_the_intended_way():
    rows, deltas = ring_changes([11e6, -12e6, 10e6, -9e6])
    steps, _ = blocks.lane_steps(rows, deltas)
    blocks.check_proportional(steps)


def test_check_proportional_stops_on_a_swapped_lane():
    rows, deltas = ring_changes([-11e6, 11e6, 11e6, -11e6])
    steps, _ = blocks.lane_steps(rows, deltas)
    with pytest.raises(blocks.ProportionalSignError, match=r"up_a -11 MHz, dn_a -11 MHz\)"):
        blocks.check_proportional(steps)


@pytest.mark.parametrize("name", ["up_a_hz", "dn_b_hz"])
def test_check_proportional_stops_on_one_step_of_either_lane(name):
    steps = {"up_a_hz": 11e6, "dn_a_hz": 12e6, "up_b_hz": 10e6, "dn_b_hz": 9e6, name: -0.5e6}
    with pytest.raises(BlocksError, match=name[:-3]):
        blocks.check_proportional(steps)
    steps[name] = 0.0
    with pytest.raises(BlocksError):
        blocks.check_proportional(steps)


@pytest.mark.parametrize("steps", [
    {"up_a_hz": 11e6, "dn_a_hz": 12e6, "up_b_hz": 10e6},
    {"up_a_hz": 11e6, "dn_a_hz": math.nan, "up_b_hz": 10e6, "dn_b_hz": 9e6},
    {"up_a_hz": 11e6, "dn_a_hz": "12e6", "up_b_hz": 10e6, "dn_b_hz": 9e6},
])
def test_check_proportional_garbled(steps):
    with pytest.raises(BlocksError):
        blocks.check_proportional(steps)


def test_lane_steps_reports_a_residual():
    rows, deltas = ring_changes([11e6, -11e6, 11e6, -11e6])
    rows.append(blocks.decisions(0, 0, 1, 0))
    deltas.append(0.0)
    deltas[0] += 1e6
    _, residual = blocks.lane_steps(rows, deltas)
    assert residual > 0.2e6


def test_lane_steps_need_separable_states():
    # both up and both dn alone cannot tell the lanes apart
    rows = [blocks.decisions(0, 1, 1, 0), blocks.decisions(0, 0, 1, 1)]
    with pytest.raises(BlocksError, match="separate"):
        blocks.lane_steps(rows, [22e6, -22e6])


@pytest.mark.parametrize("case", ["nan", "short", "columns"])
def test_lane_steps_garbled(case):
    rows, deltas = ring_changes([11e6, -11e6, 11e6, -11e6])
    if case == "nan":
        deltas[2] = math.nan
    elif case == "short":
        deltas = deltas[:-1]
    elif case == "columns":
        rows = [row[:3] for row in rows]
    with pytest.raises(BlocksError):
        blocks.lane_steps(rows, deltas)


def test_change_kind():
    assert blocks.change_kind((0, 1, 1, 0, 0), (0, 1, 1, 0, 1)) == "enable"
    assert blocks.change_kind((0, 1, 1, 0, 1), (0, 0, 1, 1, 1)) == "edge"
    assert blocks.change_kind((0, 1, 1, 1, 1), (0, 0, 0, 1, 1)) == "data"
    assert blocks.change_kind((1, 1, 1, 1, 1), (0, 1, 1, 1, 1)) == "data"
    with pytest.raises(BlocksError):
        blocks.change_kind((0, 1, 1, 0, 1), (0, 1, 1, 0, 1))
    with pytest.raises(BlocksError):
        blocks.change_kind((0, 1, 1, 0), (0, 1, 1, 1))


def test_proportional_layout_keeps_windows_clear_of_load_changes():
    settings = blocks.proportional_settings()
    assert settings[0][4] == 0 and settings[-1][4] == 0
    assert all(setting[4] == 1 for setting in settings[1:-1])
    period = 250e-12
    slots = blocks.proportional_layout(settings, period, 3e-9)
    assert slots[0] == pytest.approx((0.0, 3e-9, 3e-9 + blocks.WINDOW * period))
    for (change, opens, closes), before, after in zip(slots[1:], settings, settings[1:]):
        earliest, latest = blocks.LOAD_DELAY[blocks.change_kind(before, after)]
        assert opens == pytest.approx(change + latest * period)
        assert closes - opens == pytest.approx(blocks.WINDOW * period)
    for (_, _, closes), (change, _, _), before, after in zip(slots, slots[1:], settings, settings[1:]):
        earliest, _ = blocks.LOAD_DELAY[blocks.change_kind(before, after)]
        assert change + earliest * period >= closes - 1e-18
    with pytest.raises(BlocksError):
        blocks.proportional_layout(settings, 0.0, 3e-9)


def test_proportional_states_separate_the_decisions():
    rows = [blocks.decisions(*state) for _, state in blocks.PROPORTIONAL_STATES]
    assert np.linalg.matrix_rank(np.array(rows)) == 4
    assert rows[0] == (1, 0, 1, 0) and rows[1] == (0, 1, 0, 1)


def test_decision_delay():
    period = 250e-12
    t = np.arange(0, 2e-9, 1e-12)
    clock = np.where((t % period) < period / 2, 0.7, 0.0)  # rising edges at every period
    output = np.where(t > 1.06e-9, 0.7, 0.0)
    delay = blocks.decision_delay(t, clock, output, 0.7, 0.9e-9, 1.5e-9, period)
    assert delay == pytest.approx(0.06e-9 / period + 1.25, abs=0.01)
    with pytest.raises(BlocksError):
        blocks.decision_delay(t, clock, np.zeros_like(t), 0.7, 0.9e-9, 1.5e-9, period)


# CODES

def test_climb_codes_reach_past_the_top():
    codes = blocks.climb_codes(1.0)
    assert codes[0] == 63
    assert all(earlier - later == blocks.CLIMB_STEP for earlier, later in zip(codes, codes[1:]))
    top = blocks.CLIMB_ROOM * blocks.CLIMB_TOP_HZ
    assert blocks.expected_hz(codes[-1], 32, 1.0) > top
    assert blocks.expected_hz(codes[-2], 32, 1.0) <= top
    # the slower ss estimate climbs further
    assert blocks.climb_codes(1.2)[-1] < codes[-1]


def test_climb_codes_end_on_code_zero_when_the_top_is_out_of_reach():
    codes = blocks.climb_codes(1.6)
    assert codes[0] == 63 and codes[-1] == 0
    assert all(earlier - later == blocks.CLIMB_STEP for earlier, later in zip(codes[:-1], codes[1:-1]))
    assert blocks.expected_hz(0, 32, 1.6) < blocks.CLIMB_ROOM * blocks.CLIMB_TOP_HZ
    assert blocks.climb_codes(1.6, step=9)[-1] == 0 and blocks.climb_codes(1.6, step=9)[-2] == 9


@pytest.mark.parametrize("scale", [1.0, 1.12, 1.2, 1.6, 0.895])
def test_training_codes_hold_the_fine_ends_near_the_target(scale):
    codes = blocks.training_codes(scale)
    assert len(codes) == len(set(codes))
    near = blocks.nearest_codes(4e9, scale)
    assert len(near) == 2 and near[1] == near[0] + 1
    assert all((coarse, 32) in codes for coarse in near)
    nearest = blocks.nearest_codes(4e9, scale, count=1)[0]
    assert nearest in near
    assert (nearest, 0) in codes and (nearest, 63) in codes
    assert [fine for coarse, fine in codes].count(32) == len(codes) - 2
    # the climb runs down in frequency with the codes near the target in its place
    # the climb runs down in frequency with the codes near the target in its place, and
    # below the target it keeps the first code past them and every 16th from the top
    climb = [coarse for coarse in reversed(blocks.climb_codes(scale)) if coarse not in near]
    faster = [coarse for coarse in climb if coarse < min(near)]
    slower = [coarse for coarse in climb if coarse > max(near)]
    assert [coarse for coarse, fine in codes if fine == 32 and coarse not in near] \
        == faster + slower[:1] + [coarse for coarse in slower[1:] if coarse in (15, 31, 47, 63)]
    assert (63, 32) in codes or 63 in near
    kept = codes.index(blocks.restart_code(scale))
    assert blocks.restart_code(scale) == (nearest, 32)
    # every step up to the kept state switches coarse units on and leaves fine at 32
    assert all(fine == 32 for coarse, fine in codes[:kept + 1])
    assert all(later[0] > earlier[0] for earlier, later in zip(codes[:kept], codes[1:kept + 1]))
    assert codes[kept + 1:kept + 3] == [(nearest, 0), (nearest, 63)]
    assert all(coarse > nearest and fine == 32 for coarse, fine in codes[kept + 3:])
    # no step switches off more than one coarse unit, so none waits for the plates
    assert all(before[0] - after[0] <= 1 for before, after in zip(codes, codes[1:]))
    points, windows = blocks.code_schedule(codes, scale * blocks.LAYOUT_MARGIN, 3e-9)
    for point, (opens, _) in zip(points, windows):
        period = blocks.dco.expected_period(point.coarse, point.fine, scale * blocks.LAYOUT_MARGIN)
        assert opens - point.start <= blocks.JUMP_SETTLE * period * (1 + 1e-9)


def test_code_schedule_settles_longer_after_a_jump():
    scale = 1.05
    codes = [(63, 32), (59, 32), (51, 32), (37, 0), (37, 8), (37, 63)]
    points, windows = blocks.code_schedule(codes, scale, 3e-9)
    assert [(p.coarse, p.fine) for p in points] == codes
    assert points[0].start == pytest.approx(3e-9)
    settles = [blocks.POINT_SETTLE, blocks.POINT_SETTLE, blocks.JUMP_SETTLE, blocks.JUMP_SETTLE,
               blocks.POINT_SETTLE, blocks.JUMP_SETTLE]
    # 59 to 51 and 51 to 37 switch coarse units off and wait for the plates
    plates = [False, False, True, True, False, False]
    for point, (opens, closes), settle, plate in zip(points, windows, settles, plates):
        period = blocks.dco.expected_period(point.coarse, point.fine, scale)
        wait = max(settle * period, blocks.PLATE_SETTLE) if plate else settle * period
        assert opens == pytest.approx(point.start + wait)
        assert plate == (opens - point.start > 4 * period)
        assert closes == pytest.approx(opens + blocks.WINDOW * period)
    for (_, closes), later in zip(windows, points[1:]):
        assert later.start == pytest.approx(closes)


def test_code_schedule_switching_units_on_never_waits_for_the_plates():
    scale = 1.05
    codes = [(23, 32), (31, 32), (39, 32), (47, 32), (36, 0)]
    points, windows = blocks.code_schedule(codes, scale, 3e-9)
    waits = [opens - point.start for point, (opens, _) in zip(points, windows)]
    for point, wait in zip(points[1:4], waits[1:4]):
        assert wait == pytest.approx(blocks.JUMP_SETTLE
                                     * blocks.dco.expected_period(point.coarse, point.fine, scale))
    assert waits[4] == pytest.approx(blocks.PLATE_SETTLE)


def test_code_schedule_restart_settles_from_the_kept_codes():
    scale = 1.05
    period = blocks.dco.expected_period(29, 22, scale)
    # the same codes, or a small change, still wait a whole period for the restart
    for previous in [(29, 22), (29, 23)]:
        points, windows = blocks.code_schedule([(29, 22), (29, 23)], scale, 0.0, previous=previous)
        assert points[0].start == 0.0
        assert windows[0][0] == pytest.approx(blocks.JUMP_SETTLE * period)
        assert windows[1][0] - points[1].start == pytest.approx(
            blocks.POINT_SETTLE * blocks.dco.expected_period(29, 23, scale))
    # many coarse units off wait for the plates, in either order of the settling rules
    points, windows = blocks.code_schedule([(20, 32)], scale, 0.0, previous=(29, 32))
    assert windows[0][0] == pytest.approx(blocks.PLATE_SETTLE)
    points, windows = blocks.code_schedule([(38, 32)], scale, 0.0, previous=(29, 32))
    assert windows[0][0] == pytest.approx(blocks.JUMP_SETTLE * blocks.dco.expected_period(38, 32, scale))


def test_code_settle():
    period = 250e-12
    assert blocks.code_settle(None, (29, 32), period) == pytest.approx(blocks.POINT_SETTLE * period)
    assert blocks.code_settle((29, 32), (30, 32), period) == pytest.approx(blocks.POINT_SETTLE * period)
    assert blocks.code_settle((29, 32), (29, 20), period) == pytest.approx(blocks.JUMP_SETTLE * period)
    assert blocks.code_settle((29, 32), (29, 44), period) == pytest.approx(blocks.JUMP_SETTLE * period)
    assert blocks.code_settle((23, 32), (31, 32), period) == pytest.approx(blocks.JUMP_SETTLE * period)
    assert blocks.code_settle((31, 32), (23, 32), period) == pytest.approx(blocks.PLATE_SETTLE)


def test_measure_points_keeps_only_a_measured_state(tmp_path):
    with pytest.raises(BlocksError, match="not measured"):
        blocks.measure_points(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, [(29, 32)],
                              keep_state=(28, 32))


def test_coarse_for_interpolates_between_measured_codes():
    points = [[40, 32, 3.9e9], [36, 32, 4.1e9], [36, 0, 4.2e9], [44, 32, 3.7e9]]
    # 1/f runs straight from 36 to 40, so 4 GHz lies 0.49 of the way
    assert blocks.coarse_for(points, 4.0e9) == 38
    assert blocks.coarse_for(list(reversed(points)), 4.0e9) == 38
    assert blocks.coarse_for(points, 4.09e9) == 36
    assert blocks.coarse_for(points, 3.91e9) == 40


@pytest.mark.parametrize("points", [
    [[40, 32, 3.9e9], [44, 32, 3.7e9]],
    [[36, 32, 4.1e9]],
    [[36, 32, 4.1e9], [40, 32, math.nan]],
    [[36, 0, 4.1e9], [40, 0, 3.9e9]],
])
def test_coarse_for_without_codes_around_the_target(points):
    with pytest.raises(BlocksError):
        blocks.coarse_for(points, 4.0e9)


# DECISION NOISE

def test_mid_band_reads_the_reference_point():
    frequency = np.logspace(4, 10, 121)
    transfer = 6e4 / (1 + 1j * frequency / 8e9)
    assert blocks.mid_band(frequency, transfer) == pytest.approx(6e4, rel=1e-3)
    with pytest.raises(BlocksError):
        blocks.mid_band(frequency[frequency > 1e9], transfer[frequency > 1e9])
    with pytest.raises(BlocksError):
        blocks.mid_band(frequency, transfer[:-1])


def ramps(clock_mid=20e-12, fall_start=25e-12):
    """A clock rising 0 to 0.7 V over 20 ps centred on clock_mid, and an output common mode
    falling 0.1 V/ps from 0.7 V at fall_start."""
    t = np.arange(0, 60e-12, 0.5e-12)
    clock = np.clip((t - clock_mid) / 20e-12 + 0.5, 0, 1) * 0.7
    common = np.clip(0.7 - 0.1 * (t - fall_start) / 1e-12, 0, 0.7)
    return t, clock, common


def test_integration_window_known_answer():
    t, clock, common = ramps()
    start, end = blocks.integration_window(t, clock, common, 0.7, 0.25)
    assert start == pytest.approx(20e-12, abs=1e-15)
    assert end == pytest.approx(27.5e-12, abs=1e-15)


def test_integration_window_needs_a_falling_common_mode_after_the_clock():
    t, clock, common = ramps()
    # the common mode rising instead, as with swapped edges
    with pytest.raises(BlocksError):
        blocks.integration_window(t, clock, 0.7 - common, 0.7, 0.25)
    with pytest.raises(BlocksError):
        blocks.integration_window(t, 0.7 - clock, common, 0.7, 0.25)
    late, early = ramps(clock_mid=40e-12, fall_start=5e-12)[1:]
    with pytest.raises(BlocksError, match="after the clock"):
        blocks.integration_window(t, late, early, 0.7, 0.25)


@pytest.mark.parametrize("supply, threshold", [(0.7, 0.0), (0.7, 0.7), (0.7, math.nan), (0, 0.2)])
def test_integration_window_refuses_a_bad_threshold(supply, threshold):
    t, clock, common = ramps()
    with pytest.raises(BlocksError):
        blocks.integration_window(t, clock, common, supply, threshold)


def test_pair_noise_known_answer():
    # one device of gm 2 mS and gamma 0.6: S = 4kT * 0.6 * gm, e^2 = S / gm^2
    kt = 1.380649e-23 * 298.15
    gm, integration = 2e-3, 8e-12
    density = math.sqrt(4 * kt * 0.6 * gm) / gm
    assert blocks.pair_noise(density, integration) ** 2 == pytest.approx(
        4 * kt * 0.6 / (gm * integration), rel=1e-12)
    assert blocks.pair_noise(2e-9, 8e-12) == pytest.approx(7.0711e-4, rel=1e-4)
    for bad in ((0.0, 8e-12), (2e-9, 0.0), (math.nan, 8e-12), (2e-9, -1e-12)):
        with pytest.raises(BlocksError):
            blocks.pair_noise(*bad)


def test_decision_noise_adds_in_power():
    noise = blocks.decision_noise(0.15, 1e-3, 5e4)
    assert noise["la_in_arms"] == pytest.approx(3e-6)
    assert noise["sampler_in_arms"] == pytest.approx(2e-8)
    assert noise["in_arms"] == pytest.approx(math.sqrt(9e-12 + 4e-16))
    swapped = blocks.decision_noise(1e-3, 0.15, 5e4)
    assert swapped["in_arms"] == pytest.approx(noise["in_arms"])
    assert swapped["la_in_arms"] == pytest.approx(2e-8)
    with pytest.raises(BlocksError):
        blocks.decision_noise(0.15, 1e-3, 0.0)


class FakeOffsetBench:
    """The la_offset bench's functions, with a known residual a sample."""

    OffsetBenchError = RuntimeError
    SEED_OFFSET = 1000

    def __init__(self, residuals, moving=()):
        self.residuals = residuals
        self.moving = list(moving)
        self.settled = []

    def subckt_lines(self, text, cell):
        return [cell]

    def inner_nets(self, lines):
        return []

    def nominal_point(self, work, header, netlist, link, inner):
        return {}

    def sample_cells(self, text, k):
        return []

    def settle_sample(self, work, header, netlist, k, cells, nominal, inner, limited=True):
        # the blocks need the residual alone, not the limited states
        assert not limited
        self.settled.append(k)
        return {"final": self.residuals[k]}

    def failed_samples(self, runs, samples):
        return [], [k for k in samples if k in self.moving]

    def problems(self, dead, moving):
        return [f"samples {moving} had not settled"] if moving else []

    def figures(self, residuals_mv, unsettled_count=0):
        values = np.asarray(residuals_mv)
        return {"residual_mean_mv": values.mean(), "residual_sigma_mv": values.std(ddof=1)}


def test_la_offsets_carry_mean_sigma_and_seeds(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    residuals = [1e-3, -3e-3, 2e-3, 0.0]
    fake = FakeOffsetBench(residuals)
    monkeypatch.setattr(blocks, "bench_module", lambda name: fake)
    found = blocks.la_offsets(tmp_path / "header.spice", netlist, tmp_path / "work", seeds=4)
    assert fake.settled == [0, 1, 2, 3]
    assert found["seeds"] == [1000, 1001, 1002, 1003]
    assert found["mean_v"] == pytest.approx(0.0)
    assert found["sigma_v"] == pytest.approx(np.std(residuals, ddof=1))


def test_la_offsets_refuse_an_unsettled_sample(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setattr(blocks, "bench_module",
                        lambda name: FakeOffsetBench([1e-3, 2e-3, 3e-3], moving=[1]))
    with pytest.raises(BlocksError, match="not settled"):
        blocks.la_offsets(tmp_path / "header.spice", netlist, tmp_path / "work", seeds=3)


# PARAMETER SET

def test_write_params_round_trip(tmp_path):
    path = blocks.write_params(tmp_path / "params.json", valid_params())
    assert json.loads(path.read_text()) == valid_params()


@pytest.mark.parametrize("keys", [
    ("corner",), ("frontend", "ac"), ("frontend", "noise_in_arms"), ("sampler", "seeds"),
    ("la_residual_v",), ("dco", "prop", "up_b_hz"), ("dco", "prop_delay_cycles"),
    ("la_offset", "sigma_v"), ("decision_noise",), ("decision_noise", "sampler_vrms"),
])
def test_write_params_refuses_a_missing_key(tmp_path, keys):
    params = valid_params()
    target = params
    for key in keys[:-1]:
        target = target[key]
    del target[keys[-1]]
    with pytest.raises(BlocksError, match="missing"):
        blocks.write_params(tmp_path / "params.json", params)
    assert not (tmp_path / "params.json").exists()


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("keys", [
    ("vdd",), ("frontend", "ac", "re_ohm", 1), ("frontend", "limit", "v_out", 0),
    ("dco", "points", 1, 2), ("dco", "prop", "dn_a_hz"), ("sampler", "offset_sigma_v"),
])
def test_write_params_refuses_a_value_that_is_not_finite(tmp_path, keys, value):
    params = valid_params()
    target = params
    for key in keys[:-1]:
        target = target[key]
    target[keys[-1]] = value
    with pytest.raises(BlocksError):
        blocks.write_params(tmp_path / "params.json", params)
    assert not (tmp_path / "params.json").exists()


@pytest.mark.parametrize("change", [
    lambda p: p["frontend"].update(power_w="2 mW"),
    lambda p: p["sampler"].update(seeds=8.0),
    lambda p: p["dco"].update(prop_delay_cycles=True),
    lambda p: p["frontend"]["ac"]["im_ohm"].pop(),
    lambda p: p["frontend"]["ac"]["freq_hz"].reverse(),
    lambda p: p["frontend"]["limit"]["v_linear"].reverse(),
    lambda p: p["dco"].update(points=[]),
    lambda p: p["dco"].update(points=[[64, 32, 3e9]]),
    lambda p: p["dco"].update(points=[[40, 32]]),
    lambda p: p["frontend"].update(low_corner_hz=0.0),
    lambda p: p.update(frontend=[]),
    lambda p: p["la_offset"].update(seeds=[1000]),
    lambda p: p["la_offset"].update(seeds=[1000, 1001.0]),
    lambda p: p["la_offset"].update(sigma_v=-1e-3),
    lambda p: p["decision_noise"].update(in_arms=2.0e-6),
    lambda p: p["decision_noise"].update(sampler_in_arms=2.4e-8),
    lambda p: p["decision_noise"].update(integration_s=0.0),
])
def test_write_params_refuses_a_garbled_set(tmp_path, change):
    params = copy.deepcopy(valid_params())
    change(params)
    with pytest.raises(BlocksError):
        blocks.write_params(tmp_path / "params.json", params)


# RING WINDOWS AND STATE

def four_clocks(period, t):
    """Four ring taps an eighth of a period apart, as square waves of one period on t."""
    return [np.where(((t / period - eighth / 8) % 1.0) < 0.5, 0.7, 0.0) for eighth in range(4)]


def test_clock_frequency_of_four_clocks():
    t = np.arange(0, 3e-9, 0.5e-12)
    clocks = four_clocks(250e-12, t)
    assert blocks.clock_frequency(t, clocks, 0.35, 1e-9, 2e-9) == pytest.approx(4e9, rel=1e-3)
    slower = four_clocks(260e-12, t)
    assert blocks.clock_frequency(t, slower, 0.35, 1e-9, 2e-9) == pytest.approx(1 / 260e-12, rel=1e-3)


def test_clock_frequency_window_of_just_over_a_period():
    # 1.15 periods: only one of the eight edge trains may have two edges inside
    period = 250e-12
    t = np.arange(0, 3e-9, 0.5e-12)
    clocks = four_clocks(period, t)
    for offset in np.linspace(0, period, 9)[:-1]:
        start = 1e-9 + offset + 3e-12
        assert blocks.clock_frequency(t, clocks, 0.35, start, start + 1.15 * period) \
            == pytest.approx(4e9, rel=5e-3)
    with pytest.raises(BlocksError, match="no whole clock period"):
        blocks.clock_frequency(t, clocks[:1], 0.35, 1e-9 + 3e-12, 1e-9 + 3e-12 + 0.9 * period)
    with pytest.raises(BlocksError):
        blocks.clock_frequency(t, clocks, 0.35, 2e-9, 1e-9)


def write_raw(path, names, kinds, rows, points=None, flags="real"):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


RAW_NAMES = ["time", "v(xdco.ph0p)", "v(clk0)", "i(vdda)", "v(xdco.xstage0.n#dbody)", "v(src_fine0)"]
RAW_KINDS = ["time", "voltage", "voltage", "current", "voltage", "voltage"]


def test_read_state_takes_the_last_point(tmp_path):
    rows = [[0.0, 0.1, 0.0, -1e-4, 0.2, 0.0], [1e-9, 0.35, 0.7, -2e-4, 0.3, 0.7]]
    state = blocks.read_state(write_raw(tmp_path / "state.raw", RAW_NAMES, RAW_KINDS, rows))
    assert state == {"xdco.ph0p": 0.35, "clk0": 0.7, "src_fine0": 0.7}


def test_read_state_at_a_time(tmp_path):
    rows = [[0.0, 0.1, 0.0, -1e-4, 0.2, 0.0], [1e-9, 0.35, 0.7, -2e-4, 0.3, 0.7],
            [2e-9, 0.45, 0.1, -2e-4, 0.3, 0.0]]
    path = write_raw(tmp_path / "state.raw", RAW_NAMES, RAW_KINDS, rows)
    assert blocks.read_state(path, 1e-9) == {"xdco.ph0p": 0.35, "clk0": 0.7, "src_fine0": 0.7}
    assert blocks.read_state(path, 1.5e-9)["xdco.ph0p"] == 0.35
    assert blocks.read_state(path, 0.99e-9)["xdco.ph0p"] == 0.1
    assert blocks.read_state(path, 2e-9)["xdco.ph0p"] == 0.45
    for time in (-1e-12, 2.1e-9):
        with pytest.raises(BlocksError, match="no point"):
            blocks.read_state(path, time)


def test_kept_state_round_trip(tmp_path):
    blocks.save_state(tmp_path / "state.json", (29, 32), {"xdco.ph0p": 0.35, "clk0": 0.7})
    assert blocks.load_state(tmp_path / "state.json") == {
        "codes": (29, 32), "nodes": {"xdco.ph0p": 0.35, "clk0": 0.7}}


@pytest.mark.parametrize("text", [
    None, "", "[]", '{"codes": [29, 32]}', '{"codes": [29], "nodes": {"clk0": 0.7}}',
    '{"codes": [29, 32], "nodes": {}}', '{"codes": [29, 32], "nodes": {"clk0": NaN}}',
    '{"codes": [29, 32], "nodes": {"clk0": "high"}}',
])
def test_kept_state_garbled(tmp_path, text):
    path = tmp_path / "state.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlocksError):
        blocks.load_state(path)


@pytest.mark.parametrize("case", ["marker", "short", "count", "nan", "complex"])
def test_read_state_garbled(tmp_path, case):
    rows = [[0.0, 0.1, 0.0, -1e-4, 0.2, 0.0], [1e-9, 0.35, 0.7, -2e-4, 0.3, 0.7]]
    path = tmp_path / "state.raw"
    if case == "marker":
        path.write_bytes(b"Title: test\nNo. Variables: 1\n")
    elif case == "short":
        write_raw(path, RAW_NAMES, RAW_KINDS, rows, points=3)
    elif case == "count":
        write_raw(path, RAW_NAMES[:-1], RAW_KINDS[:-1], [row[:-1] for row in rows])
        path.write_bytes(path.read_bytes().replace(b"No. Variables: 5", b"No. Variables: 6"))
    elif case == "nan":
        rows[-1][1] = math.nan
        write_raw(path, RAW_NAMES, RAW_KINDS, rows)
    elif case == "complex":
        write_raw(path, RAW_NAMES, RAW_KINDS, rows, flags="complex")
    with pytest.raises(BlocksError):
        blocks.read_state(path)


def test_state_kick_holds_the_ring_and_clocks_only():
    state = {"xdco.ph0p": 0.35, "xdco.xclkbuf_clk0.bias": 0.3377, "clk0": 0.7, "load_clk0": 0.0,
             "src_fine0": 0.7, "fine0": 0.7, "up_a": 0.0, "xbbpd.s_d0": 0.7}
    kick = blocks.state_kick(state, "")
    assert kick.startswith(".ic ")
    for node in ("xdco.ph0p", "xdco.xclkbuf_clk0.bias", "clk0", "load_clk0"):
        assert f"v({node})=" in kick
    for node in ("src_fine0", "(fine0)", "up_a", "xbbpd"):
        assert node not in kick
    assert "v(xdco.ph0p)=0.35" in kick
    with pytest.raises(BlocksError, match="ring"):
        blocks.state_kick({"clk0": 0.7, "src_fine0": 0.7}, "")


def test_quiet_windows():
    t = np.arange(0, 2e-9, 1e-12)
    output = np.where(t > 1e-9, 0.7, 0.0)
    slots = [(0.0, 0.2e-9, 0.8e-9), (0.9e-9, 1.2e-9, 1.8e-9)]
    blocks.quiet_windows(t, {"dn_a": output}, 0.35, slots)
    with pytest.raises(BlocksError, match="dn_a"):
        blocks.quiet_windows(t, {"dn_a": output}, 0.35, [(0.0, 0.9e-9, 1.1e-9)])
    falling = 0.7 - output
    with pytest.raises(BlocksError, match="up_b"):
        blocks.quiet_windows(t, {"dn_a": np.zeros_like(t), "up_b": falling}, 0.35,
                             [(0.0, 0.9e-9, 1.1e-9)])


# MAXIMUM STEP

class Stop(Exception):
    pass


def test_ring_decks_run_at_the_step_and_fall_back_to_1ps(tmp_path, monkeypatch):
    from orx8 import lane, spice, step

    monkeypatch.setattr(step, "FALLBACKS", [])
    netlist, _ = lane.compose_netlist(blocks.ROOT, frozenset(), tmp_path / "cells.sp")
    tran = []

    def run_deck(deck, text, workdir, expect):
        tran.append(next(line for line in text.splitlines() if line.startswith("tran ")))
        if len(tran) == 1:
            raise spice.SimulationError("timestep too small")
        raise Stop

    monkeypatch.setattr(blocks.dco, "run_deck", run_deck)
    with pytest.raises(Stop):
        blocks.measure_points(tmp_path / "header.sp", netlist, tmp_path, [(29, 32), (29, 33)],
                              step=2e-12)
    assert [line.split()[1::3] for line in tran] == [["1e-12", "2e-12"], ["1e-12", "1e-12"]]
    assert step.FALLBACKS == ["points"]


def test_sampler_power_deck_takes_the_step(tmp_path):
    text = blocks.sampler_power_deck(tmp_path / "power.sp", "h.sp", "n.sp", 250e-12,
                                     2e-12, common_mode=0.381).read_text()
    assert "tran 1p 2.000000e-09 0 2e-12" in text.splitlines()
    assert "Binp source_p 0 v = 0.381 + v(half)" in text.splitlines()
    assert "Binn source_n 0 v = 0.381 - v(half)" in text.splitlines()


# LIMITING SWEEP OPTIONS

LIMITING_VOLTAGES = {"xla.oc_p": 0.38, "xla.oc_n": 0.38, "s2d_p": 0.35, "s2d_n": 0.35,
                     "xla.st1p": 0.36, "la_p": 0.38, "la_n": 0.38}


def fake_sweeps(outcomes, seen):
    """spice.run that fails with each message in outcomes in turn, then writes tanh sweeps."""
    def run(deck, workdir, expect=()):
        text = open(deck).read()
        seen.append(next(line for line in text.splitlines() if line.startswith(".option ")))
        if outcomes:
            raise blocks.spice.SimulationError(outcomes.pop(0))
        for name, span, step in (("limit_fine.txt", blocks.SLOPE_SPAN, blocks.SLOPE_STEP),
                                 ("limit_wide.txt", blocks.LIMIT_SPAN, blocks.LIMIT_STEP)):
            v_in = np.arange(-span, span + step / 2, step)
            rows = "\n".join(f"{v:.9g} {0.6 * np.tanh(50 * v):.9g}" for v in v_in)
            (workdir / name).write_text("v-sweep vout\n" + rows + "\n")
        return ""
    return run


def test_limiting_takes_the_first_clean_options(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(blocks.spice, "run", fake_sweeps([], seen))
    curve = blocks.limiting(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, LIMITING_VOLTAGES)
    assert seen == [".option noopiter"]
    assert curve["gain"] == pytest.approx(30, rel=0.01)


def test_limiting_retries_a_singular_matrix_with_the_shunt(tmp_path, monkeypatch):
    seen = []
    message = "ngspice log of limiting.sp shows: Warning: singular matrix:  check node x"
    monkeypatch.setattr(blocks.spice, "run", fake_sweeps([message], seen))
    curve = blocks.limiting(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, LIMITING_VOLTAGES)
    assert seen == [".option noopiter", ".option noopiter rshunt=1e12"]
    assert curve["swing_v"] == pytest.approx(0.6, rel=0.01)


def test_limiting_fails_when_every_option_is_singular(tmp_path, monkeypatch):
    message = "ngspice log of limiting.sp shows: Warning: singular matrix:  check node x"
    monkeypatch.setattr(blocks.spice, "run", fake_sweeps([message, message], []))
    with pytest.raises(blocks.spice.SimulationError, match="singular"):
        blocks.limiting(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, LIMITING_VOLTAGES)


def test_limiting_does_not_retry_other_failures(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(blocks.spice, "run",
                        fake_sweeps(["ngspice exited with 1 on limiting.sp: aborted"], seen))
    with pytest.raises(blocks.spice.SimulationError, match="aborted"):
        blocks.limiting(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, LIMITING_VOLTAGES)
    assert seen == [".option noopiter"]
