import importlib.util
import json
import math
import resource
from pathlib import Path

import numpy as np

from orx8 import dco, lane, measure, spice, step as stepping, waves

ROOT = Path(__file__).resolve().parents[1]
LINK = ROOT / "channel" / "link.sp"

# FRONT END
AC_START = 1e4
AC_STOP = 100e9
AC_POINTS_PER_DECADE = 20
MID_BAND = 100e6  # transimpedance reference for the low corner
NOISE_START = 1e6
NOISE_STOP = 6e9
DECISION_STOP = 40e9  # the samplers see the whole LA band
POWERUP_RAMP = 1e-6
POWERUP_STOP = 80e-6
SETTLE_BAND = 2e-3  # V, offset filter difference and S2D reference
LIMIT_SPAN = 0.15  # V of LA input differential, each side
LIMIT_STEP = 1e-3
SLOPE_SPAN = 2e-3  # fine sweep around the origin for the small-signal slope
SLOPE_STEP = 1e-4
LIMIT_RANGE = 3.0  # v_linear must reach this many times the output swing
# The saturated LA output droops some 0.3 mV past its peak, because the last stage's input
# keeps rising. A larger fall means the curve is not a limiter.
FOLD_BACK = 0.01
FRONT_BLOCKS = ("tia", "dccancel", "s2d", "la", "bias")

# SAMPLER
OFFSET_SEEDS = 8
LA_OFFSET_SEEDS = 12  # the la_offset bench's first twelve draws
TIMING_CLOCK = (10e-12, 20e-12)  # delay and edge of the clock that starts the integration
TIMING_STEP = 0.5e-12
TIMING_STOP = 60e-12
TIMING_PROBES = ("v(clk)", "v(xsampler.sa_p)", "v(xsampler.sa_n)", "v(xsampler.tail)",
                 "v(xsampler.drain_p)", "v(xsampler.drain_n)")
PAIR_DENSITY_HZ = 1e9  # white region of the input device's drain noise
SAMPLER_INPUT = 0.02  # V differential, a clear decision each cycle
SAMPLER_PATTERN = (1, 1, 0, 0)  # one toggle every two cycles, as random data
SAMPLER_CYCLES = 8
SAMPLER_MEASURED = 4  # last cycles averaged for the supply power

# DCO
TARGET_HZ = 4e9
CLIMB_STEP = 8  # every other code of the training climb
CLIMB_TOP_HZ = 4.4e9  # top of the band, above the climb step past 4 GHz that the search visits
CLIMB_ROOM = 1.1  # the period law runs fast at the top codes when the wire loads double
SLOW_STEP = 16  # table codes below the target, every fourth code of the training climb
SAMPLE_PORTS = ("d0", "e90", "d180", "e270")
LANE_DECISIONS = ("up_a", "dn_a", "up_b", "dn_b")
# Sample levels (d0, e90, d180, e270) for each proportional state. The four states and the base
# are the fewest that separate the four decisions, because every state with d0 and d180 apart
# decides in both lanes. d0 stays low throughout, and only the last state moves a data sample.
PROPORTIONAL_STATES = (
    ("both_up", (0, 1, 1, 0)),
    ("both_dn", (0, 0, 1, 1)),
    ("up_a_dn_b", (0, 1, 1, 1)),
    ("lane_b_both", (0, 0, 0, 1)),
)
# From the edge sample's clock to the lane's own clock edge: the first capture is half a cycle
# after the sample, and the lane flop takes it on the next lane clock, three quarters later.
LANE_CLOCK_AFTER_SAMPLE = 1.25
# Periods from a level change to the earliest and the latest load change it can cause, by what
# changed. An edge sample waits up to a cycle for its first capture and three quarters more for
# the lane flop. A data sample can reach lane a half a cycle after its capture, and lane b only
# a cycle later. prop_en gates the outputs directly.
LOAD_DELAY = {"enable": (0.0, 0.3), "edge": (0.7, 2.1), "data": (0.45, 2.4)}
CLOCKS = ("clk0", "clk90", "clk180", "clk270")
# Buffered ring taps an eighth of a period apart. Their rising and falling edges are eight
# trains spread over the period, so a window of 1.125 periods holds a whole period of one.
TAPS = ("clk0", "xdco.dummy_ph1p", "clk90", "xdco.dummy_ph3p")
# Periods of the law a frequency window holds. With four taps and both edges, a window must
# be an eighth longer than the real period, and at ff devices with C 15 % high the ring
# runs 13 % slower than the ff law, so 1.2 missed a whole period there.
WINDOW = 1.5
POINT_SETTLE = 0.2  # periods after a change of a few bank units
JUMP_SETTLE = 1.0  # periods after a jump of many bank units
JUMP_UNITS = 4  # coarse units, or twice as many fine ones, that make a jump
# A coarse unit switched off leaves its plates pumped some 60 mV below ground, and they return
# through the bleed resistors with a time constant near 0.7 ns. Hot fast switches leak from the
# low plates into the ring meanwhile, which read 25 MHz slow at 0.665 V and 100 C one period
# after 8 units went off, so such a jump settles for three time constants.
PLATE_SETTLE = 2e-9
STATE_FILE = "ring_state.raw"
STATE_KEPT = "ring_state.json"
LAYOUT_MARGIN = 1.05  # layout period over the expected one


class BlocksError(RuntimeError):
    pass


