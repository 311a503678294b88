import importlib.util
from pathlib import Path

import numpy as np
import pytest

from orx8 import dco

ROOT = Path(__file__).resolve().parents[1]

STEP = 0.5e-12


def square(frequency, stop, delay=0.0, duty=0.5, edge=15e-12, high=0.7):
    """Trapezoid clock with linear edges, starting low."""
    t = np.arange(0.0, stop, STEP)
    phase = ((t - delay) * frequency) % 1.0
    period = 1.0 / frequency
    rise = edge / period
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < duty, 1.0,
                          np.where(phase < duty + rise, 1.0 - (phase - duty) / rise, 0.0)))
    return t, high * v


# WINDOW FREQUENCY

def test_window_frequency_known_clock():
    t, v = square(4.0e9, 3e-9)
    assert dco.window_frequency(t, v, 0.35, 0.2e-9, 2.9e-9) == pytest.approx(4.0e9, rel=1e-6)


def test_window_frequency_is_not_doubled_by_both_edges():
    t, v = square(2.0e9, 4e-9, duty=0.3)
    assert dco.window_frequency(t, v, 0.35, 0.1e-9, 3.9e-9) == pytest.approx(2.0e9, rel=1e-6)


def test_window_frequency_one_whole_period():
    t, v = square(4.0e9, 2e-9)
    # 1.6 periods hold exactly one whole period of one edge type
    assert dco.window_frequency(t, v, 0.35, 0.51e-9, 0.91e-9) == pytest.approx(4.0e9, rel=1e-6)


def test_window_frequency_without_whole_period_raises():
    t, v = square(4.0e9, 2e-9)
    with pytest.raises(ValueError):
        dco.window_frequency(t, v, 0.35, 0.5e-9, 0.6e-9)


