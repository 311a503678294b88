import math

import numpy as np


class FixpointError(RuntimeError):
    pass


# WHOLE-PERIOD AVERAGE

def period_average(t, values, t_from, period, count=1):
    """Mean of each waveform over count whole periods from t_from.

    The trapezoidal rule runs on the run's own points, with the window's ends interpolated.
    A window of whole periods of a periodic stimulus carries no imbalance of its own, which a
    window of any other length would.
    """
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise FixpointError("time must be a finite vector of at least two points")
    if np.any(np.diff(t) <= 0):
        raise FixpointError("time must rise")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise FixpointError(f"the window needs a whole number of periods, got {count!r}")
    for name, value in (("t_from", t_from), ("period", period)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise FixpointError(f"{name} must be a finite number, got {value!r}")
    if period <= 0:
        raise FixpointError(f"the period must be positive, got {period!r}")
    t_to = t_from + count * period
    if t_from < t[0] or t_to > t[-1]:
        raise FixpointError(f"the window {t_from:.6e} to {t_to:.6e} s is not inside the run "
                            f"({t[0]:.6e} to {t[-1]:.6e} s)")
    if not values:
        raise FixpointError("no waveform to average")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    means = {}
    for name, wave in values.items():
        wave = np.asarray(wave, float)
        if wave.shape != t.shape:
            raise FixpointError(f"{name} has {wave.size} points against {t.size} times")
        samples = np.concatenate(([np.interp(t_from, t, wave)], wave[inside],
                                  [np.interp(t_to, t, wave)]))
        if not np.all(np.isfinite(samples)):
            raise FixpointError(f"{name} is not finite inside the window")
        means[name] = float(np.trapezoid(samples, times) / (t_to - t_from))
    return means


# SECANT SEARCH

def _evaluate(function, x, size, label):
    try:
        value = np.asarray(function(x.copy()), float)
    except (TypeError, ValueError) as error:
        raise FixpointError(f"{label} gave no usable result: {error}") from None
    if value.shape != (size,) or not np.all(np.isfinite(value)):
        raise FixpointError(f"{label} must give {size} finite values, got {value!r}")
    return value


def jacobian(function, x, steps):
    """Forward-difference slopes of function at x, one step a coordinate, and its value at x."""
    x = np.asarray(x, float)
    base = _evaluate(function, x, x.size, "the slope's base point")
    columns = []
    for index, step in enumerate(steps):
        moved = x.copy()
        moved[index] += step
        columns.append((_evaluate(function, moved, x.size, f"the slope of coordinate {index}")
                        - base) / step)
    return np.column_stack(columns), base


def solve(residual, start, steps, tolerance, iterations, slope=None, largest=None):
    """The point where every residual vanishes, by the secant method in several dimensions.

    The search begins from a finite-difference Jacobian at start and takes Broyden's update
    after each step. A step is cut to largest on its largest coordinate when largest is given,
    so that a slope taken where the map is shallow cannot throw the search far past a root
    where it is steep. slope, when given, stands in for residual in the Jacobian's own runs,
    for example a cheaper estimate whose bias cancels in the differences. The search ends at
    the first evaluated point whose next step is within tolerance on every coordinate, and
    fails when iterations steps do not reach one. The result holds that point, its residual,
    the next step, the steps taken and the evaluations of residual and of slope.
    """
    x = np.asarray(start, float)
    steps = np.asarray(steps, float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise FixpointError("the start must be a finite vector")
    if steps.shape != x.shape or not np.all(np.isfinite(steps)) or np.any(steps == 0):
        raise FixpointError("every coordinate needs a finite nonzero step")
    if not (isinstance(tolerance, (int, float)) and math.isfinite(tolerance) and tolerance > 0):
        raise FixpointError(f"the tolerance must be positive, got {tolerance!r}")
    if largest is not None and not (isinstance(largest, (int, float)) and math.isfinite(largest)
                                    and largest > tolerance):
        raise FixpointError(f"the largest step must exceed the tolerance, got {largest!r}")
    if isinstance(iterations, bool) or not isinstance(iterations, int) or iterations < 1:
        raise FixpointError(f"the iteration count must be a whole number of at least 1, "
                            f"got {iterations!r}")

    counts = {"residual": 0, "slope": 0}

    def counted(function, kind):
        def call(point):
            counts[kind] += 1
            return function(point)
        return call

    run = counted(residual, "residual")
    if slope is None:
        matrix, value = jacobian(run, x, steps)
    else:
        matrix = jacobian(counted(slope, "slope"), x, steps)[0]
        value = _evaluate(run, x, x.size, "the residual at the start")
    taken = 0
    while True:
        try:
            move = np.linalg.solve(matrix, -value)
        except np.linalg.LinAlgError:
            raise FixpointError(f"the Jacobian is singular after {taken} steps") from None
        if not np.all(np.isfinite(move)):
            raise FixpointError(f"the step after {taken} steps is not finite")
        if np.all(np.abs(move) <= tolerance):
            return {"x": x, "residual": value, "next_step": move, "iterations": taken,
                    "evaluations": counts["residual"], "slope_evaluations": counts["slope"]}
        if taken == iterations:
            raise FixpointError(f"no fixed point within {iterations} steps: the next step is "
                                f"still {np.max(np.abs(move)):.3g} against a tolerance of "
                                f"{tolerance:.3g}")
        if largest is not None and np.max(np.abs(move)) > largest:
            move = move * (largest / np.max(np.abs(move)))
        moved = x + move
        found = _evaluate(run, moved, x.size, f"the residual after step {taken + 1}")
        # Broyden's good update
        matrix = matrix + np.outer(found - value - matrix @ move, move) / (move @ move)
        x, value = moved, found
        taken += 1
