import json
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CODE_MAX = 63
LANES = ("a", "b")
DIRECTIONS = ("up", "dn")


@dataclass(frozen=True)
class FrontEndParams:
    freq_hz: np.ndarray
    transimpedance: np.ndarray  # complex ohm, photodiode current to LA output
    v_linear: np.ndarray
    v_out: np.ndarray
    noise_in_arms: float
    low_corner_hz: float
    powerup_s: float
    power_w: float


@dataclass(frozen=True)
class SamplerParams:
    offset_sigma_v: float
    offset_mean_v: float
    seeds: int
    power_w: float


@dataclass(frozen=True)
class DecisionNoiseParams:
    in_arms: float  # at the input, LA and sampler added in power
    la_in_arms: float  # LA output noise to band_hz over the mid-band transimpedance
    sampler_in_arms: float
    sampler_vrms: float  # at the sampler input
    integration_s: float
    transimpedance_ohm: float  # mid band
    band_hz: float


@dataclass(frozen=True)
class LaOffsetParams:
    mean_v: float  # residual at the LA output, with mismatch
    sigma_v: float
    seeds: tuple


@dataclass(frozen=True)
class DcoParams:
    points: tuple  # (coarse, fine, f_hz) each
    prop_hz: dict  # signed step by (lane, direction), positive when it moves the way asked
    prop_delay_cycles: float
    power_w: float


@dataclass(frozen=True)
class Params:
    corner: str
    source: str
    vdd: float
    frontend: FrontEndParams
    sampler: SamplerParams
    la_residual_v: float
    dco: DcoParams
    # The logic bench's committed sets predate these two, so they stay optional here and
    # the budget asks for them where it needs them.
    decision_noise: DecisionNoiseParams | None = None
    la_offset: LaOffsetParams | None = None
    power_w: dict = field(default_factory=dict)  # optional block breakdown
    raw: dict = field(default_factory=dict, repr=False)


# CHECKS

def _take(tree, key, path):
    if not isinstance(tree, dict):
        raise ValueError(f"{path or 'parameter set'} must be an object")
    if key not in tree:
        raise ValueError(f"missing key {path + '.' if path else ''}{key}")
    return tree[key]


def _number(tree, key, path, sign=None):
    name = f"{path + '.' if path else ''}{key}"
    value = _take(tree, key, path)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    value = float(value)
    if sign == "positive" and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if sign == "non-negative" and value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _text(tree, key, path):
    value = _take(tree, key, path)
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{path + '.' if path else ''}{key} must be a non-empty string")
    return value


def _vector(tree, key, path, minimum=2):
    name = f"{path}.{key}"
    value = _take(tree, key, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a list of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must hold at least {minimum} numbers, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _same_length(path, **arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"{path}: lengths differ: {sizes}")


def check_points(points, name="dco.points"):
    """(coarse, fine, f_hz) tuples from a list of triples; codes whole and in range."""
    if not isinstance(points, (list, tuple)) or not points:
        raise ValueError(f"{name} must be a non-empty list of [coarse, fine, f_hz]")
    checked = []
    for index, point in enumerate(points):
        if not isinstance(point, (list, tuple)) or len(point) != 3:
            raise ValueError(f"{name}[{index}] must be [coarse, fine, f_hz], got {point!r}")
        coarse, fine, frequency = point
        for label, code in (("coarse", coarse), ("fine", fine)):
            whole = isinstance(code, numbers.Real) and not isinstance(code, bool) \
                and math.isfinite(code) and float(code) == int(code)
            if not whole or not 0 <= int(code) <= CODE_MAX:
                raise ValueError(f"{name}[{index}] {label} code must be 0..{CODE_MAX}, got {code!r}")
        if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) \
                or not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"{name}[{index}] frequency must be positive and finite, got {frequency!r}")
        checked.append((int(coarse), int(fine), float(frequency)))
    return tuple(checked)


# SECTIONS

def _frontend(tree):
    path = "frontend"
    section = _take(tree, path, "")
    ac = _take(section, "ac", path)
    freq = _vector(ac, "freq_hz", "frontend.ac")
    real = _vector(ac, "re_ohm", "frontend.ac")
    imaginary = _vector(ac, "im_ohm", "frontend.ac")
    _same_length("frontend.ac", freq_hz=freq, re_ohm=real, im_ohm=imaginary)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frontend.ac.freq_hz must be positive and rising")
    transimpedance = real + 1j * imaginary
    if np.any(transimpedance == 0):
        raise ValueError("frontend.ac holds a zero transimpedance")

    limit = _take(section, "limit", path)
    v_linear = _vector(limit, "v_linear", "frontend.limit", minimum=3)
    v_out = _vector(limit, "v_out", "frontend.limit", minimum=3)
    _same_length("frontend.limit", v_linear=v_linear, v_out=v_out)
    if np.any(np.diff(v_linear) <= 0):
        raise ValueError("frontend.limit.v_linear must rise")
    if not v_linear[0] < 0 < v_linear[-1]:
        raise ValueError("frontend.limit.v_linear must span both signs")
    # Measured curves flatten into noise at saturation, so a dip of 0.1 % of the range passes.
    span = v_out.max() - v_out.min()
    if span <= 0 or np.any(np.diff(v_out) < -1e-3 * span):
        raise ValueError("frontend.limit.v_out must rise with v_linear")

    return FrontEndParams(
        freq_hz=freq,
        transimpedance=transimpedance,
        v_linear=v_linear,
        v_out=v_out,
        noise_in_arms=_number(section, "noise_in_arms", path, "non-negative"),
        low_corner_hz=_number(section, "low_corner_hz", path, "positive"),
        powerup_s=_number(section, "powerup_s", path, "non-negative"),
        power_w=_number(section, "power_w", path, "non-negative"),
    )