def test_window_frequency_garbled_input_raises():
    t, v = square(4.0e9, 2e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        dco.window_frequency(t, v, 0.35, 0.1e-9, 1.9e-9)
    with pytest.raises(ValueError):
        dco.window_frequency(t[::-1], v, 0.35, 0.1e-9, 1.9e-9)
    with pytest.raises(ValueError):
        dco.window_frequency(t, v[:-5], 0.35, 0.1e-9, 1.9e-9)


def test_window_frequency_empty_window_raises():
    t, v = square(4.0e9, 2e-9)
    with pytest.raises(ValueError):
        dco.window_frequency(t, v, 0.35, 1.0e-9, 1.0e-9)


# GAPS AND STEPS

def test_largest_gap_finds_the_gap_in_band():
    segments = [(4.50e9, 4.60e9), (4.38e9, 4.48e9), (4.30e9, 4.37e9), (4.10e9, 4.29e9)]
    # 4.38 - 4.37 = 10 MHz, 4.30 - 4.29 = 10 MHz, 4.50 - 4.48 = 20 MHz (above the band edge)
    assert dco.largest_gap(segments, 3.6e9, 4.4e9) == pytest.approx(10e6)
    assert dco.largest_gap(segments, 3.6e9, 4.6e9) == pytest.approx(20e6)


def test_largest_gap_either_order_of_unequal_gaps():
    first = [(4.30e9, 4.40e9), (4.10e9, 4.27e9), (3.90e9, 4.09e9)]
    second = [(4.30e9, 4.40e9), (4.10e9, 4.29e9), (3.90e9, 4.07e9)]
    assert dco.largest_gap(first, 3.6e9, 4.4e9) == pytest.approx(30e6)
    assert dco.largest_gap(second, 3.6e9, 4.4e9) == pytest.approx(30e6)


def test_largest_gap_overlap_is_no_gap():
    segments = [(4.20e9, 4.40e9), (4.10e9, 4.30e9)]
    assert dco.largest_gap(segments, 3.6e9, 4.4e9) == 0.0


def test_largest_gap_garbled_raises():
    with pytest.raises(ValueError):
        dco.largest_gap([(4.2e9, 4.4e9)], 3.6e9, 4.4e9)
    with pytest.raises(ValueError):
        dco.largest_gap([(4.4e9, 4.2e9), (4.0e9, 4.1e9)], 3.6e9, 4.4e9)
    with pytest.raises(ValueError):
        dco.largest_gap([(4.2e9, np.nan), (4.0e9, 4.1e9)], 3.6e9, 4.4e9)


def test_check_cover_passes_a_covered_band():
    segments = [(4.42e9, 4.58e9), (4.30e9, 4.46e9), (3.55e9, 3.68e9)]
    dco.check_cover(segments, 3.6e9, 4.4e9)


def test_check_cover_short_ends_raise():
    # the top segment ends at 4.39 GHz, below the band edge
    with pytest.raises(dco.DcoError):
        dco.check_cover([(4.25e9, 4.39e9), (3.50e9, 3.62e9)], 3.6e9, 4.4e9)
    # the bottom segment starts at 3.61 GHz, above the band edge
    with pytest.raises(dco.DcoError):
        dco.check_cover([(4.30e9, 4.45e9), (3.61e9, 3.75e9)], 3.6e9, 4.4e9)
    # an edge met exactly is not covered
    with pytest.raises(dco.DcoError):
        dco.check_cover([(4.30e9, 4.40e9), (3.50e9, 3.70e9)], 3.6e9, 4.4e9)


def test_check_cover_garbled_raises():
    with pytest.raises(ValueError):
        dco.check_cover([], 3.6e9, 4.4e9)
    with pytest.raises(ValueError):
        dco.check_cover([(4.3e9, np.nan), (3.5e9, 3.7e9)], 3.6e9, 4.4e9)
    with pytest.raises(ValueError):
        dco.check_cover([4.3e9, 4.5e9], 3.6e9, 4.4e9)


def test_largest_step_both_orders():
    assert dco.largest_step([4.400e9, 4.398e9, 4.393e9, 4.391e9]) == pytest.approx(5e6)
    assert dco.largest_step([4.400e9, 4.395e9, 4.393e9, 4.391e9]) == pytest.approx(5e6)


def test_largest_step_garbled_raises():
    with pytest.raises(ValueError):
        dco.largest_step([4.4e9])
    with pytest.raises(ValueError):
        dco.largest_step([4.4e9, np.inf])


# CLOCK PHASES AND EDGES

def test_quadrature_error_known_offset():
    frequency = 4e9
    period = 1 / frequency
    t, clk0 = square(frequency, 3e-9)
    _, clk90 = square(frequency, 3e-9, delay=period / 4 + 2e-12)
    _, clk180 = square(frequency, 3e-9, delay=period / 2)
    _, clk270 = square(frequency, 3e-9, delay=3 * period / 4 - 1e-12)
    error = dco.quadrature_error(t, [clk0, clk90, clk180, clk270], 0.35, 0.3e-9, 2.9e-9)
    assert error == pytest.approx(2e-12, abs=0.02e-12)


def test_quadrature_error_swapped_phases():
    frequency = 4e9
    period = 1 / frequency
    t, clk0 = square(frequency, 3e-9)
    _, clk90 = square(frequency, 3e-9, delay=period / 4)
    _, clk180 = square(frequency, 3e-9, delay=period / 2)
    _, clk270 = square(frequency, 3e-9, delay=3 * period / 4)
    error = dco.quadrature_error(t, [clk0, clk270, clk180, clk90], 0.35, 0.3e-9, 2.9e-9)
    assert error == pytest.approx(period / 2, rel=1e-3)


def test_quadrature_error_needs_four_clocks():
    t, clk0 = square(4e9, 2e-9)
    with pytest.raises(ValueError):
        dco.quadrature_error(t, [clk0, clk0, clk0], 0.35, 0.3e-9, 1.9e-9)


def test_edge_time_rise_and_fall():
    t, v = square(4e9, 2e-9, edge=20e-12)
    # 20 to 80 % of a linear 20 ps edge is 12 ps
    assert dco.edge_time(t, v, 0.14, 0.56, "rise", 0.1e-9, 1.9e-9) == pytest.approx(12e-12, rel=1e-3)
    assert dco.edge_time(t, v, 0.14, 0.56, "fall", 0.1e-9, 1.9e-9) == pytest.approx(12e-12, rel=1e-3)


def test_edge_time_bad_levels_raise():
    t, v = square(4e9, 2e-9)
    with pytest.raises(ValueError):
        dco.edge_time(t, v, 0.56, 0.14, "rise", 0.1e-9, 1.9e-9)
    with pytest.raises(ValueError):
        dco.edge_time(t, v, 0.14, 0.56, "rise", 0.1e-9, 0.105e-9)


# SCHEDULE

def bench():
    spec = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_segment_points_settle_after_a_jump():
    module = bench()
    points = module.segment_points([25, 26, 40])
    assert [(point.coarse, point.fine) for point in points] == [(25, 0), (25, 63), (26, 0), (26, 63),
                                                                (40, 0), (40, 63)]
    jump = module.GAP_JUMP_SETTLE
    assert [point.settle for point in points] == [jump, 0.2, 0.2, 0.2, jump, 0.2]
    assert all(point.periods == 1 and point.room == dco.TAP_ROOM for point in points)


def test_segment_points_wait_for_the_plates_after_units_go_off():
    module = bench()
    law = dco.period_function(1.0)
    # from the base at 29, 6 coarse units go off
    points = module.segment_points([23, 24], law, 29)
    assert points[0].settle * law(23, 0) == pytest.approx(module.PLATE_SETTLE)
    assert points[0].settle > 4 * module.GAP_JUMP_SETTLE
    assert [point.settle for point in points[1:]] == [0.2, 0.2, 0.2]
    # 5 units off is a jump, 4 is not
    assert module.segment_points([24], law, 29)[0].settle * law(24, 0) == pytest.approx(2e-9)
    assert module.segment_points([25], law, 29)[0].settle == module.GAP_JUMP_SETTLE
    # units switched on, and the next code up, need no plate time
    assert module.segment_points([36], law, 29)[0].settle == module.GAP_JUMP_SETTLE
    assert module.segment_points([30], law, 29)[0].settle == 0.2


def test_segment_points_refuse_a_plate_jump_without_a_period():
    with pytest.raises(ValueError):
        bench().segment_points([23, 24], previous=29)


def test_schedule_waits_for_the_plates_after_the_base():
    module = bench()
    law = dco.period_function(1.0)
    gaps, sweep, proportional = module.schedule(law)
    assert proportional[-1].coarse - gaps[0].coarse > module.JUMP_UNITS
    points = sweep + proportional + gaps
    dco.lay_out(points, lambda coarse, fine: module.ANCHORED_MARGIN * law(coarse, fine))
    first = gaps[0]
    assert first.start == proportional[-1].stop
    assert first.measured - first.start == pytest.approx(2e-9)
    assert [point.settle for point in gaps[1:]] == [0.2] * (len(gaps) - 1)


@pytest.mark.parametrize("scale", [1.0, 1.185, 0.895, 1.12, 1.185 * 1.12])
def test_gap_codes_reach_past_the_band(scale):
    module = bench()
    codes = module.gap_codes(dco.period_function(scale))
    assert codes == list(range(codes[0], codes[-1] + 1))
    top = 1 / dco.expected_period(codes[0], 0, scale)
    bottom = 1 / dco.expected_period(codes[-1], dco.FINE_UNITS, scale)
    assert top > module.BAND[1] * (1 + module.GAP_MARGIN)
    assert bottom < module.BAND[0] * (1 - module.GAP_MARGIN)
    # one code fewer at either end would leave the room
    assert 1 / dco.expected_period(codes[0] + 1, 0, scale) <= module.BAND[1] * (1 + module.GAP_MARGIN)
    assert 1 / dco.expected_period(codes[-1] - 1, dco.FINE_UNITS, scale) >= module.BAND[0] * (1 - module.GAP_MARGIN)


def test_extend_gaps_adds_codes_on_the_short_side():
    module = bench()
    gaps = module.segment_points([27, 28, 29])
    covered = [(4.38e9, 4.52e9), (4.30e9, 4.45e9), (3.55e9, 3.70e9)]
    assert module.extend_gaps(gaps, covered) == []
    short_top = [(4.25e9, 4.39e9), (4.10e9, 4.30e9), (3.55e9, 3.70e9)]
    assert module.extend_gaps(gaps, short_top) == [25, 26]
    short_bottom = [(4.38e9, 4.52e9), (4.30e9, 4.45e9), (3.65e9, 3.80e9)]
    assert module.extend_gaps(gaps, short_bottom) == [30, 31]
    both = [(4.25e9, 4.39e9), (4.10e9, 4.30e9), (3.65e9, 3.80e9)]
    assert module.extend_gaps(gaps, both) == [25, 26, 30, 31]
    # nothing is left beyond the last code
    end = module.segment_points([62, 63])
    assert module.extend_gaps(end, [(4.38e9, 4.52e9), (3.65e9, 3.80e9)]) == []


def test_point_rejects_bad_codes():
    with pytest.raises(ValueError):
        dco.Point(64, 0)
    with pytest.raises(ValueError):
        dco.Point(0, -1)
    with pytest.raises(ValueError):
        dco.Point(0, 0, lanes=(1, 0, 2, 0))


def test_fit_inverse_finds_the_code():
    codes = [0, 20, 40]
    frequencies = [1 / (170e-12 + 2.5e-12 * code) for code in codes]
    code, slope = dco.fit_inverse(codes, frequencies, 1 / (170e-12 + 2.5e-12 * 31))
    assert code == pytest.approx(31)
    assert slope == pytest.approx(2.5e-12)


def test_fit_inverse_rising_frequency_raises():
    with pytest.raises(dco.DcoError):
        dco.fit_inverse([0, 20], [4e9, 4.5e9], 4.2e9)


def test_gap_codes_take_more_room_when_asked():
    module = bench()
    law = dco.period_function(1.12)
    plain, wide = module.gap_codes(law), module.gap_codes(law, 0.055)
    assert wide[0] < plain[0] and wide[-1] > plain[-1]
    assert set(plain) < set(wide)


def test_extend_gaps_takes_more_codes_when_asked():
    module = bench()
    gaps = module.segment_points([27, 28, 29])
    both = [(4.25e9, 4.39e9), (4.10e9, 4.30e9), (3.65e9, 3.80e9)]
    assert module.extend_gaps(gaps, both, 4) == [23, 24, 25, 26, 30, 31, 32, 33]
    start = module.segment_points([1, 2])
    assert module.extend_gaps(start, [(4.25e9, 4.39e9), (3.55e9, 3.80e9)], 4) == [0]


def run_with_failures(monkeypatch, tmp_path, messages):
    """run_points with spice.run raising each message in turn; returns the decks it was given."""
    decks = []

    def fake_run(deck, workdir, expect=()):
        decks.append(Path(deck).read_text())
        (Path(workdir) / (Path(deck).stem + ".log")).write_text("log\n")
        raise dco.spice.SimulationError(messages[len(decks) - 1])

    monkeypatch.setattr(dco.spice, "run", fake_run)
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt bias iref itail iring idc vdd vss\n.ends bias\n"
                     + "".join((dco.ROOT / "analog" / f"dco_{bank}.sp").read_text()
                               for bank in ("coarse", "fine")))
    with pytest.raises(dco.spice.SimulationError):
        dco.run_points("probe", "header.sp", cells, tmp_path, [dco.Point(10, 32, periods=2)])
    return decks


