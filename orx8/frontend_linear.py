import math

import numpy as np

from model.params import FrontEndParams
from orx8 import blocks, lane, measure

I_PP = 5e-6  # the linear eye stays near a tenth of the LA's swing
DCO_HZ = 4e9
CLOCKS = {"clk0": 0.0, "clk90": 0.25, "clk180": 0.5, "clk270": 0.75}  # share of a DCO period
CLOCK_STREAMS = {"clk0": "d0", "clk90": "e90", "clk180": "d180", "clk270": "e270"}
SOURCE_EDGE = 20e-12  # 0-100 % of the ideal pulse ahead of the driver
QUADRATURE_LIMIT = 0.02  # of a period, each phase against its place


class FrontEndLinearError(RuntimeError):
    pass


# NETWORK

def clock_lines(period, delay):
    """Four clock drivers, each an ideal pulse into two inverters sized like the clock buffer's
    last two stages, on their own supply vdd_clocks. Every clock starts low at t = 0.

    delay is the pulse start of clk0, and the other phases follow at their quarter periods.
    """
    if not (math.isfinite(period) and period > 0 and math.isfinite(delay) and delay >= 0):
        raise FrontEndLinearError(f"bad clock period {period!r} or delay {delay!r}")
    lines = ["Vclocks vdd_clocks 0 {vdd}"]
    width = period / 2 - SOURCE_EDGE
    for clock, share in CLOCKS.items():
        start = delay + share * period
        lines += [
            f"V{clock}_ideal {clock}_ideal 0 pulse(0 {{vdd}} {start:.6e} {SOURCE_EDGE:.6e} "
            f"{SOURCE_EDGE:.6e} {width:.6e} {period:.6e})",
            f"N{clock}_mid_p {clock}_mid {clock}_ideal vdd_clocks vdd_clocks pmos_lvt nfin=2 l=20n",
            f"N{clock}_mid_n {clock}_mid {clock}_ideal 0 0 nmos_lvt nfin=2 l=20n",
            f"N{clock}_out_p {clock} {clock}_mid vdd_clocks vdd_clocks pmos_lvt nfin=4 l=20n",
            f"N{clock}_out_n {clock} {clock}_mid 0 0 nmos_lvt nfin=4 l=20n",
            f"Cw_{clock}_mid {clock}_mid 0 {{wire_cap*wire_scale}}",
            f"Cw_{clock} {clock} 0 {{clock_wire_cap*wire_scale}}",
        ]
    return lines


def sampler_lines(inputs=("la_p", "la_n")):
    """The four samplers on their clocks, with the lane's wire loads on their outputs."""
    lines = []
    for clock, stream in CLOCK_STREAMS.items():
        lines.append(f"xsampler_{stream} {inputs[0]} {inputs[1]} {clock} {stream} {stream}_b "
                     "vdd_samplers 0 sampler")
        lines += [f"Cw_{net} {net} 0 {{wire_cap*wire_scale}}" for net in (stream, f"{stream}_b")]
    lines.append(".nodeset " + " ".join(f"v({stream})=0" for stream in CLOCK_STREAMS.values()))
    return lines


def clocked_network(photocurrent, period, delay):
    """The front end as the lane connects it, its samplers clocked from the bench."""
    return "\n".join([blocks.front_end_network(photocurrent, samplers=False),
                      *sampler_lines(), *clock_lines(period, delay)])


def clock_network(period, delay, voltages):
    """The clock drivers and samplers alone, the sampler inputs held at the LA's operating point."""
    lines = ["Vsamplers vdd_samplers 0 {vdd}",
             f"Vla_p la_p 0 {voltages['la_p']:.9g}",
             f"Vla_n la_n 0 {voltages['la_n']:.9g}",
             *sampler_lines(), *clock_lines(period, delay)]
    return "\n".join(lines)


# CLOCK TIMING

def clock_timing(t, clocks, vdd, t_from, period):
    """Rising edges of each clock after t_from, and their phase against clk0's.

    clocks maps each name of CLOCKS to its waveform. Returns clk0's last rising edge, the
    mean period of clk0, the 20-80 % rise time of clk0, and the largest phase error of a
    clock from its place, as a share of the period. A clock with fewer than two edges after
    t_from fails.
    """
    missing = [name for name in CLOCKS if name not in clocks]
    if missing:
        raise FrontEndLinearError("no waveform for " + ", ".join(missing))
    if not (math.isfinite(period) and period > 0):
        raise FrontEndLinearError(f"period must be positive, got {period!r}")
    edges = {}
    for name in CLOCKS:
        found = measure.crossings(t, clocks[name], vdd / 2, "rise")
        found = found[found >= t_from]
        if found.size < 2:
            raise FrontEndLinearError(f"{name} has {found.size} rising edges after "
                                      f"{t_from:.4e} s, need 2")
        edges[name] = found
    reference = edges["clk0"]
    measured_period = float(np.mean(np.diff(reference)))
    error = 0.0
    for name, share in CLOCKS.items():
        place = (edges[name] - reference[0]) / measured_period - share
        error = max(error, float(np.max(np.abs(place - np.round(place)))))
    rise = clock_rise(t, clocks["clk0"], vdd, t_from)
    return {"last_edge": float(reference[-1]), "period": measured_period, "rise": rise,
            "phase_error": error}


def clock_rise(t, clock, vdd, t_from):
    """Mean 20-80 % rise time of the edges after t_from."""
    starts = measure.crossings(t, clock, 0.2 * vdd, "rise")
    ends = measure.crossings(t, clock, 0.8 * vdd, "rise")
    times = []
    for start in starts[starts >= t_from]:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise FrontEndLinearError("no whole rising edge of the clock")
    return float(np.mean(times))