def bench_module(name):
    """A bench script of benches/ loaded as a module, for its helper functions."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    if spec is None or not path.is_file():
        raise BlocksError(f"bench script not found: {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_deck(path, title, includes, body):
    text = "\n".join([title, *(f".include {item}" for item in includes), "", body, ".end", ""])
    Path(path).write_text(text)
    return Path(path)


# FRONT END DECKS

def front_end_network(photocurrent, samplers=True):
    """Photodiode, channel and front end as the lane connects them, one supply a block.

    The four samplers sit on la_p and la_n with their clock low, so their input pairs load the
    LA as in the lane while they are held in reset.
    """
    lines = [*(f"V{block} vdd_{block} 0 {{vdd}}" for block in FRONT_BLOCKS),
             "Vsamplers vdd_samplers 0 {vdd}",
             "Vring vdd_ring 0 {vdd}",
             photocurrent,
             "xlink ipd pad link",
             "Iref vdd_bias iref 20u"]
    for line in lane.FRONT_END:
        block = line.split()[-1]
        lines.append(line.replace(" vdd vss ", f" vdd_{block} 0 "))
    # ring mirror as the lane bench draws it
    lines.append("Rring vdd_ring iring 5k")
    for net in ("tia_out", "s2d_p", "s2d_n", "la_p", "la_n", "itail", "iring", "idc"):
        lines.append(f"Cw_{net} {net} 0 {{wire_cap*wire_scale}}")
    if samplers:
        lines += [f"xsampler_{stream} la_p la_n 0 {stream} {stream}_b vdd_samplers 0 sampler"
                  for stream in lane.STREAMS]
        # Each SR latch is set to one side, because its balanced state draws crowbar current.
        lines.append(".nodeset " + " ".join(f"v({stream})=0" for stream in lane.STREAMS))
    return "\n".join(lines)


def small_signal_deck(path, header, netlist):
    supplies = (*FRONT_BLOCKS, "samplers")
    power = [f"let {block}_w = -i(v{block})*v(vdd_{block})" for block in supplies]
    control = [
        # gmin stepping from the start, as the pmos diodes make the first Newton step singular
        ".option noopiter",
        ".control",
        "op",
        "print all",
        *power,
        "let la_out_v = v(la_p)-v(la_n)",
        "print " + " ".join(f"{block}_w" for block in supplies) + " la_out_v",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "let zt_re = real(v(la_p)-v(la_n))",
        "let zt_im = imag(v(la_p)-v(la_n))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ac.txt zt_re zt_im",
        f"noise v(la_p,la_n) ipd dec {AC_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise2",
        "let noise_in_arms = inoise_total",
        "print noise_in_arms",
        f"noise v(la_p,la_n) ipd dec {AC_POINTS_PER_DECADE} {NOISE_START:g} {DECISION_STOP:g}",
        "setplot noise4",
        "let la_noise_out_vrms = onoise_total",
        "print la_noise_out_vrms",
        ".endc",
    ]
    network = front_end_network(f"Ipd 0 ipd dc {lane.I_MEAN:g} ac 1")
    return write_deck(path, "orx8 blocks: front end small signal", [header, netlist, LINK],
                      network + "\n\n" + "\n".join(control))


def read_ac(path):
    """Frequency and complex transfer from a wrdata file of zt_re and zt_im."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or [name.lower() for name in lines[0]] != ["frequency", "zt_re", "zt_im"]:
        raise BlocksError(f"{path}: expected a frequency, zt_re, zt_im header and rows")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BlocksError(f"{path}: a row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise BlocksError(f"{path}: every row needs three fields")
    if not np.all(np.isfinite(rows)):
        raise BlocksError(f"{path}: NaN or infinite value")
    frequency = rows[:, 0]
    if np.any(frequency <= 0) or not np.all(np.diff(frequency) > 0):
        raise BlocksError(f"{path}: frequencies must be positive and increasing")
    return frequency, rows[:, 1] + 1j * rows[:, 2]


def low_corner(frequency, transfer, reference=MID_BAND):
    """Lowest frequency at which |transfer| rises through 3 dB below its value at reference."""
    frequency = np.asarray(frequency, float)
    level = 20 * np.log10(np.abs(np.asarray(transfer)))
    if frequency.size < 2 or not reference >= frequency[0] or not reference <= frequency[-1]:
        raise BlocksError("the sweep does not hold the reference frequency")
    if not np.all(np.isfinite(level)):
        raise BlocksError("transfer is zero or not finite")
    target = np.interp(np.log10(reference), np.log10(frequency), level) - 3.0
    below = level < target
    inside = frequency <= reference
    if not below[0]:
        raise BlocksError("the transfer is within 3 dB of mid band at the lowest frequency")
    rising = np.nonzero(below[:-1] & ~below[1:] & inside[1:])[0]
    if rising.size == 0:
        raise BlocksError("no low corner below the reference frequency")
    k = rising[0]
    share = (target - level[k]) / (level[k + 1] - level[k])
    return float(10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])))


def mid_band(frequency, transfer, reference=MID_BAND):
    """|transfer| at the reference frequency, interpolated against log frequency."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(transfer))
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise BlocksError("mid band needs matching frequency and transfer vectors")
    if not frequency[0] <= reference <= frequency[-1]:
        raise BlocksError("the sweep does not hold the mid-band frequency")
    value = float(np.interp(np.log10(reference), np.log10(frequency), magnitude))
    if not (math.isfinite(value) and value > 0):
        raise BlocksError("the mid-band transimpedance is not positive")
    return value


def small_signal(header, netlist, workdir):
    """Operating point, AC transfer, input noise, LA output noise and block power of the front end."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = small_signal_deck(workdir / "small_signal.sp", header, netlist)
    log = spice.run(deck, workdir, expect=["ac.txt"])
    voltages = lane.operating_point(log)
    frequency, transfer = read_ac(workdir / "ac.txt")
    power = {block: spice.meas(log, f"{block}_w") for block in (*FRONT_BLOCKS, "samplers")}
    if any(value <= 0 for value in power.values()):
        raise BlocksError(f"a front-end supply delivers no power: {power}")
    noise = spice.meas(log, "noise_in_arms")
    if not noise > 0:
        raise BlocksError("input noise is not positive")
    la_noise = spice.meas(log, "la_noise_out_vrms")
    if not la_noise > 0:
        raise BlocksError("LA output noise is not positive")
    return {
        "la_noise_out_vrms": la_noise,
        "voltages": voltages,
        "frequency": frequency,
        "transfer": transfer,
        "low_corner_hz": low_corner(frequency, transfer),
        "noise_in_arms": noise,
        "power_w": power,
        "la_out_v": spice.meas(log, "la_out_v"),
    }


# LIMITING CURVE

# Solver options of the LA's static sweep, tried in turn until a run's log is clean. Gmin
# stepping from the operating point's node values stalled once on a singular matrix at the ff
# state under data, which a 1 Tohm shunt on every node cleared, while at ss and 0 C the shunt
# itself gave one.
LIMITING_OPTIONS = ("noopiter", "noopiter rshunt=1e12")


def limiting_deck(path, header, netlist, voltages, options=LIMITING_OPTIONS[0]):
    held_nodes = ("xla.oc_p", "xla.oc_n")
    held = [f"Vhold_{node.replace('.', '_')} {node} 0 {voltages[node]:.9g}"
            for node in held_nodes]
    seeded = sorted(node for node in voltages
                    if node in ("la_p", "la_n")
                    or (node.startswith("xla.") and node not in held_nodes))
    if not any(node.startswith("xla.st") for node in seeded):
        raise BlocksError("the front-end operating point holds no LA stage node")
    lines = [
        "Vla vdd_la 0 {vdd}",
        "Vdiff diff 0 0",
        f"Binp inp 0 v = {voltages['s2d_p']:.9g} + 0.5*v(diff)",
        f"Binn inn 0 v = {voltages['s2d_n']:.9g} - 0.5*v(diff)",
        "xla inp inn la_p la_n vdd_la 0 la",
        # The offset filter is microseconds slow, so the data sees it held at its settled level.
        *held,
        # At ss and 0 C a gmin step from zero loses xla.st1n (singular matrix), so the sweep
        # starts from the front end's own operating point, which is this deck's at vdiff 0.
        ".nodeset " + " ".join(f"v({node})={voltages[node]:.9g}" for node in seeded),
        f".option {options}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdiff {-SLOPE_SPAN:g} {SLOPE_SPAN:g} {SLOPE_STEP:g}",
        "let vout = v(la_p)-v(la_n)",
        "wrdata limit_fine.txt vout",
        f"dc vdiff {-LIMIT_SPAN:g} {LIMIT_SPAN:g} {LIMIT_STEP:g}",
        "let vout = v(la_p)-v(la_n)",
        "wrdata limit_wide.txt vout",
        ".endc",
    ]
    return write_deck(path, "orx8 blocks: LA static limiting curve", [header, netlist],
                      "\n".join(lines))