def test_run_points_retries_a_failed_operating_point_without_noopiter(monkeypatch, tmp_path):
    decks = run_with_failures(monkeypatch, tmp_path, [
        "ngspice exited with 1 on dco.sp: Error: The operating point could not be simulated successfully.",
        "second failure"])
    assert len(decks) == 2
    assert dco.NO_OP_ITERATION in decks[0] and dco.NO_OP_ITERATION not in decks[1]
    assert (tmp_path / "probe_gmin_stepping.log").is_file()


def test_run_points_does_not_retry_other_failures(monkeypatch, tmp_path):
    decks = run_with_failures(monkeypatch, tmp_path, ["ngspice log of dco.sp shows: timestep too small"])
    assert len(decks) == 1


# ANCHORED PERIOD ESTIMATE

def anchors_from(period, codes=((0, 0), (32, 32), (63, 63))):
    return [(coarse, fine, 1 / period(coarse, fine)) for coarse, fine in codes]


CODES = [(0, 0), (5, 40), (17, 3), (29, 32), (44, 63), (63, 0), (63, 63)]


@pytest.mark.parametrize("scale", [0.895, 1.0, 1.19 * 1.12])
def test_anchored_law_keeps_a_scaled_law(scale):
    law = dco.anchored_law(anchors_from(dco.period_function(scale)))
    for coarse, fine in CODES:
        assert law(coarse, fine) == pytest.approx(dco.expected_period(coarse, fine, scale), rel=1e-12)


