import numpy as np
import pytest

from orx8 import measure
from orx8.prbs import prbs7

UNIT_INTERVAL = 125e-12
RAMP = 0.2 * UNIT_INTERVAL  # 0-100 % edge of the synthetic eye
SWING = 0.1  # V, each side of zero


def trapezoid(levels, shifts, delay, margin=3):
    """A PWL waveform holding levels[k] around bit centre delay + (k + 0.5) UI, with each level change ramped around boundary k + shifts[k]."""
    start = delay - margin * UNIT_INTERVAL
    points = [(start, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = delay + (index + shifts[index]) * UNIT_INTERVAL
            points.append((centre - RAMP / 2, levels[index - 1]))
            points.append((centre + RAMP / 2, levels[index]))
    points.append((delay + (len(levels) + margin) * UNIT_INTERVAL, levels[-1]))
    time, value = np.array(points).T
    return time, value


def centres(count, delay):
    return delay + (np.arange(count) + 0.5) * UNIT_INTERVAL


# Runs of three bits let a weak level fill a whole run, so its middle bit stays flat at every phase.
BITS = [0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0]


def levels_of(bits, weak_ones=(), weak_zeros=()):
    levels = [SWING if bit else -SWING for bit in bits]
    for index in weak_ones:
        levels[index] = 0.6 * SWING
    for index in weak_zeros:
        levels[index] = -0.8 * SWING
    return levels


def shifts_of(bits, early, late):
    """Alternate early and late zero crossings on the data transitions."""
    shifts = [0.0] * len(bits)
    toggle = True
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            shifts[index] = early if toggle else late
            toggle = not toggle
    return shifts


# CROSSINGS

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 2.0, 0.0, 2.0, 0.0])


def test_crossings_by_edge():
    assert np.allclose(measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall"), [1.75, 3.75])
    assert np.allclose(measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "both"), [0.25, 1.75, 2.25, 3.75])


def test_crossing_interpolates_towards_the_right_end():
    assert measure.crossings([0.0, 1.0], [0.0, 4.0], 1.0, "rise") == pytest.approx([0.25])
    assert measure.crossings([0.0, 1.0], [4.0, 0.0], 1.0, "fall") == pytest.approx([0.75])


def test_crossings_none_is_empty():
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 5.0, "both").size == 0


@pytest.mark.parametrize("arguments", [
    (TRIANGLE_T, TRIANGLE_V, 0.5, "up"),
    (TRIANGLE_T[::-1], TRIANGLE_V, 0.5, "rise"),
    (TRIANGLE_T, TRIANGLE_V[:-1], 0.5, "rise"),
    (TRIANGLE_T, np.array([0.0, np.nan, 0.0, 2.0, 0.0]), 0.5, "rise"),
    ([], [], 0.5, "rise"),
    (TRIANGLE_T, TRIANGLE_V, float("nan"), "rise"),
])
def test_crossings_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        measure.crossings(*arguments)


# FREQUENCY

def test_frequency_of_a_sine():
    time = np.arange(0, 10e-9, 1e-12)
    wave = 0.3 + 0.2 * np.sin(2 * np.pi * 1.3e9 * time)
    assert measure.frequency(time, wave, 0.3, 0.2e-9, 9.8e-9) == pytest.approx(1.3e9, rel=1e-5)


def test_frequency_keeps_to_its_window():
    time = np.arange(0, 20e-9, 1e-12)
    phase = np.where(time < 10e-9, 1e9 * time, 10 + 2e9 * (time - 10e-9))
    wave = np.sin(2 * np.pi * phase)
    assert measure.frequency(time, wave, 0.0, 0.2e-9, 9.9e-9) == pytest.approx(1e9, rel=1e-5)
    assert measure.frequency(time, wave, 0.0, 10.1e-9, 19.9e-9) == pytest.approx(2e9, rel=1e-5)


def test_frequency_too_few_crossings_raises():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(ValueError, match="crossings"):
        measure.frequency(time, wave, 0.0, 0.5e-9, 2.5e-9)


@pytest.mark.parametrize("window", [(5e-9, 1e-9), (-1e-9, 5e-9), (1e-9, 11e-9)])
def test_frequency_bad_window_raises(window):
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(ValueError):
        measure.frequency(time, wave, 0.0, *window)


# SAMPLE AND DECIDE

def test_sample_interpolates():
    assert np.allclose(measure.sample([0.0, 2.0], [1.0, 5.0], [0.5, 2.0]), [2.0, 5.0])


def test_sample_outside_raises():
    with pytest.raises(ValueError):
        measure.sample([0.0, 2.0], [1.0, 5.0], [2.5])
    with pytest.raises(ValueError):
        measure.sample([0.0, 2.0], [1.0, 5.0], [])


def test_decide():
    values = [0.3, -0.2, 0.0, 1e-9]
    assert measure.decide(values) == [1, 0, 0, 1]
    assert measure.decide(values, threshold=0.25) == [1, 0, 0, 0]
    assert measure.decide(values, threshold=-0.25) == [1, 1, 1, 1]


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [[0.1, 0.2]]])
def test_decide_bad_input_raises(values):
    with pytest.raises(ValueError):
        measure.decide(values)