def read_sweep(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or len(lines[0]) != 2 or lines[0][1].lower() != "vout":
        raise BlocksError(f"{path}: expected a sweep and vout header and rows")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BlocksError(f"{path}: a row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or not np.all(np.isfinite(rows)):
        raise BlocksError(f"{path}: rows must be two finite numbers")
    return rows[:, 0], rows[:, 1]


def origin_slope(v_in, v_out, span):
    """Slope of v_out against v_in from a straight-line fit over |v_in| <= span."""
    v_in, v_out = np.asarray(v_in, float), np.asarray(v_out, float)
    near = np.abs(v_in) <= span * (1 + 1e-9)
    if np.count_nonzero(near) < 3:
        raise BlocksError("fewer than three points around the origin")
    if not (np.any(v_in[near] < 0) and np.any(v_in[near] > 0)):
        raise BlocksError("the points around the origin do not straddle it")
    slope, intercept = np.polyfit(v_in[near], v_out[near], 1)
    if slope == 0 or not math.isfinite(slope):
        raise BlocksError("no small-signal slope at the origin")
    return float(slope), float(intercept)


def limiting_curve(v_in, v_out, slope, offset, range_ratio=LIMIT_RANGE):
    """The contract's (v_linear, v_out) form of a static sweep.

    v_linear is slope * v_in, the output without limiting, and v_out is taken less its value
    at the origin, which the parameter set carries as the LA residual. The sweep must reach
    range_ratio times the output swing on each side, and the curve may fall back by no more
    than FOLD_BACK of the swing.
    """
    v_in, v_out = np.asarray(v_in, float), np.asarray(v_out, float)
    if v_in.ndim != 1 or v_in.shape != v_out.shape or v_in.size < 5:
        raise BlocksError("the sweep needs at least five matching points")
    if not (np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))):
        raise BlocksError("the sweep holds a value that is not finite")
    if not (math.isfinite(slope) and slope != 0 and math.isfinite(offset)):
        raise BlocksError("slope and offset must be finite and the slope nonzero")
    order = np.argsort(v_in)
    v_in, v_out = v_in[order], v_out[order]
    if np.any(np.diff(v_in) <= 0):
        raise BlocksError("repeated input values in the sweep")
    linear = slope * v_in
    output = v_out - offset
    if slope < 0:
        linear, output = linear[::-1], output[::-1]
    swing = float(np.max(np.abs(output)))
    fall = float(np.max(np.maximum.accumulate(output) - output))
    if fall > FOLD_BACK * swing:
        raise BlocksError(f"the static curve falls back by {fall:.3g} V where it should limit")
    if linear[0] > -range_ratio * swing or linear[-1] < range_ratio * swing:
        raise BlocksError(f"the sweep reaches {linear[0]:.3g} .. {linear[-1]:.3g} V of v_linear, "
                          f"less than {range_ratio:g} times the {swing:.3g} V swing")
    return linear, output


def limiting(header, netlist, workdir, voltages, gain=None):
    """LA static curve in the contract's form, the slope at the origin and the output offset.

    gain, when given, scales v_linear in place of the slope at the origin. A curve measured
    away from the idle state, whose centre need not be steep, then keeps the idle curve's
    linear scale, which the model's transfer carries.
    """
    workdir = Path(workdir)
    for attempt, options in enumerate(LIMITING_OPTIONS):
        deck = limiting_deck(workdir / "limiting.sp", header, netlist, voltages, options)
        try:
            spice.run(deck, workdir, expect=["limit_fine.txt", "limit_wide.txt"])
            break
        except spice.SimulationError as error:
            if "singular matrix" not in str(error) or attempt == len(LIMITING_OPTIONS) - 1:
                raise
    fine_in, fine_out = read_sweep(workdir / "limit_fine.txt")
    wide_in, wide_out = read_sweep(workdir / "limit_wide.txt")
    slope, offset = origin_slope(fine_in, fine_out, SLOPE_SPAN / 2)
    keep = np.abs(wide_in) > SLOPE_SPAN * (1 + 1e-9)
    v_in = np.concatenate([fine_in, wide_in[keep]])
    v_out = np.concatenate([fine_out, wide_out[keep]])
    linear, output = limiting_curve(v_in, v_out, slope if gain is None else gain, offset)
    return {"v_linear": linear, "v_out": output, "gain": slope, "offset_v": offset,
            "swing_v": float(np.max(np.abs(output)))}


# POWER-UP

def powerup_deck(path, header, netlist):
    network = front_end_network(f"Ipd 0 ipd dc {lane.I_MEAN:g}")
    # Every supply starts at 0 V, so the samplers' inner nodes float in the first operating
    # point. A 1 Tohm shunt on each node gives them a path and moves the filter nodes, behind
    # their 47 Mohm, by some 20 uV.
    network += "\n.option rshunt=1e12"
    # At ss with R and C 15 % low the first plain Newton step at zero supply was singular at
    # a sampler's inner node, so gmin stepping starts at once. At ff, 0.665 V and 100 C the
    # trapezoidal rule stopped at the photodiode node during the ramp at 5 ns, while Gear's
    # method ran through there, at ff and at ss with R and C 15 % low, and its reference
    # settling times came within 0.01 us of the frontend_powerup bench's at all three.
    network += "\n.option noopiter method=gear"
    ramp = f"pwl(0 0 {POWERUP_RAMP:g} {{vdd}})"
    network = "\n".join(line.replace(" 0 {vdd}", f" 0 {ramp}") if line.startswith("V") else line
                        for line in network.splitlines())
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # The slowest node settles in tens of us, but the LA output leaves its rail within a
        # few ns once the common-mode loop comes out of saturation, where a 20 ns step stopped
        # at ff.
        f"tran 10n {POWERUP_STOP:g} 0 5n",
        "wrdata powerup.txt v(xla.oc_p) v(xla.oc_n) v(xs2d.ref) v(xdc.g)",
        ".endc",
    ]
    return write_deck(path, "orx8 blocks: front-end power-up", [header, netlist, LINK],
                      network + "\n\n" + "\n".join(control))


def settle_time(t, error, band):
    """Time after which |error| stays within band, 0 when it never leaves it.

    The last crossing out of the band is interpolated. A run that ends outside it fails.
    """
    t, error = np.asarray(t, float), np.abs(np.asarray(error, float))
    if t.ndim != 1 or t.shape != error.shape or t.size < 2:
        raise BlocksError("settling needs matching time and error vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))) or np.any(np.diff(t) <= 0):
        raise BlocksError("settling needs finite values and increasing time")
    if not band > 0:
        raise BlocksError("the settling band must be positive")
    outside = error > band
    if outside[-1]:
        raise BlocksError(f"still {error[-1]:.3g} V from the settled value at the end of the run")
    if not np.any(outside):
        return 0.0
    k = np.nonzero(outside)[0][-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]))


def powerup(header, netlist, workdir, voltages):
    """Settling of the offset filter difference, the S2D reference and the DC-cancellation
    loop's gate after a supply ramp."""
    workdir = Path(workdir)
    deck = powerup_deck(workdir / "powerup.sp", header, netlist)
    spice.run(deck, workdir, expect=["powerup.txt"])
    probes = ["v(xla.oc_p)", "v(xla.oc_n)", "v(xs2d.ref)", "v(xdc.g)"]
    data = waves.read_wrdata(workdir / "powerup.txt", probes)
    filter_settled = voltages["xla.oc_p"] - voltages["xla.oc_n"]
    filter_error = data["v(xla.oc_p)"] - data["v(xla.oc_n)"] - filter_settled
    reference_error = data["v(xs2d.ref)"] - voltages["xs2d.ref"]
    cancellation_error = data["v(xdc.g)"] - voltages["xdc.g"]
    times = {"filter_s": settle_time(data["time"], filter_error, SETTLE_BAND),
             "reference_s": settle_time(data["time"], reference_error, SETTLE_BAND),
             "cancellation_s": settle_time(data["time"], cancellation_error, SETTLE_BAND)}
    times["powerup_s"] = max(times.values())
    return times


# SAMPLER

def sampler_offsets(header, netlist, workdir, common_mode, seeds=OFFSET_SEEDS):
    """Input offset of seeded mismatched samplers, with the sampler offset bench's own search."""
    offset_bench = bench_module("sampler_offset")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sampler = offset_bench.subckt_lines(Path(netlist).read_text(), "sampler")
    copies = [offset_bench.mismatched_copy(sampler, f"sampler_seed{k}",
                                           np.random.default_rng(k + 1))
              for k in range(seeds)]
    try:
        simulate = offset_bench.simulated(workdir, Path(header).resolve(),
                                          Path(netlist).resolve(), copies,
                                          common_mode=common_mode)
        offsets = offset_bench.find_offsets(simulate, seeds)
        figures = offset_bench.figures(offsets * 1e3)
    except offset_bench.OffsetBenchError as error:
        raise BlocksError(f"sampler offset: {error}") from error
    return {"offsets_v": offsets, "offset_mean_v": figures["offset_mean_mv"] * 1e-3,
            "offset_sigma_v": figures["offset_sigma_mv"] * 1e-3, "seeds": seeds}