def test_anchored_law_follows_an_added_load():
    # a fixed load adds the same period at every code, which two anchors carry exactly
    def loaded(coarse, fine):
        return 0.9 * dco.expected_period(coarse, fine) + 30e-12

    law = dco.anchored_law(anchors_from(loaded, ((0, 0), (63, 63))))
    for coarse, fine in CODES:
        assert law(coarse, fine) == pytest.approx(loaded(coarse, fine), rel=1e-12)


def test_anchored_law_bends_at_the_middle_anchor():
    typical = dco.expected_period
    anchors = [(0, 0, 1 / (1.2 * typical(0, 0))), (32, 32, 1 / (1.1 * typical(32, 32))),
               (63, 63, 1 / typical(63, 63))]
    law = dco.anchored_law(anchors)
    for coarse, fine, frequency in anchors:
        assert law(coarse, fine) == pytest.approx(1 / frequency, rel=1e-12)
    # halfway in the typical period between two anchors is halfway in the measured one
    low, middle = typical(0, 0), typical(32, 32)
    coarse = min(range(33), key=lambda code: abs(typical(code, 32) - 0.5 * (low + middle)))
    share = (typical(coarse, 32) - low) / (middle - low)
    expected = 1.2 * low + share * (1.1 * middle - 1.2 * low)
    assert law(coarse, 32) == pytest.approx(expected, rel=1e-12)