def _sampler(tree):
    path = "sampler"
    section = _take(tree, path, "")
    seeds = _number(section, "seeds", path, "positive")
    if seeds != int(seeds):
        raise ValueError(f"sampler.seeds must be a whole number, got {seeds!r}")
    return SamplerParams(
        offset_sigma_v=_number(section, "offset_sigma_v", path, "non-negative"),
        offset_mean_v=_number(section, "offset_mean_v", path),
        seeds=int(seeds),
        power_w=_number(section, "power_w", path, "non-negative"),
    )


def _dco(tree):
    path = "dco"
    section = _take(tree, path, "")
    points = check_points(_take(section, "points", path))
    prop = _take(section, "prop", path)
    # A negative step is a measurement (a swapped decision), not a bad value, so any sign passes.
    steps = {(lane, direction): _number(prop, f"{direction}_{lane}_hz", "dco.prop")
             for lane in LANES for direction in DIRECTIONS}
    return DcoParams(
        points=points,
        prop_hz=steps,
        prop_delay_cycles=_number(section, "prop_delay_cycles", path, "non-negative"),
        power_w=_number(section, "power_w", path, "non-negative"),
    )


def _decision_noise(tree):
    path = "decision_noise"
    if path not in tree:
        return None
    section = _take(tree, path, "")
    values = {name: _number(section, name, path, "positive")
              for name in ("in_arms", "la_in_arms", "sampler_in_arms", "sampler_vrms",
                           "integration_s", "transimpedance_ohm", "band_hz")}
    # the total is the two parts in power, the sampler's referred by the transimpedance
    if not math.isclose(values["in_arms"], math.hypot(values["la_in_arms"],
                                                     values["sampler_in_arms"]), rel_tol=1e-6):
        raise ValueError("decision_noise.in_arms is not the LA and sampler noise added in power")
    if not math.isclose(values["sampler_in_arms"],
                        values["sampler_vrms"] / values["transimpedance_ohm"], rel_tol=1e-6):
        raise ValueError("decision_noise.sampler_in_arms is not sampler_vrms over the "
                         "transimpedance")
    return DecisionNoiseParams(**values)


def _la_offset(tree):
    path = "la_offset"
    if path not in tree:
        return None
    section = _take(tree, path, "")
    seeds = _take(section, "seeds", path)
    if not isinstance(seeds, list) or len(seeds) < 2 or any(
            isinstance(seed, bool) or not isinstance(seed, int) for seed in seeds):
        raise ValueError(f"la_offset.seeds must list at least two whole seeds, got {seeds!r}")
    if len(set(seeds)) != len(seeds):
        raise ValueError("la_offset.seeds repeats a seed")
    return LaOffsetParams(mean_v=_number(section, "mean_v", path),
                          sigma_v=_number(section, "sigma_v", path, "non-negative"),
                          seeds=tuple(seeds))


def _breakdown(tree):
    if "power_w" not in tree:
        return {}
    section = tree["power_w"]
    if not isinstance(section, dict):
        raise ValueError("power_w must be an object of block powers")
    return {name: _number(section, name, "power_w", "non-negative") for name in section}


# LOAD

def load(source):
    """A validated parameter set from a JSON file path or an already parsed dict."""
    if isinstance(source, dict):
        tree = source
    elif isinstance(source, (str, Path)):
        try:
            tree = json.loads(Path(source).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{source}: not JSON: {error}") from None
    else:
        raise ValueError(f"a parameter set is a path or a dict, got {type(source).__name__}")
    if not isinstance(tree, dict):
        raise ValueError("a parameter set must be a JSON object")

    return Params(
        corner=_text(tree, "corner", ""),
        source=_text(tree, "source", ""),
        vdd=_number(tree, "vdd", "", "positive"),
        frontend=_frontend(tree),
        sampler=_sampler(tree),
        la_residual_v=_number(tree, "la_residual_v", "", "non-negative"),
        dco=_dco(tree),
        decision_noise=_decision_noise(tree),
        la_offset=_la_offset(tree),
        power_w=_breakdown(tree),
        raw=tree,
    )
