import numpy as np
import pytest

from orx8 import prbs
from orx8.fixpoint import FixpointError, period_average, solve

# Three held nodes coupled through a large loop gain, as the offset filter and the S2D
# reference are: plain iteration of x <- x + residual(x) diverges on it.
COUPLING = np.array([[-150.0, 148.0, 40.0],
                     [146.0, -152.0, -38.0],
                     [0.0, 0.0, -1.0]])
ROOT = np.array([0.4490, 0.4512, 0.3141])
IDLE = np.array([0.4526, 0.4526, 0.3142])
STEPS = np.full(3, 0.25e-3)


def linear(x):
    return COUPLING @ (np.asarray(x) - ROOT)


def mildly_nonlinear(x):
    error = np.asarray(x) - ROOT
    return COUPLING @ np.tanh(error / 0.05) * 0.05 + 0.2 * error ** 2


# SECANT SEARCH

def test_plain_iteration_diverges_on_the_coupled_map():
    x = IDLE.copy()
    for _ in range(20):
        x = x + linear(x)
    assert np.max(np.abs(x - ROOT)) > 1.0


@pytest.mark.parametrize("residual", [linear, mildly_nonlinear])
def test_solver_finds_the_known_root(residual):
    found = solve(residual, IDLE, STEPS, tolerance=20e-6, iterations=8)
    assert np.max(np.abs(found["x"] - ROOT)) < 20e-6
    assert np.all(np.abs(found["next_step"]) <= 20e-6)
    assert found["evaluations"] == found["iterations"] + 1 + 3


def test_linear_map_needs_one_step():
    found = solve(linear, IDLE, STEPS, tolerance=1e-6, iterations=3)
    assert found["iterations"] == 1
    np.testing.assert_allclose(found["x"], ROOT, atol=1e-9)


def growing_slope(x):
    """The common mode's slope grows fast toward one side, as the LA's does under data."""
    error = np.asarray(x) - ROOT
    common = (error[0] + error[1]) / 2
    bend = 3e-3 * (np.exp(common / 3e-3) - 1) - common
    return COUPLING @ error + np.array([-4.0, -4.0, 0.0]) * bend


def test_step_limit_holds_a_shallow_start_short_of_overshoot():
    start = ROOT - np.array([4.5e-3, 4.5e-3, 0.1e-3])
    free = solve(growing_slope, start, STEPS, tolerance=20e-6, iterations=12)
    held = solve(growing_slope, start, STEPS, tolerance=20e-6, iterations=12, largest=2e-3)
    assert np.max(np.abs(held["x"] - ROOT)) < 40e-6
    assert held["iterations"] < free["iterations"]


def test_slope_runs_are_counted_apart_and_their_bias_cancels():
    def biased(x):
        return linear(x) + np.array([3e-3, -2e-3, 1e-3])

    found = solve(linear, IDLE, STEPS, tolerance=1e-6, iterations=3, slope=biased)
    np.testing.assert_allclose(found["x"], ROOT, atol=1e-9)
    assert found["slope_evaluations"] == 4
    assert found["evaluations"] == 2


def test_search_without_a_root_fails():
    def no_root(x):
        return np.asarray(x) ** 2 + 1.0

    with pytest.raises(FixpointError, match="no fixed point within 4 steps"):
        solve(no_root, IDLE, STEPS, tolerance=20e-6, iterations=4)


def test_flat_residual_fails():
    with pytest.raises(FixpointError, match="singular"):
        solve(lambda x: np.ones(3), IDLE, STEPS, tolerance=20e-6, iterations=4)


@pytest.mark.parametrize("garbled", [
    lambda x: np.array([np.nan, 0.0, 0.0]),
    lambda x: np.zeros(2),
    lambda x: None,
    lambda x: ["a", "b", "c"],
])
def test_garbled_residual_fails(garbled):
    with pytest.raises(FixpointError):
        solve(garbled, IDLE, STEPS, tolerance=20e-6, iterations=4)