def test_anchored_law_either_order():
    anchors = [(0, 0, 6.105e9), (32, 32, 4.379e9), (63, 63, 3.281e9)]
    forward, backward = dco.anchored_law(anchors), dco.anchored_law(anchors[::-1])
    shuffled = dco.anchored_law([anchors[1], anchors[2], anchors[0]])
    for coarse, fine in CODES:
        assert forward(coarse, fine) == backward(coarse, fine) == shuffled(coarse, fine)


def test_anchored_law_garbled_raises():
    good = [(0, 0, 6.1e9), (32, 32, 4.4e9), (63, 63, 3.3e9)]
    with pytest.raises(ValueError):
        dco.anchored_law(good[:1])
    with pytest.raises(ValueError):
        dco.anchored_law([(0, 0, 6.1e9), (32, 32, np.nan), (63, 63, 3.3e9)])
    with pytest.raises(ValueError):
        dco.anchored_law([(0, 0, 6.1e9), (32, 32, 0.0), (63, 63, 3.3e9)])
    with pytest.raises(ValueError):
        dco.anchored_law([(0, 0, 6.1e9), (0, 0, 6.0e9)])
    with pytest.raises(ValueError):
        dco.anchored_law([(0, 0), (63, 63)])
    # a slower code 0 than code 63 is a swapped or garbled measurement
    with pytest.raises(dco.DcoError):
        dco.anchored_law([(0, 0, 3.3e9), (32, 32, 4.4e9), (63, 63, 6.1e9)])


def test_lay_out_takes_a_scale_or_a_law():
    by_scale = [dco.Point(10, 32, periods=2), dco.Point(40, 0, periods=3)]
    by_law = [dco.Point(10, 32, periods=2), dco.Point(40, 0, periods=3)]
    stop = dco.lay_out(by_scale, 1.19)
    assert dco.lay_out(by_law, dco.period_function(1.19)) == pytest.approx(stop, rel=1e-12)
    assert [point.measured for point in by_law] == pytest.approx([point.measured for point in by_scale])


# CODE CHOICE AT A CROSSING

# Code 0/0, 32/32 and 63/63 at ff 100 C with doubled wire loads (before the anchors, the base
# landed at 4.51 GHz there).
FF_HOT_WIRE_X2 = [(0, 0, 6.105e9), (32, 32, 4.3791e9), (63, 63, 3.281e9)]