# OPENING WHERE THE SAMPLERS DECIDE

DATA_CLOCKS = tuple(clock for clock, stream in CLOCK_STREAMS.items() if stream.startswith("d"))


def data_clock_edges(t, clocks, vdd):
    """Mid-rise instants of the data samplers' clocks, in time order.

    A StrongARM's tail turns on as its clock rises, so the rising edge is the sampling instant.
    The edge samplers' clocks are not read.
    """
    missing = [name for name in DATA_CLOCKS if name not in clocks]
    if missing:
        raise FrontEndLinearError("no waveform for " + ", ".join(missing))
    edges = [measure.crossings(t, clocks[name], vdd / 2, "rise") for name in DATA_CLOCKS]
    return np.sort(np.concatenate(edges))


def edge_places(edges, first_centre, bit_count, first, unit_interval=lane.UNIT_INTERVAL):
    """Bit and phase (UI, signed, from the bit centre) of each edge on bits first onwards.

    Bit k is centred at first_centre + k UI. An edge more than a quarter UI from its nearest
    centre fails, as a clock far from the bit centres does, and so does a bit with two edges
    or none.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise FrontEndLinearError("clock edges must be a list of finite times")
    index = np.round((edges - first_centre) / unit_interval).astype(int)
    phase = (edges - first_centre) / unit_interval - index
    keep = (index >= first) & (index < bit_count)
    if np.any(np.abs(phase[keep]) > 0.25):
        raise FrontEndLinearError("a data clock edge lies more than a quarter UI from a bit centre")
    if not np.array_equal(np.sort(index[keep]), np.arange(first, bit_count)):
        raise FrontEndLinearError(f"bits {first} to {bit_count - 1} need one data clock edge "
                                  f"each, found {np.count_nonzero(keep)} edges")
    return index[keep], phase[keep]


def opening(values, bits):
    """Lowest 1 minus highest 0."""
    values = np.asarray(values, float)
    bits = np.asarray(bits)
    if values.shape != bits.shape or not np.all(np.isfinite(values)):
        raise FrontEndLinearError("each bit needs one finite value")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise FrontEndLinearError("the clock edges fall on too few bits to hold both values")
    return float(values[bits == 1].min() - values[bits == 0].max())


def opening_at_edges(t, vdiff, edges, first_centre, sent, first, unit_interval=lane.UNIT_INTERVAL):
    """Opening of vdiff at the data clock edges that fall on bits first onwards."""
    sent = np.asarray(sent)
    index, phase = edge_places(edges, first_centre, sent.size, first, unit_interval)
    values = measure.sample(t, vdiff, first_centre + (index + phase) * unit_interval)
    return opening(values, sent[index])


def model_opening(frontend, sent, index, delays, i_pp):
    """The model's opening on bits index of sent, each read delays after its photodiode centre.

    The delays are the transistors' own, from each bit's photodiode centre to its data clock
    edge, so the model is read at the same instants relative to the bits and its latency is
    compared too.
    """
    sent = np.asarray(sent)
    index = np.asarray(index)
    delays = np.asarray(delays, float)
    if index.ndim != 1 or index.shape != delays.shape or index.size == 0 \
            or not np.issubdtype(index.dtype, np.integer):
        raise FrontEndLinearError("each compared bit needs one delay")
    if np.any(index < 0) or np.any(index >= sent.size):
        raise FrontEndLinearError("a compared bit lies off the sequence")
    if not np.all(np.isfinite(delays)):
        raise FrontEndLinearError("the delays must be finite")
    times = (index + 0.5) * frontend.unit_interval + delays
    return opening(frontend.waveform(sent, times, i_pp), sent[index])


# START STATE

def settle_failures(at_first, settled, limit=lane.SETTLE_LIMIT):
    """Messages for each node further than limit from its settled value at the first compared bit."""
    failures = []
    for name, value in settled.items():
        if name not in at_first:
            raise FrontEndLinearError(f"no value of {name} at the first compared bit")
        for label, number in ((name, at_first[name]), (f"settled {name}", value)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) \
                    or not math.isfinite(number):
                raise FrontEndLinearError(f"{label} must be a finite number, got {number!r}")
        if abs(at_first[name] - value) > limit:
            failures.append(f"{name} is {1e3 * (at_first[name] - value):.2f} mV from its "
                            "settled value at the first compared bit")
    return failures


# MODEL

def front_end_params(small, curve):
    """The model's front-end parameters from the small-signal and limiting measurements.

    The power-up time is not measured here and does not enter the eye, so it is NaN.
    """
    for key in ("frequency", "transfer", "noise_in_arms", "low_corner_hz", "power_w"):
        if key not in small:
            raise FrontEndLinearError(f"small-signal result lacks {key}")
    for key in ("v_linear", "v_out"):
        if key not in curve:
            raise FrontEndLinearError(f"limiting curve lacks {key}")
    frequency = np.asarray(small["frequency"], float)
    transfer = np.asarray(small["transfer"], complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 2:
        raise FrontEndLinearError("the transfer needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise FrontEndLinearError("the transfer holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FrontEndLinearError("the transfer's frequencies must be positive and rising")
    return FrontEndParams(
        freq_hz=frequency,
        transimpedance=transfer,
        v_linear=np.asarray(curve["v_linear"], float),
        v_out=np.asarray(curve["v_out"], float),
        noise_in_arms=float(small["noise_in_arms"]),
        low_corner_hz=float(small["low_corner_hz"]),
        powerup_s=math.nan,
        power_w=float(sum(small["power_w"][block] for block in blocks.FRONT_BLOCKS)),
    )


class FrontEndOnly:
    """The part of a parameter set that model.frontend.FrontEnd reads."""

    def __init__(self, frontend):
        self.frontend = frontend