def sampler_timing_deck(path, header, netlist, common_mode):
    delay, edge = TIMING_CLOCK
    lines = [
        "Vsampler vdd_sampler 0 {vdd}",
        f"Vinp inp 0 {common_mode:.9g}",
        f"Vinn inn 0 {common_mode:.9g}",
        f"Vclock clock_ideal 0 pulse(0 {{vdd}} {delay:g} {edge:g} {edge:g} 1n 2n)",
        "Rclock clock_ideal clk 200",
        "Cw_clk clk 0 {clock_wire_cap*wire_scale}",
        "xsampler inp inn clk q qb vdd_sampler 0 sampler",
        "Cw_q q 0 {wire_cap*wire_scale}",
        "Cw_qb qb 0 {wire_cap*wire_scale}",
        "Nthreshold vdd_sampler vdd_sampler vdd_sampler vdd_sampler pmos_lvt nfin=8 l=20n $ as Nlatch_pp",
        ".control",
        "op",
        "let supply_v = v(vdd_sampler)",
        "let threshold_v = abs(@nthreshold[vth])",
        "print supply_v threshold_v",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIMING_STEP:g} {TIMING_STOP:g} 0 {TIMING_STEP:g}",
        "wrdata timing.txt " + " ".join(TIMING_PROBES),
        ".endc",
    ]
    return write_deck(path, "orx8 blocks: sampler integration time", [header, netlist],
                      "\n".join(lines))


def integration_window(t, clock, common, supply, threshold):
    """Start and end of the StrongARM's integration.

    It starts at the clock's first mid-rise and ends where the output common mode first
    falls one PMOS threshold below the supply, so that the PMOS latch pair conducts.
    """
    if not (math.isfinite(supply) and supply > 0 and math.isfinite(threshold)
            and 0 < threshold < supply):
        raise BlocksError(f"supply {supply!r} V and threshold {threshold!r} V do not fit")
    starts = measure.crossings(t, clock, supply / 2, "rise")
    if starts.size == 0:
        raise BlocksError("the clock never rises through mid supply")
    ends = measure.crossings(t, common, supply - threshold, "fall")
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise BlocksError("the output common mode never falls by a threshold after the clock")
    return float(starts[0]), float(ends[0])


def pair_noise_deck(path, header, netlist, gate_v, source_v, drain_v):
    lines = [
        f"Vgate gate 0 dc {gate_v:.9g} ac 1",
        f"Vsource source 0 {source_v:.9g}",
        f"Vdrain drain 0 {drain_v:.9g}",
        "Vsense drain inner 0",
        "Npair inner gate source 0 nmos_lvt nfin=48 l=20n $ as Ninp in the sampler",
        "Hsense current 0 Vsense 1",
        ".control",
        f"noise v(current) vgate lin 2 {PAIR_DENSITY_HZ:g} {10 * PAIR_DENSITY_HZ:g}",
        "setplot noise1",
        "let pair_density = inoise_spectrum[0]",
        "let pair_gm = onoise_spectrum[0]/inoise_spectrum[0]",
        "print pair_density pair_gm",
        ".endc",
    ]
    return write_deck(path, "orx8 blocks: sampler input device noise", [header, netlist],
                      "\n".join(lines))


def pair_noise(density_v, integration_s):
    """Input-referred rms voltage of the StrongARM pair from one device's white density.

    Each device's drain noise of one-sided density S integrates on the output nodes for T,
    against a signal charge of gm * v * T. The two devices give a charge variance of
    2 * (S / 2) * T, so v^2 = S / (gm^2 * T) = e^2 / T with e = sqrt(S) / gm.
    """
    if not (math.isfinite(density_v) and density_v > 0):
        raise BlocksError(f"the input device density {density_v!r} V/rtHz is not positive")
    if not (math.isfinite(integration_s) and integration_s > 0):
        raise BlocksError(f"the integration time {integration_s!r} s is not positive")
    return density_v / math.sqrt(integration_s)


def sampler_noise(header, netlist, workdir, common_mode):
    """The sampler's own input-referred noise over its integration time at the corner."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = sampler_timing_deck(workdir / "timing.sp", header, netlist, common_mode)
    log = spice.run(deck, workdir, expect=["timing.txt"])
    supply = spice.meas(log, "supply_v")
    threshold = spice.meas(log, "threshold_v")
    data = waves.read_wrdata(workdir / "timing.txt", list(TIMING_PROBES))
    t = data["time"]
    common = (data["v(xsampler.sa_p)"] + data["v(xsampler.sa_n)"]) / 2
    start, end = integration_window(t, data["v(clk)"], common, supply, threshold)

    # the input device at mid integration
    middle = (start + end) / 2
    source = float(np.interp(middle, t, data["v(xsampler.tail)"]))
    drain = float(np.interp(middle, t, (data["v(xsampler.drain_p)"]
                                        + data["v(xsampler.drain_n)"]) / 2))
    deck = pair_noise_deck(workdir / "pair_noise.sp", header, netlist, common_mode, source, drain)
    log = spice.run(deck, workdir)
    density = spice.meas(log, "pair_density")
    return {"vrms": pair_noise(density, end - start), "integration_s": end - start,
            "density_v": density, "gm_s": spice.meas(log, "pair_gm"),
            "threshold_v": threshold, "source_v": source, "drain_v": drain}


def decision_noise(la_out_vrms, sampler_vrms, transimpedance_ohm):
    """The decision noise set: LA and sampler noise referred to the input, added in power."""
    values = (la_out_vrms, sampler_vrms, transimpedance_ohm)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BlocksError(f"noise and transimpedance must be positive, got {values!r}")
    la_in = la_out_vrms / transimpedance_ohm
    sampler_in = sampler_vrms / transimpedance_ohm
    return {"in_arms": math.hypot(la_in, sampler_in), "la_in_arms": la_in,
            "sampler_in_arms": sampler_in, "sampler_vrms": sampler_vrms,
            "transimpedance_ohm": transimpedance_ohm, "band_hz": DECISION_STOP}


# LA RESIDUAL OFFSET

def la_offsets(header, netlist, workdir, seeds=LA_OFFSET_SEEDS):
    """Residual LA output offset of seeded mismatched front ends, with the la_offset bench's
    own settling. Sample k draws as the bench's sample k, so the seeds are its first ones."""
    offset_bench = bench_module("la_offset")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = netlist.read_text()
    try:
        inner = {cell: offset_bench.inner_nets(offset_bench.subckt_lines(text, cell))
                 for cell in ("bias", "s2d", "la")}
        nominal = offset_bench.nominal_point(workdir, header, netlist, LINK, inner)
        samples = list(range(seeds))
        runs = [offset_bench.settle_sample(workdir, header, netlist, k,
                                           offset_bench.sample_cells(text, k), nominal, inner,
                                           limited=False)
                for k in samples]
        dead, moving = offset_bench.failed_samples(runs, samples)
        if dead or moving:
            raise BlocksError("la offset: " + "; ".join(offset_bench.problems(dead, moving)))
        residuals = np.array([run["final"] for run in runs])
        figures = offset_bench.figures(residuals * 1e3)
    except offset_bench.OffsetBenchError as error:
        raise BlocksError(f"la offset: {error}") from error
    return {"residuals_v": residuals, "mean_v": figures["residual_mean_mv"] * 1e-3,
            "sigma_v": figures["residual_sigma_mv"] * 1e-3,
            "seeds": [offset_bench.SEED_OFFSET + k for k in samples]}