# BIT STREAMS

def test_count_errors():
    assert measure.count_errors([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    assert measure.count_errors([0, 0], [0, 0]) == 0


@pytest.mark.parametrize("pair", [([1, 0], [1, 0, 1]), ([], []), ([1, 2], [1, 0]), ([1, 0], [0.5, 0])])
def test_count_errors_bad_input_raises(pair):
    with pytest.raises(ValueError):
        measure.count_errors(*pair)


@pytest.mark.parametrize("shift", [0, 5, 20])
def test_align_finds_the_shift_with_errors(shift):
    sent = prbs7(200)
    received = list(sent[shift:shift + 127])
    for index in (3, 50, 90):
        received[index] ^= 1
    found, errors, runner_up = measure.align(received, sent, 20)
    assert (found, errors) == (shift, 3)
    assert runner_up > 40


def test_align_reports_a_tie():
    sent = [0, 1] * 40
    found, errors, runner_up = measure.align(sent[:60], sent, 4)
    assert (found, errors, runner_up) == (0, 0, 0)


def test_align_short_sent_raises():
    sent = prbs7(140)
    with pytest.raises(ValueError, match="cannot cover"):
        measure.align(sent[:127], sent, 20)


@pytest.mark.parametrize("max_shift", [0, -1, 2.0])
def test_align_bad_shift_raises(max_shift):
    sent = prbs7(200)
    with pytest.raises(ValueError):
        measure.align(sent[:100], sent, max_shift)


def test_edge_order_errors_known_counts():
    data = [0, 0, 1, 1, 1, 0]
    assert measure.edge_order_errors(data, [0, 1, 1, 0, 1]) == 1
    assert measure.edge_order_errors(data, [1, 0, 0, 1, 0]) == 2
    assert measure.edge_order_errors(data, [0, 0, 1, 1, 0]) == 0


def test_edge_order_errors_catch_a_misplaced_stream():
    line = prbs7(255)
    data, edges = line[0::2], line[1::2]
    # an edge sample at a transition may go either way, so take the later bit
    assert measure.edge_order_errors(data, [data[index + 1] for index in range(len(data) - 1)]) == 0
    assert measure.edge_order_errors(data[1:], edges[:len(data) - 2]) > 20


def test_edge_order_errors_bad_length_raises():
    with pytest.raises(ValueError):
        measure.edge_order_errors([0, 0, 1], [0, 0, 1])
    with pytest.raises(ValueError):
        measure.edge_order_errors([0], [])


# EYE

def test_eye_of_a_clean_trapezoid():
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), [0.0] * len(BITS), delay)
    result = measure.eye(time, wave, centres(len(BITS), delay), BITS, UNIT_INTERVAL)
    assert result["height"] == pytest.approx(2 * SWING, rel=1e-9)
    assert result["width"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("weak_ones, weak_zeros", [((1, 2, 3), (19, 20, 21)), ((22, 23, 24), (4, 5, 6))])
def test_eye_height_takes_lowest_one_and_highest_zero(weak_ones, weak_zeros):
    delay = 40e-12
    levels = levels_of(BITS, weak_ones, weak_zeros)
    time, wave = trapezoid(levels, [0.0] * len(BITS), delay)
    result = measure.eye(time, wave, centres(len(BITS), delay), BITS, UNIT_INTERVAL)
    assert result["height"] == pytest.approx(1.4 * SWING, rel=1e-9)


@pytest.mark.parametrize("early, late", [(-0.1, 0.15), (0.15, -0.1)])
def test_eye_width_from_crossing_spread(early, late):
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), shifts_of(BITS, early, late), delay)
    result = measure.eye(time, wave, centres(len(BITS), delay), BITS, UNIT_INTERVAL)
    assert result["width"] == pytest.approx(0.75, abs=1e-9)
    assert result["height"] == pytest.approx(2 * SWING, rel=1e-9)


def test_eye_of_inverted_waveform_is_closed():
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), [0.0] * len(BITS), delay)
    result = measure.eye(time, -wave, centres(len(BITS), delay), BITS, UNIT_INTERVAL)
    assert result["height"] == pytest.approx(-2 * SWING, rel=1e-9)
    assert result["width"] == 0.0


def test_eye_width_with_crossings_on_the_fold():
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), shifts_of(BITS, -0.1, 0.15), delay)
    grid = centres(len(BITS), delay + UNIT_INTERVAL / 2)
    result = measure.eye(time, wave, grid, BITS, UNIT_INTERVAL)
    assert result["width"] == pytest.approx(0.75, abs=1e-9)


