import math

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, erfcinv

from model.frontend import BIT_RATE, FrontEnd
from orx8.prbs import prbs31

TARGET_BER = 1e-12
I_PP = 50e-6
PHASES = 256  # a UI, for the statistical eye
PATTERN_BITS = 4096  # PRBS31 bits folded into the statistical eye
SETTLE_BITS = 64  # first rows, which lack their history
RANDOM_SIGMAS = 5.0  # reach of the random jitter kernel
BER_FLOOR = 1e-300
SIGMAS = 3.0  # offsets at |mean| + 3 sigma of their seeds


def q_function(x):
    return 0.5 * erfc(np.asarray(x, float) / math.sqrt(2))


def q_inverse(probability):
    return float(math.sqrt(2) * erfcinv(2 * probability))


def _frontend(params, frontend):
    return frontend if frontend is not None else FrontEnd(params)


# NOISE AND OFFSETS OF THE SET

def decision_noise(params):
    """Noise in A rms at the input that a decision sees: the LA over its whole band and the
    sampler's own, from the set."""
    if params.decision_noise is None:
        raise ValueError(f"the {params.corner} parameter set carries no decision_noise; a set "
                         "from the blocks bench has it")
    return params.decision_noise.in_arms


def offset_limits(params, sigmas=SIGMAS):
    """Offsets in V at the sampler input: the sampler's and the LA residual's, each
    |mean| + sigmas * sigma of its seeds, and their sum."""
    if params.la_offset is None:
        raise ValueError(f"the {params.corner} parameter set carries no la_offset; a set from "
                         "the blocks bench has it")
    sampler = abs(params.sampler.offset_mean_v) + sigmas * params.sampler.offset_sigma_v
    la = abs(params.la_offset.mean_v) + sigmas * params.la_offset.sigma_v
    return {"sampler_v": sampler, "la_v": la, "total_v": sampler + la}


def _assumed(params, frontend, noise_in_arms, offset_v):
    """Noise in A rms and offset in A at the input, from the set unless given."""
    if noise_in_arms is None:
        noise_in_arms = decision_noise(params)
    if offset_v is None:
        offset_v = offset_limits(params)["total_v"]
    if not (math.isfinite(noise_in_arms) and noise_in_arms >= 0):
        raise ValueError(f"noise must be finite and non-negative, got {noise_in_arms!r}")
    if not (math.isfinite(offset_v) and offset_v >= 0):
        raise ValueError(f"offset must be a finite magnitude, got {offset_v!r}")
    # An offset at the sampler input is referred back through the limiting curve and the gain.
    offset_in = float(frontend.to_linear(offset_v)) / abs(frontend.transimpedance)
    return noise_in_arms, offset_v, offset_in


# MARGINS

def margins(frontend, i_pp=I_PP, bits=None, phases=PHASES):
    """Decision margins in A at the input: rows are bits, columns phases -1 to +1 UI from the centre.

    A margin is positive when the bit is decided right without noise or offset. Beyond half a
    UI either way the sample lies in the neighbouring bit but is still judged against its own.
    """
    if bits is None:
        bits = np.array(prbs31(PATTERN_BITS + SETTLE_BITS), dtype=np.int8)
    bits = np.asarray(bits)
    if bits.size < SETTLE_BITS + 16:
        raise ValueError(f"a statistical eye needs more than {SETTLE_BITS + 16} bits")
    levels = frontend.levels(bits, i_pp)
    grid, _, _ = frontend.grid(levels, phases)
    half = phases // 2

    # centre phase minus one UI .. plus one UI, rows n - 1, n and n + 1
    rows = np.arange(SETTLE_BITS, bits.size - 8)
    values = np.concatenate((grid[rows - 1, half:phases], grid[rows, :phases],
                             grid[rows + 1, :half + 1]), axis=1)
    offsets = np.arange(values.shape[1]) / phases - 1.0
    signs = 2.0 * bits[rows] - 1.0
    return offsets, signs[:, None] * values / abs(frontend.transimpedance), signs


def _ber(margin, signs, noise, offset):
    """Mean error probability over the bits, the worse of the two offset signs."""
    worst = None
    for sign in (1.0, -1.0):
        shifted = margin + (sign * offset) * signs[:, None]
        if noise > 0:
            errors = q_function(shifted / noise)
        else:
            errors = np.where(shifted > 0, 0.0, np.where(shifted < 0, 1.0, 0.5))
        ber = errors.mean(axis=0)
        worst = ber if worst is None else np.maximum(worst, ber)
    return worst