@pytest.mark.parametrize("anchors", [FF_HOT_WIRE_X2, anchors_from(dco.period_function(1.0)),
                                     anchors_from(dco.period_function(1.19 * 1.12))])
def test_schedule_puts_the_base_and_the_sweep_on_target(anchors):
    module = bench()
    law = dco.anchored_law(anchors)
    gaps, sweep, proportional = module.schedule(law)
    base = proportional[0]
    assert 1 / law(base.coarse, base.fine) == pytest.approx(module.BASE_HZ, rel=1e-3)
    assert all((point.coarse, point.fine) == (base.coarse, base.fine) for point in proportional)
    assert [point.lanes for point in proportional[1:-1]] == [lanes for _, lanes, _ in module.PROPORTIONAL]
    assert proportional[0].lanes == proportional[-1].lanes == (0, 0, 0, 0)
    # the sweep's coarse code is the one nearest 4.4 GHz at fine mid
    costs = [abs(law(coarse, 32) - 1 / module.BAND[1]) for coarse in range(64)]
    assert sweep[0].coarse == int(np.argmin(costs))
    assert 1 / law(sweep[0].coarse, 32) == pytest.approx(module.BAND[1], rel=0.01)
    codes = [point.coarse for point in gaps[::2]]
    assert 1 / law(codes[0], 0) > module.BAND[1] and 1 / law(codes[-1], 63) < module.BAND[0]


def test_nearest_fine_between_codes():
    module = bench()
    law = dco.period_function(1.0)
    below, above = law(29, 20), law(29, 21)
    assert module.nearest_fine(1 / (0.7 * below + 0.3 * above), law, 29) == 20
    assert module.nearest_fine(1 / (0.3 * below + 0.7 * above), law, 29) == 21
    # beyond the bank the end code is taken
    assert module.nearest_fine(1 / law(29, 0) * 1.01, law, 29) == 0
    assert module.nearest_fine(1 / law(29, 63) * 0.99, law, 29) == 63


# READING ON THE EIGHT TAPS

def taps(frequency, stop, skew=0.0):
    """Eight ring taps 45 degrees apart, the odd ones (dummies) early by skew seconds."""
    t, _ = square(frequency, stop)
    waves = []
    for index in range(8):
        delay = index / 8 / frequency - (skew if index % 2 else 0.0)
        waves.append(square(frequency, stop, delay=delay)[1])
    return t, waves


def test_clocks_frequency_known_taps():
    t, waves = taps(4.0e9, 3e-9, skew=6e-12)
    assert dco.clocks_frequency(t, waves, 0.35, 0.2e-9, 2.9e-9) == pytest.approx(4.0e9, rel=1e-6)


def test_clocks_frequency_of_one_clock_is_the_window_frequency():
    t, v = square(4.4e9, 3e-9, duty=0.45)
    assert (dco.clocks_frequency(t, [v], 0.35, 0.3e-9, 2.7e-9)
            == dco.window_frequency(t, v, 0.35, 0.3e-9, 2.7e-9))


@pytest.mark.parametrize("start", [0.5e-9 + offset * 0.25e-9 / 16 for offset in range(16)])
def test_tap_room_holds_a_whole_period_anywhere(start):
    # one period and TAP_ROOM of another, wherever the window opens against the edges
    period = 1 / 4.0e9
    t, waves = taps(4.0e9, 2e-9, skew=6e-12)
    stop = start + (1 + dco.TAP_ROOM) * period
    assert dco.clocks_frequency(t, waves, 0.35, start, stop) == pytest.approx(4.0e9, rel=1e-6)
    # clk0 alone needs more room
    with pytest.raises(ValueError):
        for offset in range(16):
            opens = start + offset * period / 16
            dco.window_frequency(t, waves[0], 0.35, opens, opens + (1 + dco.TAP_ROOM) * period)


def test_clocks_frequency_needs_a_clock():
    t, _ = square(4.0e9, 1e-9)
    with pytest.raises(ValueError):
        dco.clocks_frequency(t, [], 0.35, 0.1e-9, 0.9e-9)


def test_point_room_must_lie_inside_a_period():
    assert dco.Point(10, 10).room == 0.6
    for room in (0, -0.1, 1.0):
        with pytest.raises(ValueError):
            dco.Point(10, 10, room=room)