def test_eye_width_shrinks_with_a_mid_bit_crossing():
    # one 1 dips to -SWING at its centre, so a pair of crossings lands 0.1 UI either side of the centre
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), [0.0] * len(BITS), delay)
    centre = centres(len(BITS), delay)[10]
    dip = np.array([centre - 0.2 * UNIT_INTERVAL, centre, centre + 0.2 * UNIT_INTERVAL])
    keep = (time < dip[0]) | (time > dip[-1])
    order = np.argsort(np.concatenate((time[keep], dip)))
    time = np.concatenate((time[keep], dip))[order]
    wave = np.concatenate((wave[keep], [SWING, -SWING, SWING]))[order]
    result = measure.eye(time, wave, centres(len(BITS), delay), BITS, UNIT_INTERVAL)
    assert result["width"] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("change", ["short_wave", "factor_of_two_ui", "one_bit_value", "length", "phases"])
def test_eye_bad_input_raises(change):
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), [0.0] * len(BITS), delay)
    arguments = dict(t=time, vdiff=wave, bit_times=centres(len(BITS), delay), bits=BITS,
                     unit_interval=UNIT_INTERVAL)
    if change == "short_wave":
        arguments["bit_times"] = centres(len(BITS), delay + 4 * UNIT_INTERVAL)
    elif change == "factor_of_two_ui":
        arguments["unit_interval"] = 2 * UNIT_INTERVAL
    elif change == "one_bit_value":
        arguments["bits"] = [1] * len(BITS)
    elif change == "length":
        arguments["bits"] = BITS[:-1]
    elif change == "phases":
        arguments["phases"] = 1
    with pytest.raises(ValueError):
        measure.eye(**arguments)


# LATENCY

@pytest.mark.parametrize("delay", [10e-12, 70e-12])
def test_latency_of_a_symmetric_eye(delay):
    time, wave = trapezoid(levels_of(BITS), shifts_of(BITS, -0.1, 0.1), delay)
    search = np.arange(-60e-12, 140e-12, 0.5e-12)
    found = measure.latency(time, wave, centres(len(BITS), 0.0), BITS, UNIT_INTERVAL, search)
    assert found == pytest.approx(delay, abs=1e-12)


def test_latency_centres_a_lopsided_eye():
    # crossings from -0.1 to +0.15 UI leave a flat top from -0.25 to +0.3 UI about the bit centre
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), shifts_of(BITS, -0.1, 0.15), delay)
    search = np.arange(-30e-12, 110e-12, 0.5e-12)
    found = measure.latency(time, wave, centres(len(BITS), 0.0), BITS, UNIT_INTERVAL, search)
    assert found == pytest.approx(delay + 0.025 * UNIT_INTERVAL, abs=1e-12)


def test_latency_top_at_search_end_raises():
    delay = 40e-12
    time, wave = trapezoid(levels_of(BITS), [0.0] * len(BITS), delay)
    search = np.arange(30e-12, 50e-12, 0.5e-12)
    with pytest.raises(ValueError, match="end of the search"):
        measure.latency(time, wave, centres(len(BITS), 0.0), BITS, UNIT_INTERVAL, search)


@pytest.mark.parametrize("search", [(0.0, 100e-12), (0.0, 100e-12, 1e-12), []])
def test_latency_bad_search_raises(search):
    time, wave = trapezoid(levels_of(BITS), [0.0] * len(BITS), 40e-12)
    with pytest.raises(ValueError):
        measure.latency(time, wave, centres(len(BITS), 0.0), BITS, UNIT_INTERVAL, search)


# ENERGY

def test_energy_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -1e-3)
    # 0.7 V * 1 mA / 8 Gb/s = 87.5 fJ
    assert measure.energy_pj_per_bit(time, current, 0.7, 1e-9, 9e-9, 8e9) == pytest.approx(0.0875, rel=1e-9)


def test_energy_keeps_to_its_window():
    time = np.array([0.0, 4e-9, 4e-9 + 1e-15, 10e-9])
    current = np.array([-3e-3, -3e-3, -1e-3, -1e-3])
    energy = measure.energy_pj_per_bit(time, current, 0.7, 5e-9, 9e-9, 8e9)
    assert energy == pytest.approx(0.0875, rel=1e-6)


def test_energy_subtracts_returned_charge():
    time = np.array([0.0, 3e-9, 3e-9 + 1e-15, 4e-9])
    current = np.array([-1e-3, -1e-3, 1e-3, 1e-3])
    # net 0.5 mA: 2 mA ns delivered over 4 ns
    energy = measure.energy_pj_per_bit(time, current, 0.7, 0.0, 4e-9, 8e9)
    assert energy == pytest.approx(0.0875 / 2, rel=1e-6)


def test_energy_of_a_sinking_supply_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="sinks"):
        measure.energy_pj_per_bit(time, np.full(time.size, 1e-3), 0.7, 1e-9, 9e-9, 8e9)


@pytest.mark.parametrize("arguments", [
    (0.7, 1e-9, 11e-9, 8e9),
    (0.7, 5e-9, 5e-9, 8e9),
    (-0.7, 1e-9, 9e-9, 8e9),
    (0.7, 1e-9, 9e-9, 0.0),
    (0.7, 1e-9, float("nan"), 8e9),
])
def test_energy_bad_input_raises(arguments):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, np.full(time.size, -1e-3), *arguments)