def _with_random_jitter(offsets, ber, random_ui):
    if random_ui == 0:
        return ber
    step = offsets[1] - offsets[0]
    reach = int(math.ceil(RANDOM_SIGMAS * random_ui / step))
    kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * step / random_ui) ** 2)
    return np.convolve(ber, kernel / kernel.sum(), "same")


# STATISTICAL EYE

class BerCurve:
    """BER against sampling phase (UI from the eye centre), with the assumptions behind it."""

    def __init__(self, phases, ber, assumptions):
        self.phases = np.asarray(phases, float)
        self.ber = np.maximum(np.asarray(ber, float), BER_FLOOR)
        self.assumptions = assumptions

    def at(self, phase):
        return 10 ** np.interp(phase, self.phases, np.log10(self.ber))

    def estimate(self, record):
        """BER of a run: the mean over its bits of the BER at each bit's phase error."""
        record = np.asarray(record, float)
        if record.ndim != 1 or record.size == 0 or not np.all(np.isfinite(record)):
            raise ValueError("a phase-error record must be a non-empty list of finite UI values")
        return float(np.mean(self.at(record)))

    def opening(self, target=TARGET_BER):
        """Width in UI of the phases at or below target around the best phase (0 if none)."""
        good = self.ber <= target
        if not np.any(good):
            return 0.0
        best = int(np.argmin(self.ber))
        low = high = best
        while low > 0 and good[low - 1]:
            low -= 1
        while high < good.size - 1 and good[high + 1]:
            high += 1
        return float(self.phases[high] - self.phases[low])


def ber_curve(params, frontend=None, i_pp=I_PP, noise_in_arms=None, random_ui=0.0,
              offset_v=None, bits=None):
    """Statistical eye from the linear (pre-limiting) response: BER from -0.5 to +0.5 UI.

    The limiting curve is monotonic, so it leaves the sign of every decision as it is, and the
    eye is worked at the input. offset_v is the decision offset at the sampler input (V), both
    signs tried; by default the sampler's and the LA residual's |mean| + 3 sigma. The noise is
    by default the set's decision noise.
    """
    frontend = _frontend(params, frontend)
    noise, offset_v, offset_in = _assumed(params, frontend, noise_in_arms, offset_v)
    if not (math.isfinite(random_ui) and random_ui >= 0):
        raise ValueError(f"random jitter must be finite and non-negative, got {random_ui!r}")
    offsets, margin, signs = margins(frontend, i_pp, bits)
    ber = _with_random_jitter(offsets, _ber(margin, signs, noise, offset_in), random_ui)
    inside = (offsets >= -0.5) & (offsets <= 0.5)
    assumptions = {"i_pp_a": i_pp, "noise_in_arms": noise, "random_jitter_ui": random_ui,
                   "offset_v": offset_v, "offset_in_a": offset_in,
                   "transimpedance_ohm": frontend.transimpedance,
                   "pattern": "given bits" if bits is not None else f"PRBS31, {PATTERN_BITS} bits"}
    return BerCurve(offsets[inside], ber[inside], assumptions)


# JITTER TOLERANCE

def jitter_tolerance(run, curve, low=0.0, high=1.0, resolution=0.01, target=TARGET_BER):
    """Largest sinusoidal amplitude (UI pp) whose run has an estimated BER at or below target.

    run(amplitude) runs the loop at that amplitude and returns its phase-error record. The
    search is a bisection, which takes the BER to rise with the amplitude. A high end that
    passes is returned with at_limit set; a low end that fails gives 0.
    """
    if not (0 <= low < high) or resolution <= 0:
        raise ValueError(f"need 0 <= low < high and a positive resolution, got {low}, {high}, {resolution}")
    trials = []

    def passes(amplitude):
        ber = curve.estimate(run(amplitude))
        trials.append((float(amplitude), ber))
        return ber <= target

    result = {"target_ber": target, "trials": trials, "assumptions": dict(curve.assumptions)}
    if passes(high):
        return {**result, "amplitude_uipp": float(high), "at_limit": True}
    if not passes(low):
        return {**result, "amplitude_uipp": 0.0, "at_limit": False}
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return {**result, "amplitude_uipp": float(low), "at_limit": False}


# SENSITIVITY