def sampler_power_deck(path, header, netlist, period, step=dco.STEP, *, common_mode):
    times, levels = [], []
    for cycle in range(SAMPLER_CYCLES):
        bit = SAMPLER_PATTERN[cycle % len(SAMPLER_PATTERN)]
        times.append(cycle * period)
        levels.append(SAMPLER_INPUT / 2 if bit else -SAMPLER_INPUT / 2)
    pairs = []
    for time, level in zip(times, levels):
        pairs += [(time, level), (time + period * 0.9, level)]
    half = " ".join(f"{time:.6e} {value:.6e}" for time, value in pairs)
    lines = [
        "Vsampler vdd_sampler 0 {vdd}",
        # input changes in the clock's low half, away from the decision
        f"Vhalf half 0 pwl({half})",
        f"Binp source_p 0 v = {common_mode:.9g} + v(half)",
        f"Binn source_n 0 v = {common_mode:.9g} - v(half)",
        "Rinp source_p inp 1k",
        "Rinn source_n inn 1k",
        f"Vclock clock_ideal 0 pulse(0 {{vdd}} {period / 2:.6e} 20p 20p {period / 2 - 20e-12:.6e} "
        f"{period:.6e})",
        "Rclock clock_ideal clk 200",
        "Cw_clk clk 0 {clock_wire_cap*wire_scale}",
        "xsampler inp inn clk q qb vdd_sampler 0 sampler",
        "Cw_q q 0 {wire_cap*wire_scale}",
        "Cw_qb qb 0 {wire_cap*wire_scale}",
        ".option noopiter",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {SAMPLER_CYCLES * period:.6e} 0 {step:g}",
        "wrdata sampler_power.txt i(vsampler) v(q)",
        ".endc",
    ]
    return write_deck(path, "orx8 blocks: sampler power", [header, netlist], "\n".join(lines))


def average_power(t, current, vdd, t_from, t_to):
    """Mean power in W delivered by a supply source whose branch current is current."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise BlocksError("no samples in the power window")
    span = t[inside][-1] - t[inside][0]
    power = -vdd * np.trapezoid(current[inside], t[inside]) / span
    if not power > 0:
        raise BlocksError("the supply delivers no power")
    return float(power)


def sampler_power(header, netlist, workdir, vdd, step=dco.STEP, *, common_mode):
    """Supply power of one sampler clocked near 4 GHz with data that toggles every other cycle."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    def write(value):
        return sampler_power_deck(workdir / "sampler_power.sp", header, netlist, 1 / TARGET_HZ,
                                  value, common_mode=common_mode)

    stepping.run(write, step, workdir, expect=["sampler_power.txt"], label="sampler_power")
    data = waves.read_wrdata(workdir / "sampler_power.txt", ["i(vsampler)", "v(q)"])
    if measure.crossings(data["time"], data["v(q)"], vdd / 2, "rise").size == 0:
        raise BlocksError("the sampler output never switched")
    stop = SAMPLER_CYCLES / TARGET_HZ
    return average_power(data["time"], data["i(vsampler)"], vdd,
                         stop - SAMPLER_MEASURED / TARGET_HZ, stop)


# DCO POINTS

def period_scale(corner, wire_scale):
    """The dco bench's period estimate against tt for a corner and wire load."""
    dco_bench = bench_module("dco")
    return dco_bench.CORNER_PERIOD.get(corner, 1.2) * (1 + 0.12 * (wire_scale - 1))


def expected_hz(coarse, fine, scale):
    return 1.0 / dco.expected_period(coarse, fine, scale)


def climb_codes(scale, top_hz=CLIMB_TOP_HZ, step=CLIMB_STEP, room=CLIMB_ROOM):
    """Every step-th coarse code from 63 down to the first expected above room * top_hz, at
    fine mid range, ending on code 0 where the estimate never gets there."""
    codes = []
    coarse = dco.COARSE_UNITS
    while coarse >= 0:
        codes.append(coarse)
        if expected_hz(coarse, 32, scale) > room * top_hz:
            return codes
        coarse -= step
    if codes[-1] != 0:
        codes.append(0)
    return codes


def nearest_codes(target_hz, scale, count=2):
    """The count coarse codes whose fine-mid frequency lies nearest target_hz."""
    costs = [abs(expected_hz(coarse, 32, scale) - target_hz)
             for coarse in range(dco.COARSE_UNITS + 1)]
    return sorted(int(code) for code in np.argsort(costs)[:count])


def training_codes(scale):
    """(coarse, fine) pairs for the table: the climb at fine 32, both fine ends at the coarse
    code nearest the target, and the two codes nearest the target at fine 32.

    The run goes from the fastest climb code down in frequency and takes the codes near the
    target on its way, so that no step switches more than one coarse unit off and no point
    waits for PLATE_SETTLE. Every step up to restart_code, where the ring's state is kept for
    the decks that restart it, switches units on, so that the kept plates are settled.
    """
    nearest, fine = restart_code(scale)
    near = nearest_codes(TARGET_HZ, scale)
    group = ([(coarse, fine) for coarse in near if coarse <= nearest]
             + [(nearest, 0), (nearest, dco.FINE_UNITS)]
             + [(coarse, fine) for coarse in near if coarse > nearest])
    climb = [coarse for coarse in reversed(climb_codes(scale)) if coarse not in near]
    faster = [coarse for coarse in climb if coarse < min(near)]
    slower = [coarse for coarse in climb if coarse > max(near)]
    # Below the target the search only compares the ring with the target, so the table
    # takes the slow codes every SLOW_STEP from the top code. The first climb code past the
    # near codes stays, since it bounds the search's last climb step.
    slower = [coarse for index, coarse in enumerate(slower)
              if index == 0 or (dco.COARSE_UNITS - coarse) % SLOW_STEP == 0]
    return ([(coarse, fine) for coarse in faster] + group
            + [(coarse, fine) for coarse in slower])


def restart_code(scale):
    """Codes at which the table run keeps the ring's state: fine mid range on the coarse code
    nearest the target, close to the proportional deck's codes."""
    return nearest_codes(TARGET_HZ, scale, count=1)[0], 32


def coarse_for(points, target_hz, fine=32):
    """Coarse code whose frequency at fine is nearest target_hz, from measured [coarse, fine, f]
    rows, with 1/f taken as straight between the two codes around the target."""
    rows = sorted((int(row[0]), float(row[2])) for row in points if row[1] == fine)
    if any(not (math.isfinite(f) and f > 0) for _, f in rows):
        raise BlocksError("measured frequencies must be finite and positive")
    for (low_code, low_hz), (high_code, high_hz) in zip(rows, rows[1:]):
        if low_hz >= target_hz >= high_hz and low_hz > high_hz:
            share = (1 / target_hz - 1 / low_hz) / (1 / high_hz - 1 / low_hz)
            return int(round(low_code + share * (high_code - low_code)))
    raise BlocksError(f"no two measured codes at fine {fine} lie around {target_hz / 1e9:g} GHz")


def clock_frequency(t, clocks, level, t_from, t_to):
    """Frequency in Hz from every whole period inside the window, rise to rise and fall to
    fall, of each waveform in clocks (ring taps on the time axis t)."""
    if not t_to > t_from:
        raise BlocksError(f"empty window {t_from!r} .. {t_to!r}")
    periods = []
    for clock in clocks:
        for edge in ("rise", "fall"):
            times = measure.crossings(t, clock, level, edge)
            periods.extend(np.diff(times[(times >= t_from) & (times <= t_to)]))
    if not periods:
        raise BlocksError(f"no whole clock period between {t_from:.4e} and {t_to:.4e} s")
    return 1.0 / float(np.mean(periods))


