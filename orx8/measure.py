import math
import numbers

import numpy as np

EDGES = ("rise", "fall", "both")
BIT_SPACING_TOLERANCE = 1e-6  # relative, between bit_times and the unit interval
PLATEAU = 0.01  # fraction of the opening range that counts as the top in latency


# INPUT CHECKS

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v):
    t = _vector("time", t)
    v = _vector("waveform", v)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, waveform {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time must increase at every point")
    return t, v


def _window(t, t_from, t_to):
    t_from = _finite("t_from", t_from)
    t_to = _finite("t_to", t_to)
    if t_from >= t_to:
        raise ValueError(f"empty window {t_from!r} .. {t_to!r}")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from!r} .. {t_to!r} is outside the waveform {t[0]!r} .. {t[-1]!r}")
    return t_from, t_to


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def _bit_grid(bit_times, bits, unit_interval):
    times = _vector("bit_times", bit_times)
    bits = _bits("bits", bits)
    unit_interval = _positive("unit_interval", unit_interval)
    if times.size != bits.size:
        raise ValueError(f"{times.size} bit times for {bits.size} bits")
    if bits.min() == bits.max():
        raise ValueError("an eye needs both ones and zeros")
    spacing = np.diff(times)
    if not np.allclose(spacing, unit_interval, rtol=BIT_SPACING_TOLERANCE, atol=0):
        raise ValueError("bit times are not spaced by one unit interval")
    return times, bits, unit_interval


# WAVEFORMS

def crossings(t, v, level, edge):
    """Linearly interpolated times at which v crosses level."""
    t, v = _waveform(t, v)
    level = _finite("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    selected = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(selected)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, t_from, t_to):
    """Mean frequency from the rising crossings inside the window, in Hz."""
    t, v = _waveform(t, v)
    t_from, t_to = _window(t, t_from, t_to)
    times = crossings(t, v, level, "rise")
    times = times[(times >= t_from) & (times <= t_to)]
    if times.size < 3:
        raise ValueError(f"{times.size} rising crossings in the window, need at least 3")
    return (times.size - 1) / (times[-1] - times[0])


def sample(t, v, times):
    """Values of v at the given times, linearly interpolated."""
    t, v = _waveform(t, v)
    times = _vector("sample times", times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times reach outside the waveform")
    return np.interp(times, t, v)


def decide(values, threshold=0.0):
    """1 where a value is above the threshold, else 0."""
    values = _vector("values", values)
    threshold = _finite("threshold", threshold)
    return [int(value > threshold) for value in values]


# BIT STREAMS

def count_errors(received, expected):
    received = _bits("received", received)
    expected = _bits("expected", expected)
    if received.size != expected.size:
        raise ValueError(f"{received.size} received bits against {expected.size} expected")
    return int(np.count_nonzero(received != expected))


def align(received, sent, max_shift):
    """Shift s in 0..max_shift with the fewest errors of received[i] against sent[i + s], the errors, and the best count among the other shifts."""
    received = _bits("received", received)
    sent = _bits("sent", sent)
    if isinstance(max_shift, bool) or not isinstance(max_shift, numbers.Integral) or max_shift < 1:
        raise ValueError(f"max_shift must be an integer of at least 1, got {max_shift!r}")
    if sent.size < received.size + max_shift:
        raise ValueError(f"{sent.size} sent bits cannot cover {received.size} received bits "
                         f"at a shift of {max_shift}")
    errors = [count_errors(received, sent[shift:shift + received.size])
              for shift in range(max_shift + 1)]
    best = int(np.argmin(errors))
    runner_up = min(errors[:best] + errors[best + 1:])
    return best, errors[best], runner_up


def edge_order_errors(data, edges):
    """Count the k with D(k) == D(k+1) but E(k) != D(k)."""
    data = _bits("data", data)
    edges = _bits("edges", edges)
    if edges.size != data.size - 1:
        raise ValueError(f"{edges.size} edge samples for {data.size} data samples, need one fewer")
    steady = data[:-1] == data[1:]
    return int(np.count_nonzero(steady & (edges != data[:-1])))


# EYE

def _opening(t, v, times, bits):
    values = sample(t, v, times)
    return values[bits == 1].min() - values[bits == 0].max()


def eye(t, vdiff, bit_times, bits, unit_interval, phases=64):
    """Height: best (lowest 1 minus highest 0) over phases; width: widest gap between the zero crossings folded onto one UI, over the UI, or 0 if the eye is closed."""
    t, v = _waveform(t, vdiff)
    times, bits, unit_interval = _bit_grid(bit_times, bits, unit_interval)
    if isinstance(phases, bool) or not isinstance(phases, numbers.Integral) or phases < 2:
        raise ValueError(f"phases must be an integer of at least 2, got {phases!r}")

    offsets = ((np.arange(phases) + 0.5) / phases - 0.5) * unit_interval
    height = max(_opening(t, v, times + offset, bits) for offset in offsets)

    # Without a zero crossing between the bits, no phase separates them at 0 V.
    zero = crossings(t, v, 0.0, "both")
    zero = zero[(zero > times[0]) & (zero < times[-1])]
    if height <= 0 or zero.size == 0:
        return {"height": float(height), "width": 0.0}

    # Gaps are taken around the circle to keep a crossing cluster on the fold in one piece.
    index = np.searchsorted(times, zero, side="right") - 1
    phase = np.sort(np.mod(zero - times[index], unit_interval))
    gaps = np.append(np.diff(phase), phase[0] + unit_interval - phase[-1])
    return {"height": float(height), "width": float(gaps.max() / unit_interval)}


def latency(t, vdiff, bit_times, bits, unit_interval, search):
    """Delay from search that maximises the opening at the bit centres (middle of the top 1 % of the opening range)."""
    t, v = _waveform(t, vdiff)
    times, bits, unit_interval = _bit_grid(bit_times, bits, unit_interval)
    delays = _vector("search", search)
    if delays.size < 3 or not np.all(np.diff(delays) > 0):
        raise ValueError("search must hold at least three increasing delays")

    openings = np.array([_opening(t, v, times + delay, bits) for delay in delays])
    best = int(np.argmax(openings))
    floor = openings[best] - PLATEAU * (openings[best] - openings.min())
    first = best
    while first > 0 and openings[first - 1] >= floor:
        first -= 1
    last = best
    while last < delays.size - 1 and openings[last + 1] >= floor:
        last += 1

    # A top that runs into either end of the search may continue beyond it.
    if first == 0 or last == delays.size - 1:
        raise ValueError("the best opening reaches an end of the search range")
    return float((delays[first] + delays[last]) / 2)


# SUPPLY

def energy_pj_per_bit(t, i_supply, vdd, t_from, t_to, bit_rate):
    """Energy that a supply delivers per bit over the window, in pJ, from ngspice's branch current (negative when delivering)."""
    t, current = _waveform(t, i_supply)
    t_from, t_to = _window(t, t_from, t_to)
    vdd = _positive("vdd", vdd)
    bit_rate = _positive("bit_rate", bit_rate)

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    delivered = -np.interp(times, t, current)
    charge = np.trapezoid(delivered, times)
    if charge <= 0:
        raise ValueError("the supply sinks net charge over the window")
    power = vdd * charge / (t_to - t_from)
    return power / bit_rate * 1e12