def sensitivity(params, frontend=None, phase_ui=0.0, noise_in_arms=None, random_ui=0.0,
                offset_v=None, target=TARGET_BER, ceiling=1e-3, bits=None):
    """Smallest input (A pp) with BER at or below target at the given sampling phase.

    The linear eye scales with the input, while noise and offset stay, so the BER falls as
    the input grows. Returns the ceiling with at_limit set when even that fails.
    """
    frontend = _frontend(params, frontend)
    noise, offset_v, offset_in = _assumed(params, frontend, noise_in_arms, offset_v)
    if noise <= 0:
        raise ValueError("sensitivity needs a noise above zero")
    offsets, unit, signs = margins(frontend, 1.0, bits)

    # only the phases that the random jitter reaches from the sampling phase
    step = offsets[1] - offsets[0]
    reach = RANDOM_SIGMAS * random_ui + 2 * step
    near = np.flatnonzero(np.abs(offsets - phase_ui) <= reach)
    if near.size < 2:
        raise ValueError(f"sampling phase {phase_ui!r} UI is outside -1 .. +1 UI")
    offsets, unit = offsets[near], unit[:, near]

    def log_ber(i_pp):
        ber = _with_random_jitter(offsets, _ber(i_pp * unit, signs, noise, offset_in), random_ui)
        return math.log10(max(float(np.interp(phase_ui, offsets, ber)), BER_FLOOR))

    floor = 1e-9
    assumptions = {"phase_ui": phase_ui, "noise_in_arms": noise, "random_jitter_ui": random_ui,
                   "offset_v": offset_v, "offset_in_a": offset_in, "target_ber": target,
                   "transimpedance_ohm": frontend.transimpedance}
    goal = math.log10(target)
    if log_ber(ceiling) > goal:
        return {"sensitivity_app": float(ceiling), "at_limit": True, "assumptions": assumptions}
    if log_ber(floor) <= goal:
        return {"sensitivity_app": floor, "at_limit": True, "assumptions": assumptions}
    found = brentq(lambda logarithm: log_ber(10 ** logarithm) - goal, math.log10(floor),
                   math.log10(ceiling), xtol=1e-4)
    return {"sensitivity_app": float(10 ** found), "at_limit": False, "assumptions": assumptions}


# BUDGETS

def power_budget(params, bit_rate=BIT_RATE):
    """Power rows in W, total and energy a bit. The set's block breakdown wins when it has one."""
    if params.power_w:
        rows = dict(params.power_w)
        basis = "block breakdown"
    else:
        rows = {"front end": params.frontend.power_w, "samplers": params.sampler.power_w,
                "dco": params.dco.power_w}
        basis = "front end, samplers and DCO groups"
    total = sum(rows.values())
    return {"rows": rows, "total_w": total, "pj_per_bit": total / bit_rate * 1e12,
            "assumptions": {"basis": basis, "bit_rate": bit_rate, "corner": params.corner}}


def noise_budget(params, frontend=None, target=TARGET_BER):
    """Noise and offset rows, at the sampler input and referred to the photodiode current.

    The margins use the decision noise. The noise to 6 GHz, the specification's noise row, is
    carried beside it for comparison.
    """
    frontend = _frontend(params, frontend)
    gain = abs(frontend.transimpedance)
    limits = offset_limits(params)
    noise = decision_noise(params)
    parts = params.decision_noise
    offset_in = float(frontend.to_linear(limits["total_v"])) / gain
    q = q_inverse(target)
    rows = {
        "transimpedance_ohm": gain,
        "transimpedance_dbohm": 20 * math.log10(gain),
        "noise_6ghz_in_arms": params.frontend.noise_in_arms,
        "la_noise_in_arms": parts.la_in_arms,
        "sampler_noise_in_arms": parts.sampler_in_arms,
        "sampler_noise_vrms": parts.sampler_vrms,
        "decision_noise_in_arms": noise,
        "noise_out_vrms": noise * gain,
        "sampler_offset_v": limits["sampler_v"],
        "la_residual_v": limits["la_v"],
        "offset_in_a": offset_in,
        "q_at_target": q,
        # opening a decision needs at the input: both levels clear of the threshold
        "input_needed_app": 2 * (q * noise + offset_in),
    }
    return {"rows": rows, "assumptions": {
        "target_ber": target, "sigmas": SIGMAS, "sampler_seeds": params.sampler.seeds,
        "la_seeds": len(params.la_offset.seeds), "noise_band_hz": parts.band_hz,
        "integration_s": parts.integration_s}}