@pytest.mark.parametrize("arguments", [
    {"steps": np.zeros(3)},
    {"steps": np.full(2, 1e-3)},
    {"tolerance": 0.0},
    {"iterations": 0},
    {"iterations": 2.5},
    {"largest": 10e-6},
])
def test_bad_settings_fail(arguments):
    settings = {"steps": STEPS, "tolerance": 20e-6, "iterations": 4, **arguments}
    with pytest.raises(FixpointError):
        solve(linear, IDLE, **settings)


# WHOLE-PERIOD AVERAGE

UNIT = 125e-12


def prbs7_wave(bits, start, points_per_bit=64):
    """0.3 V plus 0.2 V for a one, with linear edges of a fifth of a bit, on an uneven grid."""
    corners = [(0.0, 0.3 + 0.2 * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            corners += [((index - 0.1) * UNIT, 0.3 + 0.2 * bits[index - 1]),
                        ((index + 0.1) * UNIT, 0.3 + 0.2 * bits[index])]
    t = np.arange(len(bits) * points_per_bit) * UNIT / points_per_bit
    t = t + 0.3 * UNIT / points_per_bit * np.sin(np.arange(t.size))
    t[0] = 0.0
    times, levels = zip(*corners)
    return t + start, np.interp(t, times, levels)


def test_whole_period_gives_the_known_mean_from_any_phase():
    # PRBS7 holds 64 ones a period
    t, wave = prbs7_wave(prbs.prbs7(400), 1e-9)
    expected = 0.3 + 0.2 * 64 / 127
    for first_bit in (16, 40, 101):
        means = period_average(t, {"wave": wave}, 1e-9 + first_bit * UNIT, 127 * UNIT)
        assert means["wave"] == pytest.approx(expected, abs=1e-5)
    two = period_average(t, {"wave": wave}, 1e-9 + 16 * UNIT, 127 * UNIT, count=2)
    assert two["wave"] == pytest.approx(expected, abs=1e-5)


def test_the_first_160_bits_lie_short_of_balance():
    bits = prbs.prbs7(160)
    assert sum(bits) * 2 - len(bits) == -12


def test_sine_mean_and_several_waveforms():
    t = np.linspace(0, 10e-9, 20001)
    waves = {"a": 0.3 + 0.2 * np.sin(2 * np.pi * t / 1e-9), "b": -1e-9 + 0 * t}
    means = period_average(t, waves, 0.37e-9, 1e-9, count=3)
    assert means["a"] == pytest.approx(0.3, abs=1e-6)
    assert means["b"] == pytest.approx(-1e-9, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    {"t_from": 8e-9},                   # window runs past the end
    {"t_from": -1e-9},                  # window starts before the run
    {"count": 0},
    {"count": 1.5},
    {"period": -1e-9},
    {"period": float("nan")},
])
def test_window_outside_or_malformed_fails(arguments):
    t = np.linspace(0, 10e-9, 101)
    settings = {"t_from": 1e-9, "period": 1e-9, "count": 3, **arguments}
    with pytest.raises(FixpointError):
        period_average(t, {"a": np.ones(t.size)}, **settings)


def test_garbled_waveform_fails():
    t = np.linspace(0, 10e-9, 101)
    broken = np.ones(t.size)
    broken[20] = np.nan
    with pytest.raises(FixpointError, match="not finite"):
        period_average(t, {"a": broken}, 1e-9, 1e-9, count=3)
    with pytest.raises(FixpointError, match="points against"):
        period_average(t, {"a": np.ones(50)}, 1e-9, 1e-9, count=3)
    with pytest.raises(FixpointError, match="no waveform"):
        period_average(t, {}, 1e-9, 1e-9, count=3)
    with pytest.raises(FixpointError, match="rise"):
        period_average(t[::-1], {"a": np.ones(t.size)}, 1e-9, 1e-9, count=3)