def test_lay_out_takes_the_room():
    points = [dco.Point(10, 32, periods=2, settle=0.5, room=0.2), dco.Point(12, 32, periods=1)]
    stop = dco.lay_out(points, 1.0)
    first = dco.expected_period(10, 32)
    assert points[0].start == dco.START
    assert points[0].measured == pytest.approx(dco.START + 0.5 * first)
    assert points[0].stop == pytest.approx(dco.START + 2.7 * first)
    assert stop == pytest.approx(points[0].stop + 1.9 * dco.expected_period(12, 32))


@pytest.mark.parametrize("probes", [("v(clk0)",), dco.TAPS[:4]])
def test_run_points_refuses_short_room_without_every_tap(tmp_path, probes):
    with pytest.raises(ValueError):
        dco.run_points("short", "header.sp", tmp_path / "cells.sp", tmp_path,
                       [dco.Point(10, 32, room=dco.TAP_ROOM)], probes=probes)
    with pytest.raises(ValueError):
        dco.run_points("shorter", "header.sp", tmp_path / "cells.sp", tmp_path,
                       [dco.Point(10, 32, room=0.1)], probes=dco.TAPS)


# PROPORTIONAL STEPS FROM THE BASE LINE

def laid_out_proportional(frequencies):
    module = bench()
    _, _, proportional = module.schedule(dco.anchored_law(anchors_from(dco.period_function(1.0))))
    dco.lay_out(proportional, 1.0)
    return module, proportional, {id(point): value for point, value in zip(proportional, frequencies)}


def test_proportional_steps_known_loads():
    module, points, frequency = laid_out_proportional([4.000e9, 4.013e9, 3.988e9, 4.012e9, 3.989e9, 4.000e9])
    steps = module.proportional_steps(points, frequency)
    assert steps == pytest.approx({"up_a": 13e6, "dn_a": 12e6, "up_b": 12e6, "dn_b": 11e6}, abs=1)


def test_proportional_steps_follow_a_drifting_base():
    # the base drifts by 10 MHz across the loads; each load sits 12 MHz from the line
    module, points, frequency = laid_out_proportional([0] * 6)
    middles = [(point.measured + point.stop) / 2 for point in points]
    drift = lambda time: 4.0e9 + 10e6 * (time - middles[0]) / (middles[-1] - middles[0])
    for point, middle, (_, _, direction) in zip(points[1:-1], middles[1:-1], module.PROPORTIONAL):
        frequency[id(point)] = drift(middle) + direction * 12e6
    frequency[id(points[0])], frequency[id(points[-1])] = drift(middles[0]), drift(middles[-1])
    assert module.proportional_steps(points, frequency) == pytest.approx(
        {"up_a": 12e6, "dn_a": 12e6, "up_b": 12e6, "dn_b": 12e6}, abs=1)
    # with the bases swapped the drift reads as steps several MHz off
    swapped = dict(frequency)
    swapped[id(points[0])], swapped[id(points[-1])] = drift(middles[-1]), drift(middles[0])
    steps = module.proportional_steps(points, swapped)
    assert steps["up_a"] < 8e6 and steps["dn_b"] < 8e6


def test_proportional_steps_sign_catches_a_swapped_load():
    module, points, frequency = laid_out_proportional([4.000e9, 3.987e9, 4.012e9, 4.012e9, 3.989e9, 4.000e9])
    steps = module.proportional_steps(points, frequency)
    assert steps["up_a"] == pytest.approx(-13e6, abs=1) and steps["dn_a"] == pytest.approx(-12e6, abs=1)


def test_proportional_steps_garbled_raise():
    module, points, frequency = laid_out_proportional([4.000e9, 4.013e9, 3.988e9, 4.012e9, 3.989e9, 4.000e9])
    with pytest.raises(ValueError):
        module.proportional_steps(points[:-1], frequency)
    bad = dict(frequency)
    bad[id(points[2])] = float("nan")
    with pytest.raises(ValueError):
        module.proportional_steps(points, bad)
    with pytest.raises(ValueError):
        module.proportional_steps(points[::-1], frequency)
    with pytest.raises(KeyError):
        module.proportional_steps(points, {})