def code_settle(previous, code, period):
    """Time for the ring to settle after a change from previous to code (coarse, fine pairs)."""
    settle = POINT_SETTLE * period
    if previous is None:
        return settle
    if abs(code[0] - previous[0]) > JUMP_UNITS or abs(code[1] - previous[1]) > 2 * JUMP_UNITS:
        settle = JUMP_SETTLE * period
    if previous[0] - code[0] > JUMP_UNITS:
        settle = max(settle, PLATE_SETTLE)
    return settle


def code_schedule(codes, scale, start, previous=None):
    """One dco.Point a code pair from start, each held for its settling and its window.

    previous holds the codes of a kept ring state that the run restarts from. The first point
    then settles for at least JUMP_SETTLE periods, because the restart itself disturbs the ring.
    Returns the points and each one's measured window.
    """
    points, windows = [], []
    time = start
    for index, (coarse, fine) in enumerate(codes):
        point = dco.Point(coarse, fine, label="code")
        period = dco.expected_period(coarse, fine, scale)
        settle = code_settle(previous, (coarse, fine), period)
        if index == 0 and previous is not None:
            settle = max(settle, JUMP_SETTLE * period)
        point.start = time
        opens = time + settle
        windows.append((opens, opens + WINDOW * period))
        time = windows[-1][1]
        points.append(point)
        previous = (coarse, fine)
    return points, windows


def read_state(path, time=None):
    """Node voltages at the last time point of an ngspice binary raw file, by node name, or at
    the last point at or before time.

    Branch currents and the devices' internal nodes are left out.
    """
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BlocksError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        rows = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BlocksError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise BlocksError(f"{path}: complex data")
    listing = header[header.index("Variables:") + 1:] if "Variables:" in header else []
    variables = [line.split() for line in listing if line.strip()]
    if len(variables) != count or rows < 1:
        raise BlocksError(f"{path}: {len(variables)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != rows * count * 8:
        raise BlocksError(f"{path}: {len(body)} bytes of data, expected {rows * count * 8}")
    table = np.frombuffer(body, dtype="<f8").reshape(rows, count)
    row = rows - 1
    if time is not None:
        if variables[0][1] != "time":
            raise BlocksError(f"{path}: the first vector is not time")
        row = int(np.searchsorted(table[:, 0], time, side="right")) - 1
        if row < 0 or time > table[-1, 0]:
            raise BlocksError(f"{path}: no point at {time:.4e} s")
    state = {}
    for (_, name, kind), value in zip(variables, table[row]):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            state[name[2:-1]] = float(value)
    if not state or not all(math.isfinite(value) for value in state.values()):
        raise BlocksError(f"{path}: no finite node voltage at the chosen point")
    return state


def save_state(path, codes, nodes):
    Path(path).write_text(json.dumps({"codes": [int(code) for code in codes], "nodes": nodes}))


def load_state(path):
    """A kept ring state: {"codes": (coarse, fine), "nodes": {node: voltage}}."""
    try:
        kept = json.loads(Path(path).read_text())
        codes = tuple(int(code) for code in kept["codes"])
        nodes = {str(node): float(value) for node, value in kept["nodes"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BlocksError(f"{path}: no kept ring state ({error})") from None
    if len(codes) != 2 or not nodes or not all(math.isfinite(value) for value in nodes.values()):
        raise BlocksError(f"{path}: a kept ring state needs two codes and finite node voltages")
    return {"codes": codes, "nodes": nodes}


def state_kick(state, network):
    """.ic that restarts the ring where a run left it: every dco node and the clock nets.

    Nets driven by sources (codes, supplies) are left out, so a deck may set other codes. The
    bank units' nodes move onto the joined units of network, the deck's text.
    """
    held = {node: value for node, value in dco.moved_state(state, network).items()
            if node.startswith("xdco.") or node in CLOCKS or node.startswith("load_clk")}
    if not any(node.startswith("xdco.ph") for node in held):
        raise BlocksError("the ring state holds no ring node")
    return lane.wrap([".ic", *(f"v({node})={value:.9g}" for node, value in sorted(held.items()))])


def measure_points(header, netlist, workdir, codes, scale=1.0, keep_state=None, state=None,
                   step=dco.STEP):
    """Transistor ring frequency at each (coarse, fine) pair, from one code-stepped transient.

    Returns [[coarse, fine, f_hz], ...] in the order given and the CPU seconds. keep_state, one
    of the pairs, has the run save the ring's state at the close of that pair's window to
    STATE_KEPT in workdir for load_state. state, a kept state, restarts the ring where that run
    left it instead of from its kick, so that only the code change settles. step is the
    transient's maximum step, with the fallback to 1 ps.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    codes = [(int(coarse), int(fine)) for coarse, fine in codes]
    if not codes:
        raise BlocksError("no DCO codes to measure")
    if keep_state is not None:
        keep_state = tuple(int(code) for code in keep_state)
        if keep_state not in codes:
            raise BlocksError(f"the state codes {keep_state} are not measured")
    scale = scale * LAYOUT_MARGIN
    if state:
        points, windows = code_schedule(codes, scale, 0.0, previous=state["codes"])
    else:
        points, windows = code_schedule(codes, scale, dco.START)
    stop = windows[-1][1]
    output = "points.txt"
    probes = [f"v({tap})" for tap in TAPS]
    network = "\n".join(dco.bench_lines(points, netlist))
    if state:
        network = "\n".join(line for line in network.splitlines() if not line.startswith(".ic"))
        network += "\n" + state_kick(state["nodes"], network)

    def text_at(value):
        control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                   dco.tran_line(stop, value),
                   f"wrdata {output} " + " ".join(probes)]
        if keep_state:
            control.append(f"write {STATE_FILE}")
        control.append(".endc")
        return write_deck(workdir / "points.sp", "orx8 blocks: dco points", [header, netlist],
                          "\n".join([network, *control])).read_text()

    deck = workdir / "points.sp"
    before = child_cpu()
    dco.run_stepped(deck, text_at, step, workdir,
                    [output, *([STATE_FILE] if keep_state else [])])
    seconds = child_cpu() - before
    data = waves.read_wrdata(workdir / output, probes)
    level = dco.THRESHOLD * dco.level_of(data["v(clk0)"])
    clocks = [data[probe] for probe in probes]
    found = [clock_frequency(data["time"], clocks, level, opens, closes)
             for opens, closes in windows]
    if keep_state:
        # The raw file holds every vector at every step, so it goes once the state is out.
        kept = windows[codes.index(keep_state)][1]
        save_state(workdir / STATE_KEPT, keep_state, read_state(workdir / STATE_FILE, kept))
        (workdir / STATE_FILE).unlink()
    return [[p.coarse, p.fine, float(f)] for p, f in zip(points, found)], seconds


# PROPORTIONAL PATH THROUGH THE PHASE DETECTOR

def decisions(d0, e90, d180, e270):
    """(up_a, dn_a, up_b, dn_b) that the phase detector should give for static sample levels."""
    levels = (d0, e90, d180, e270)
    if any(level not in (0, 1) for level in levels):
        raise BlocksError(f"sample levels must be 0 or 1, got {levels!r}")
    return (e90 ^ d0, e90 ^ d180, e270 ^ d180, e270 ^ d0)


def lane_steps(rows, deltas):
    """Signed proportional steps per lane and direction from states with several decisions.

    rows holds one (up_a, dn_a, up_b, dn_b) decision vector a state and deltas the ring's
    frequency change from the base in that state. The change each decision causes is found
    by least squares, then signed positive when the ring moves the way the decision asks.
    Returns the signed steps and the largest residual in Hz.
    """
    matrix = np.asarray(rows, float)
    deltas = np.asarray(deltas, float)
    if matrix.ndim != 2 or matrix.shape[1] != 4 or matrix.shape[0] != deltas.size:
        raise BlocksError("each state needs four decisions and one frequency change")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(deltas))):
        raise BlocksError("decisions and frequency changes must be finite")
    if np.linalg.matrix_rank(matrix) < 4:
        raise BlocksError("the states do not separate the four decisions")
    solved, *_ = np.linalg.lstsq(matrix, deltas, rcond=None)
    residual = float(np.max(np.abs(matrix @ solved - deltas)))
    signs = {"up_a": 1, "dn_a": -1, "up_b": 1, "dn_b": -1}
    steps = {f"{name}_hz": float(signs[name] * value)
             for name, value in zip(LANE_DECISIONS, solved)}
    return steps, residual


class ProportionalSignError(BlocksError):
    pass


def check_proportional(steps):
    """Raise when a phase-detector decision moves the ring against the way it asks.

    steps are the signed steps of lane_steps in Hz. A step that is not positive turns that
    decision's proportional kick into positive feedback, so the model bench stops on it before
    its long runs.
    """
    names = [f"{name}_hz" for name in LANE_DECISIONS]
    missing = [name for name in names if name not in steps]
    if missing:
        raise BlocksError("no proportional step for " + ", ".join(missing))
    values = {name: steps[name] for name in names}
    if not all(isinstance(value, (int, float)) and math.isfinite(value)
               for value in values.values()):
        raise BlocksError(f"a proportional step is not a finite number: {values!r}")
    wrong = [name for name in names if not values[name] > 0]
    if wrong:
        listed = ", ".join(f"{name[:-3]} {values[name] / 1e6:+.3g} MHz" for name in wrong)
        raise ProportionalSignError(f"the phase detector moves the ring against its decisions "
                                    f"({listed}), which works against lock, so no model is "
                                    "trained on it")


def change_kind(before, after):
    """What a step from one (d0, e90, d180, e270, prop_en) setting to the next changes."""
    if len(before) != 5 or len(after) != 5:
        raise BlocksError("a setting holds four sample levels and prop_en")
    if before[0] != after[0] or before[2] != after[2]:
        return "data"
    if before[1] != after[1] or before[3] != after[3]:
        return "edge"
    if before[4] != after[4]:
        return "enable"
    raise BlocksError(f"no change between {before!r} and {after!r}")


def proportional_layout(settings, period, start):
    """Change time and measured window of each setting.

    The first setting holds from time 0 and is measured from start. Each later window opens
    once the latest load change its step can cause is past, and the next step is placed so
    that its earliest load change comes after the window closes.
    """
    if not period > 0:
        raise BlocksError("the period must be positive")
    slots = [(0.0, start, start + WINDOW * period)]
    for before, after in zip(settings, settings[1:]):
        earliest, latest = LOAD_DELAY[change_kind(before, after)]
        change = slots[-1][2] - earliest * period
        opens = change + latest * period
        slots.append((change, opens, opens + WINDOW * period))
    return slots


def proportional_settings():
    """(d0, e90, d180, e270, prop_en) of the base, each state and the base again."""
    first, last = PROPORTIONAL_STATES[0][1], PROPORTIONAL_STATES[-1][1]
    return [(*first, 0), *((*state, 1) for _, state in PROPORTIONAL_STATES), (*last, 0)]


def proportional_network(netlist, coarse, fine, settings, times):
    """The dco at fixed codes with its loads, the bbpd on its clocks and lanes, and the bbpd's
    sample and enable sources stepping through settings at times."""
    held = [dco.Point(coarse, fine)]
    held[0].start = 0.0
    lane_sources = tuple(f"{kind}_{name} " for kind in ("Vsrc", "Rsrc") for name in LANE_DECISIONS)
    lines = [line for line in dco.bench_lines(held, netlist)
             if not line.startswith(lane_sources)]
    lines.append("Vpd vddpd 0 {vdd}")
    for index, name in enumerate((*SAMPLE_PORTS, "prop_en")):
        lines += dco.code_source(name, [setting[index] for setting in settings], times)
    lines += [f"Cw_{name} {name} 0 {{wire_cap*wire_scale}}" for name in SAMPLE_PORTS]
    lines.append("xbbpd d0 e90 d180 e270 clk0 clk90 clk180 clk270 prop_en "
                 "up_a dn_a up_b dn_b vddpd 0 bbpd")
    lines += [f"Cw_{name} {name} 0 {{clock_wire_cap*wire_scale}}" for name in LANE_DECISIONS]
    return "\n".join(lines)


def detector_start(header, netlist, workdir, network):
    """.ic that holds every bbpd node at 0 V through the operating point.

    The clock buffers idle at their trip points in the operating point, which leaves the
    bbpd's latches balanced, and Newton, gmin and source stepping all fail on them. Held, the
    latches resolve within the first clock cycles of the transient.
    """
    listing = "\n".join([".control", "tran 1f 2f uic", "display", ".endc"])
    deck = write_deck(Path(workdir) / "dco_bbpd_nodes.sp", "orx8 blocks: bbpd nodes",
                      [header, netlist], network + "\n" + listing)
    nodes = [node for node in lane.voltage_nodes(spice.run(deck, workdir))
             if node.startswith("xbbpd.")]
    if not nodes:
        raise BlocksError("the listing holds no bbpd node")
    return lane.wrap([".ic", *(f"v({node})=0" for node in nodes)])


def decision_delay(t, clock, output, vdd, t_from, t_to, period):
    """DCO cycles from the edge sample's clock edge to the output's first crossing in the window.

    clock is the lane's own clock, whose last rising edge before the crossing loaded the
    decision, LANE_CLOCK_AFTER_SAMPLE cycles after the sampler took the edge sample.
    """
    level = vdd / 2
    changes = np.concatenate([measure.crossings(t, output, level, edge)
                              for edge in ("rise", "fall")])
    changes = np.sort(changes[(changes >= t_from) & (changes <= t_to)])
    if changes.size == 0:
        raise BlocksError("the decision output does not change in the window")
    edges = measure.crossings(t, clock, level, "rise")
    edges = edges[edges < changes[0]]
    if edges.size == 0:
        raise BlocksError("no lane clock edge before the decision")
    return float((changes[0] - edges[-1]) / period + LANE_CLOCK_AFTER_SAMPLE)


def quiet_windows(t, outputs, level, slots):
    """Raise when a decision output crosses level inside a measured window."""
    for _, opens, closes in slots:
        for name, output in outputs.items():
            changes = np.concatenate([measure.crossings(t, output, level, edge)
                                      for edge in ("rise", "fall")])
            if np.any((changes >= opens) & (changes <= closes)):
                raise BlocksError(f"{name} changes inside the window {opens:.4e} .. {closes:.4e} s")


def measure_proportional(header, netlist, workdir, vdd, coarse, fine, scale=1.0, state=None,
                         step=dco.STEP):
    """Signed proportional steps through the bbpd into the ring at (coarse, fine), the delay
    from the edge sample to the load in DCO cycles, and the ring's power at the base.

    state is a kept ring state from load_state. The ring then restarts where that run left it
    and needs only to settle after the code change, instead of starting from its kick.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    settings = proportional_settings()
    period = dco.expected_period(coarse, fine, scale) * LAYOUT_MARGIN
    start = dco.START
    if state:
        start = max(JUMP_SETTLE * period, code_settle(state["codes"], (coarse, fine), period))
    slots = proportional_layout(settings, period, start)
    output = "proportional.txt"
    probes = (*(f"v({tap})" for tap in TAPS), "v(clk180)",
              *(f"v({name})" for name in LANE_DECISIONS), "i(vdda)")
    before = child_cpu()
    network = proportional_network(netlist, coarse, fine, settings, [slot[0] for slot in slots])
    if state:
        network = "\n".join(line for line in network.splitlines() if not line.startswith(".ic"))
        network += "\n" + state_kick(state["nodes"], network)
    start_ic = detector_start(header, netlist, workdir, network)

    def text_at(value):
        control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                   dco.tran_line(slots[-1][2], value),
                   f"wrdata {output} " + " ".join(probes), ".endc"]
        return write_deck(workdir / "proportional.sp",
                          "orx8 blocks: proportional steps through the bbpd into the DCO",
                          [header, netlist], "\n".join([network, start_ic, *control])).read_text()

    deck = workdir / "proportional.sp"
    dco.run_stepped(deck, text_at, step, workdir, [output])
    seconds = child_cpu() - before
    data = waves.read_wrdata(workdir / output, list(probes))
    t = data["time"]
    supply = dco.level_of(data["v(clk0)"])
    taps = [data[f"v({tap})"] for tap in TAPS]
    found = [clock_frequency(t, taps, dco.THRESHOLD * supply, opens, closes)
             for _, opens, closes in slots]
    quiet_windows(t, {name: data[f"v({name})"] for name in LANE_DECISIONS}, supply / 2, slots)

    # STEPS
    # The ring can still drift by a few MHz after its start, so the base is taken as a
    # straight line between the bases before and after the states.
    centres = [(opens + closes) / 2 for _, opens, closes in slots]
    bases = np.interp(centres[1:-1], [centres[0], centres[-1]], [found[0], found[-1]])
    rows = [decisions(*state_levels) for _, state_levels in PROPORTIONAL_STATES]
    steps, residual = lane_steps(rows, np.array(found[1:-1]) - bases)

    # DELAY
    # from both lanes deciding up to both deciding dn: dn_a and dn_b rise after their lane clocks
    change, _, closes = slots[2]
    delays = [decision_delay(t, data[f"v({clock})"], data[f"v({name})"], supply, change, closes,
                             1.0 / found[1])
              for clock, name in (("clk180", "dn_a"), ("clk0", "dn_b"))]

    # POWER
    power = average_power(t, data["i(vdda)"], vdd, slots[0][1], slots[0][2])
    return {"prop": steps, "residual_hz": residual, "base_hz": float(found[0]),
            "base_drift_hz": float(found[-1] - found[0]),
            "delay_cycles": float(np.mean(delays)), "power_w": power, "cpu_s": seconds}


# PARAMETER SET

REQUIRED = {
    "corner": str,
    "source": str,
    "vdd": float,
    "frontend": {
        "ac": {"freq_hz": list, "re_ohm": list, "im_ohm": list},
        "limit": {"v_linear": list, "v_out": list},
        "noise_in_arms": float,
        "low_corner_hz": float,
        "powerup_s": float,
        "power_w": float,
    },
    "sampler": {"offset_sigma_v": float, "offset_mean_v": float, "seeds": int, "power_w": float},
    "la_residual_v": float,
    "la_offset": {"mean_v": float, "sigma_v": float, "seeds": list},
    "decision_noise": {"in_arms": float, "la_in_arms": float, "sampler_in_arms": float,
                       "sampler_vrms": float, "integration_s": float,
                       "transimpedance_ohm": float, "band_hz": float},
    "dco": {
        "points": list,
        "prop": {"up_a_hz": float, "dn_a_hz": float, "up_b_hz": float, "dn_b_hz": float},
        "prop_delay_cycles": float,
        "power_w": float,
    },
}


def _check_numbers(value, where):
    if isinstance(value, bool):
        raise BlocksError(f"{where} is a boolean, not a number")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise BlocksError(f"{where} is not finite")
    elif isinstance(value, dict):
        for key, item in value.items():
            _check_numbers(item, f"{where}.{key}")
    elif isinstance(value, list):
        if not value:
            raise BlocksError(f"{where} is empty")
        for index, item in enumerate(value):
            _check_numbers(item, f"{where}[{index}]")
    elif not isinstance(value, str):
        raise BlocksError(f"{where} has the unexpected type {type(value).__name__}")


def _check_keys(params, required, where):
    if not isinstance(params, dict):
        raise BlocksError(f"{where or 'the set'} is not a mapping")
    for key, kind in required.items():
        name = f"{where}.{key}" if where else key
        if key not in params:
            raise BlocksError(f"missing {name}")
        value = params[key]
        if isinstance(kind, dict):
            _check_keys(value, kind, name)
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BlocksError(f"{name} is not a number")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise BlocksError(f"{name} is not a whole number")
        elif not isinstance(value, kind):
            raise BlocksError(f"{name} is not a {kind.__name__}")


def check_params(params):
    """Refuse a parameter set with a missing key, a value that is not finite or a bad table."""
    _check_keys(params, REQUIRED, "")
    _check_numbers(params, "params")
    front = params["frontend"]
    ac = front["ac"]
    if not len(ac["freq_hz"]) == len(ac["re_ohm"]) == len(ac["im_ohm"]) >= 2:
        raise BlocksError("frontend.ac needs matching frequency, real and imaginary lists")
    if any(later <= earlier for earlier, later in zip(ac["freq_hz"], ac["freq_hz"][1:])):
        raise BlocksError("frontend.ac frequencies must increase")
    limit = front["limit"]
    if not len(limit["v_linear"]) == len(limit["v_out"]) >= 5:
        raise BlocksError("frontend.limit needs matching lists of at least five points")
    if any(later <= earlier for earlier, later in zip(limit["v_linear"], limit["v_linear"][1:])):
        raise BlocksError("frontend.limit v_linear must increase")
    for row in params["dco"]["points"]:
        if (not isinstance(row, list) or len(row) != 3 or not isinstance(row[0], int)
                or not isinstance(row[1], int) or not 0 <= row[0] <= dco.COARSE_UNITS
                or not 0 <= row[1] <= dco.FINE_UNITS or not row[2] > 0):
            raise BlocksError(f"dco.points row {row!r} is not [coarse, fine, f_hz]")
    for name in ("noise_in_arms", "low_corner_hz", "powerup_s", "power_w"):
        if front[name] < 0 or (name != "powerup_s" and front[name] == 0):
            raise BlocksError(f"frontend.{name} must be positive")
    if params["sampler"]["seeds"] < 2:
        raise BlocksError("sampler.seeds must be at least 2")
    la_offset = params["la_offset"]
    if len(la_offset["seeds"]) < 2 or not all(isinstance(seed, int) for seed in la_offset["seeds"]):
        raise BlocksError("la_offset.seeds must list at least two whole seeds")
    if la_offset["sigma_v"] < 0:
        raise BlocksError("la_offset.sigma_v must not be negative")
    noise = params["decision_noise"]
    if any(not value > 0 for value in noise.values()):
        raise BlocksError("every decision_noise value must be positive")
    rebuilt = decision_noise(noise["la_in_arms"] * noise["transimpedance_ohm"],
                             noise["sampler_vrms"], noise["transimpedance_ohm"])
    if any(not math.isclose(noise[name], rebuilt[name], rel_tol=1e-6)
           for name in ("in_arms", "sampler_in_arms")):
        raise BlocksError("decision_noise does not add up: the total is the LA and sampler "
                          "noise in power, each referred by the transimpedance")
    return params


def write_params(path, params):
    """Check a parameter set and write it as JSON."""
    check_params(params)
    Path(path).write_text(json.dumps(params, indent=1) + "\n")
    return Path(path)
