#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from orx8 import common_mode as la_common_mode, spice  # noqa: E402
from sampler_offset import (OffsetBenchError, join_continuations, mismatched_copy,  # noqa: E402
                            subckt_lines)

SAMPLES = 100
SEED_OFFSET = 1000  # sample k draws its mismatch from seed SEED_OFFSET + k
PHOTOCURRENT_A = 42e-6
REFERENCE_A = 20e-6
SOURCE_OHM = 50  # about the TIA output resistance

# The limited common mode is the mean of the two static states of 50 uA pp data about the
# mean photocurrent, with the slow nodes held where the sample settled, which is what data
# averages to. The TIA carries no mismatch, so its nominal output at each level drives them.
DATA_SWING_A = 25e-6
HELD_NETS = (("la", "oc_p"), ("la", "oc_n"), ("s2d", "ref"))

# Each sample is kicked from its own balance by a charge pulse across the offset filter,
# which moves the filter nodes this far apart, alternating in sign, so the LA output goes to
# one rail. A reversed loop then runs away instead of resting on its balance point. The
# charge is sized for Cflt in la.sp and scales with cap_scale, and the kick that each run
# measures on the filter nodes must come within KICK_TOLERANCE of KICK_V.
KICK_V = 0.020
KICK_F = 14e-12
KICK_RISE_S = 1e-9
KICK_WIDTH_S = 20e-9
KICK_END_S = 2 * KICK_RISE_S + KICK_WIDTH_S
KICK_TOLERANCE = 0.05
KICK_READ_S = 1e-6
KICK_MIN_V = 0.1

# A healthy loop slews back from the kick in 30 to 150 us and settles in a few more. A sample
# still moving at the end of the first run is run again, longer, because a weak loop can
# take hundreds of microseconds. Each stop has its own quiet window at its end.
STOPS_S = (200e-6, 800e-6)
WINDOWS_S = (20e-6, 80e-6)

# The window is judged on a segment of its own with trapezoidal integration, started from the
# node voltages that the Gear run reached. Gear's method at 1 us steps leaves 0.39 of an
# undamped ringing at ff's 0.39 MHz loop corner after one period, so a ringing loop would
# look settled, while the trapezoidal rule keeps its amplitude.
SEGMENT_STEP_S = 100e-9

# Each sample's run is tried with the settings below in turn, and the first run that does
# not end on "timestep too small" is kept. A run that fails in any other way, or at the
# last setting, fails the bench. The last setting is the 200 ns step with pacing that every
# run took before. Where the LA output leaves its rail, a long step can strand Newton at a
# point from which no shorter step recovers. At ff a quarter to a half of the samples fail
# so at 1 us, and a third to a half of those at 500 ns as well, while at tt and ss every
# sample ran through at 1 us. The kick starts from the balance, so the first settings need
# no pacing. A sample's residual agrees with the one from 200 ns steps within 10 uV.
ATTEMPTS = ((1e-6, False), (500e-9, False), (500e-9, True), (200e-9, True))  # step, paced
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
SETTLE_LIMIT_V = 0.1e-3
SMALL_CHARGE_TOLERANCE = 1e-16  # C, against the default 1e-14

# With pacing, a damped sine on a capacitor of its own, tied to nothing else, holds the step
# at 10 ns or less over the first microsecond and lets it grow back to the full step by
# about 3 us, because ngspice has no maximum step that changes during a run. Over those
# microseconds the S2D outputs and the filter common mode settle from the kick, and the LA
# output can drop by 0.15 V in 50 ns, which a 200 ns step could fail to converge across.
PACE_HZ = 10e6
PACE_DECAY = 4e6  # 1/s
PACE_F = 1e-12

# A broken loop leaves most samples unsettled, and each one costs both runs. The bench stops
# after a few, so that a faulty design costs less than a clean one, and prints the figures of
# the samples run so far with their count of unsettled samples.
UNSETTLED_STOP = 3

TOP_NETS = ("in", "s2d_p", "s2d_n", "la_p", "la_n", "itail", "iref", "iring")
NODE_FIELDS = {"N": 4, "R": 2, "C": 2}
PIVOT_WARNING = re.compile(r"^warning: singular matrix:", re.IGNORECASE)
PRINTED = re.compile(rf"^v\((\S+)\) = ({spice.NUMBER}|[-+]?nan|[-+]?inf)\s*$",
                     re.IGNORECASE | re.MULTILINE)


class TimestepError(OffsetBenchError):
    pass


# MISMATCH

def sample_cells(netlist, sample):
    rng = np.random.default_rng(SEED_OFFSET + sample)
    s2d = mismatched_copy(subckt_lines(netlist, "s2d"), f"s2d_seed{sample}", rng)
    la = mismatched_copy(subckt_lines(netlist, "la"), f"la_seed{sample}", rng)
    return s2d + la


# NET NAMES

def inner_nets(lines):
    lines = join_continuations(lines)
    ports = set(lines[0].split()[2:])
    nets = []
    for line in lines[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0][0] == "*":
            continue
        count = NODE_FIELDS.get(words[0][0].upper())
        if count is None:
            raise OffsetBenchError(f"unexpected element: {line}")
        if len(words) < count + 2:
            raise OffsetBenchError(f"element with too few fields: {line}")
        nets += [net for net in words[1:count + 1]
                 if net not in ports and net != "0" and net not in nets]
    return nets


def sample_nets(sample, inner):
    # An empty sample gives the names in the nominal deck.
    k = sample
    return ([f"{net}{k}" for net in TOP_NETS]
            + [f"x{cell}{k}.{net}" for cell, nets in inner.items() for net in nets])


# DECKS

def nominal_deck(header, netlist, link, names):
    lines = ["la offset nominal operating point",
             f".include {header}",
             f".include {netlist}",
             f".include {link}",
             "",
             "Vdd vdd 0 {vdd}",
             f"Ipd 0 ipd {PHOTOCURRENT_A}",
             f"Iref 0 iref {REFERENCE_A}",
             "Xlink ipd pad link",
             "Xtia pad in vdd 0 tia",
             "Xdc pad in idc vdd 0 dccancel",
             "Cidc idc 0 {wire_cap*wire_scale}",
             "Xs2d in s2d_p s2d_n itail vdd 0 s2d",
             "Xla s2d_p s2d_n la_p la_n vdd 0 la",
             "Xbias iref itail iring idc vdd 0 bias",
             "Npring iring iring vdd vdd pmos_lvt nfin=8 l=20n",
             "Cpad pad 0 {wire_cap*wire_scale}"]
    lines += [f"C{net} {net} 0 {{wire_cap*wire_scale}}" for net in TOP_NETS]
    # gmin stepping from the start: at ff with R and C 15 % high the plain Newton start failed
    lines += [".option reltol=1e-4 noopiter", ".control", "op"]
    lines += [f"print v({name})" for name in names]
    for level, current in (("low", PHOTOCURRENT_A - DATA_SWING_A),
                           ("high", PHOTOCURRENT_A + DATA_SWING_A)):
        lines += [f"alter ipd dc = {current:.6g}", "op", f"let input_{level} = v(in)",
                  f"print input_{level}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sample_deck(title, header, netlist, sample, cells, input_v, analysis, method="gear",
                charge_tolerance=None):
    k = sample
    lines = [title, f".include {header}", f".include {netlist}", ""] + cells + [""]

    # The ring source stands in for the DCO. The sampler input pairs are left off because
    # their gate leakage moves the output by under 1 uV, and their shorted terminals make
    # the operating point singular.
    lines += ["Vdd vdd 0 {vdd}",
              f"Vinput input 0 {input_v:.9g}",
              f"Iref{k} 0 iref{k} {REFERENCE_A}",
              f"Xbias{k} iref{k} itail{k} iring{k} vdd vdd 0 bias",
              f"Npring{k} iring{k} iring{k} vdd vdd pmos_lvt nfin=8 l=20n",
              f"Rsource{k} input in{k} {SOURCE_OHM}",
              f"Xs2d{k} in{k} s2d_p{k} s2d_n{k} itail{k} vdd 0 s2d_seed{k}",
              f"Xla{k} s2d_p{k} s2d_n{k} la_p{k} la_n{k} vdd 0 la_seed{k}"]
    lines += [f"C{net}{k} {net}{k} 0 {{wire_cap*wire_scale}}" for net in TOP_NETS]

    # The default reltol lets a node stop 0.5 mV from its solution, a tenth of the residual
    # being measured. With steps of a microsecond the trapezoidal rule leaves the fast LA
    # nodes ringing from point to point, which moved the settled output by up to 50 uV while
    # the filter nodes agreed to the microvolt. Gear's method damps that ringing, and the
    # window's segment takes steps short enough for the trapezoidal rule.
    if method not in ("gear", "trap"):
        raise OffsetBenchError(f"unknown integration method {method!r}")
    option = f".option reltol=1e-4 method={method}"
    if charge_tolerance is not None:
        option += f" chgtol={charge_tolerance:g}"
    lines += [option]
    return "\n".join(lines + analysis + [".end"]) + "\n"


def pacing_lines(sample, frequency=PACE_HZ, decay=PACE_DECAY, capacitance=PACE_F):
    try:
        frequency, decay, capacitance = (float(value) for value in (frequency, decay, capacitance))
    except (TypeError, ValueError) as error:
        raise OffsetBenchError(f"pacing source values are not numbers: {error}") from error
    values = np.array([frequency, decay, capacitance])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise OffsetBenchError("pacing source needs a positive frequency, decay and capacitance")
    k = sample
    return [f"Vpace{k} pace{k} 0 SIN(0 1 {frequency:.6g} 0 {decay:.6g})",
            f"Cpace{k} pace{k} 0 {capacitance:.6g}"]


def kick_sign(sample):
    return 1 if sample % 2 == 0 else -1


def kick_lines(sample, size=KICK_V, capacitance=KICK_F, rise=KICK_RISE_S, width=KICK_WIDTH_S):
    try:
        size, capacitance, rise, width = (float(value) for value in (size, capacitance, rise,
                                                                      width))
    except (TypeError, ValueError) as error:
        raise OffsetBenchError(f"kick values are not numbers: {error}") from error
    values = np.array([size, capacitance, rise, width])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise OffsetBenchError("the kick needs a positive size, capacitance, rise and width")
    k = sample
    current = kick_sign(k) * size * capacitance / (rise + width)
    level = f"{{{current:.6g}*cap_scale}}"
    times = (0, rise, rise + width, 2 * rise + width)
    points = " ".join(f"{time:.6g} {value}" for time, value in zip(times, ("0", level, level, "0")))
    # The source reaches into the LA copy by its flattened node names.
    return [f"Ikick{k} xla{k}.oc_n xla{k}.oc_p PWL({points})"]


def settling_analysis(sample, guess, stop, window, step=ATTEMPTS[0][0], paced=False,
                      state=()):
    """The Gear run from the kick to the start of the window, which reads the state nodes
    there as end_0, end_1 and so on."""
    k = sample
    handover = stop - window
    if not 0 < window < stop or handover <= KICK_READ_S:
        raise OffsetBenchError(f"a window of {window:g} s does not fit a stop of {stop:g} s")
    filters = f"v(xla{k}.oc_p) v(xla{k}.oc_n)"
    lines = [f".nodeset v({name})={value:.9g}" for name, value in guess.items()]
    lines += (pacing_lines(k) if paced else []) + kick_lines(k)
    saved = " ".join(f"v({name})" for name in state)
    return lines + [f".save v(la_p{k}) v(la_n{k}) {filters} {saved}".rstrip(),
                    ".control",
                    f"tran {step:g} {handover:g}",
                    f"let difference = v(la_p{k}) - v(la_n{k})",
                    f"let filter = v(xla{k}.oc_p) - v(xla{k}.oc_n)",
                    "meas tran balance find difference at=0",
                    "meas tran filter_start find filter at=0",
                    f"meas tran filter_kicked find filter at={KICK_END_S:g}",
                    f"meas tran kick find difference at={KICK_READ_S:g}",
                    # The state is printed to ten digits, because the seven of a measure
                    # moved the LA output by 5 uV at the segment's start.
                    *(f"let end_{index} = v({name})[length(time) - 1]"
                      for index, name in enumerate(state)),
                    *(f"print end_{index}" for index in range(len(state))),
                    ".endc"]


def segment_analysis(sample, state, window, step=SEGMENT_STEP_S, held=()):
    """The window from the given node voltages, read as final, high and low, with the idle
    common mode at its end and the held nodes there as held_0, held_1 and so on."""
    k = sample
    values = np.array(list(state.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetBenchError("the window's segment needs finite start voltages")
    if not 0 < step <= SEGMENT_STEP_S or not window >= 10 * step:
        raise OffsetBenchError(f"a segment of {window:g} s at {step:g} s steps")
    lines = [f".ic v({name})={value:.12g}" for name, value in state.items()]
    saved = " ".join(f"v({name})" for name in held)
    return lines + [f".save v(la_p{k}) v(la_n{k}) {saved}".rstrip(),
                    ".control",
                    f"tran {step:g} {window:g} 0 {step:g}",
                    f"let difference = v(la_p{k}) - v(la_n{k})",
                    f"let common = (v(la_p{k}) + v(la_n{k})) / 2",
                    f"meas tran final find difference at={window:g}",
                    f"meas tran high max difference from=0 to={window:g}",
                    f"meas tran low min difference from=0 to={window:g}",
                    f"meas tran idle_common find common at={window:g}",
                    *(f"let held_{index} = v({name})[length(time) - 1]"
                      for index, name in enumerate(held)),
                    *(f"print held_{index}" for index in range(len(held))),
                    ".endc"]


def held_nets(sample):
    return [f"x{cell}{sample}.{net}" for cell, net in HELD_NETS]


def limited_analysis(sample, held, high_input):
    """The two static states of data, low photocurrent first, with the slow nodes held."""
    k = sample
    values = np.array(list(held.values()) + [high_input], dtype=float)
    if len(held) != len(HELD_NETS) or not np.all(np.isfinite(values)):
        raise OffsetBenchError(f"the limited states need {len(HELD_NETS)} finite held "
                               "voltages and a finite input")
    lines = [f"Vheld{index}_{k} {name} 0 {value:.12g}"
             for index, (name, value) in enumerate(held.items())]
    common = f"(v(la_p{k}) + v(la_n{k})) / 2"
    return lines + [".control",
                    "op",
                    f"let low_common = {common}",
                    "print low_common",
                    f"alter vinput dc = {high_input:.9g}",
                    "op",
                    f"let high_common = {common}",
                    "print high_common",
                    ".endc"]


# LOG READING

def read_voltages(log, names):
    printed = {}
    for match in PRINTED.finditer(log):
        printed[match.group(1).lower()] = match.group(2)
    voltages = {}
    for name in names:
        text = printed.get(name.lower())
        if text is None:
            raise OffsetBenchError(f"no operating point printed for {name}")
        value = float(text)
        if not np.isfinite(value):
            raise OffsetBenchError(f"operating point of {name} is not finite")
        voltages[name] = value
    return voltages


def read_measures(log, names):
    try:
        return {name: spice.meas(log, name) for name in names}
    except spice.SimulationError as error:
        raise OffsetBenchError(str(error)) from error


# CHECKS AND FIGURES

def check_kick(start, kicked, sample, size=KICK_V, tolerance=KICK_TOLERANCE):
    moved = kicked - start
    wanted = kick_sign(sample) * size
    if not abs(moved - wanted) <= tolerance * size:
        raise OffsetBenchError(f"sample {sample}: the filter nodes moved {moved * 1e3:.4g} mV "
                               f"in the kick, not {wanted * 1e3:g} mV")
    return moved


def unresponsive(kick, balance, samples, minimum):
    kick = np.asarray(kick, dtype=float)
    balance = np.asarray(balance, dtype=float)
    if kick.shape != (len(samples),) or balance.shape != kick.shape:
        raise OffsetBenchError("kick values do not pair up with the samples")
    return [k for k, moved in zip(samples, np.abs(kick - balance)) if not moved >= minimum]


def unsettled(high, low, samples, limit):
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if high.shape != (len(samples),) or low.shape != high.shape:
        raise OffsetBenchError("settling window values do not pair up with the samples")
    if np.any(high < low):
        raise OffsetBenchError("a settling window has its maximum below its minimum")
    return [k for k, spread in zip(samples, high - low) if not spread < limit]


def problems(dead, moving):
    found = []
    if dead:
        found.append(f"samples {dead} did not respond to the kick (output moved under "
                     f"{KICK_MIN_V * 1e3:g} mV), so their loop or common mode is saturated")
    if moving:
        found.append(f"samples {moving} had not settled (output moved {SETTLE_LIMIT_V * 1e3:g} "
                     f"mV or more in the last {WINDOWS_S[-1] * 1e6:g} us "
                     f"of {STOPS_S[-1] * 1e6:g} us)")
    return found


def failed_samples(runs, samples):
    names = ("kick", "balance", "high", "low")
    if any(name not in run for run in runs for name in names):
        raise OffsetBenchError("a sample's run lacks a kick, balance or settling window value")
    column = {name: [run[name] for run in runs] for name in names}
    dead = unresponsive(column["kick"], column["balance"], samples, KICK_MIN_V)
    moving = unsettled(column["high"], column["low"], samples, SETTLE_LIMIT_V)
    return dead, moving


def figures(residuals_mv, unsettled_count=0):
    values = np.asarray(residuals_mv, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetBenchError("need at least two finite residuals")
    if not 0 <= unsettled_count <= values.size:
        raise OffsetBenchError("unsettled count does not fit the samples")
    mean = values.mean()
    sigma = values.std(ddof=1)
    return {
        "residual_3sigma_mv": abs(mean) + 3.0 * sigma,
        "residual_mean_mv": mean,
        "residual_sigma_mv": sigma,
        "samples": values.size,
        "unsettled": unsettled_count,
    }


def common_mode_figures(idle_v, limited_v, target_v, samples):
    """The largest distance of the LA output common mode from the samplers' common mode,
    idle or limited, over every sample, with the sample that set it."""
    idle = np.asarray(idle_v, dtype=float)
    limited = np.asarray(limited_v, dtype=float)
    samples = list(samples)
    if idle.ndim != 1 or idle.size == 0 or limited.shape != idle.shape \
            or len(samples) != idle.size:
        raise OffsetBenchError("idle and limited common modes do not pair up with the samples")
    if not (np.all(np.isfinite(idle)) and np.all(np.isfinite(limited))
            and np.isfinite(target_v) and target_v > 0):
        raise OffsetBenchError("common modes must be finite and the target positive")
    error = np.maximum(np.abs(idle - target_v), np.abs(limited - target_v))
    worst = int(np.argmax(error))
    return {
        "cm_error_mv": error[worst] * 1e3,
        "cm_worst_seed": SEED_OFFSET + samples[worst],
        "cm_idle_min_v": idle.min(),
        "cm_idle_max_v": idle.max(),
        "cm_limited_min_v": limited.min(),
        "cm_limited_max_v": limited.max(),
        la_common_mode.FIGURE: target_v,
    }


# RUN

def pivot_warnings_only(log):
    failures = spice.log_failures(log)
    return bool(failures) and all(PIVOT_WARNING.match(line) for line in failures)


def simulate(work, stem, text):
    deck = work / f"{stem}.sp"
    deck.write_text(text)
    try:
        return spice.run(deck, work)
    except spice.SimulationError as error:
        # During gmin stepping a pivot of these models can fall under pivtol. ngspice then
        # warns of a singular matrix, reorders and goes on, and the solution matches a run
        # without the warning. A run with no other complaint and a zero exit is kept. A
        # stepping that fails still aborts the analysis, which fails the run.
        log = work / f"{stem}.log"
        if (str(error).startswith("ngspice log of") and log.is_file()
                and pivot_warnings_only(log.read_text())):
            return log.read_text()
        if log.is_file() and TOO_SMALL.search(log.read_text()):
            raise TimestepError(str(error)) from error
        raise OffsetBenchError(str(error)) from error


def attempted(run, attempts=ATTEMPTS):
    for step, paced in attempts[:-1]:
        try:
            return run(step, paced)
        except TimestepError:
            pass
    return run(*attempts[-1])


def nominal_point(work, header, netlist, link, inner):
    names = sample_nets("", inner)
    log = simulate(work, "la_offset_nominal", nominal_deck(header, netlist, link, names))
    return {**read_voltages(log, names), **read_measures(log, ("input_low", "input_high"))}


def settle_sample(work, header, netlist, sample, cells, nominal, inner, limited=True):
    k = sample
    names = sample_nets(k, inner)
    held = held_nets(k)

    # Each run's operating point is the sample's balance. Starting it from the nominal
    # solution spares the gmin stepping that a mismatched copy otherwise needs, which costs
    # twenty times the operating point itself.
    guess = {name: nominal[base] for base, name in zip(sample_nets("", inner), names)}
    for stop, window in zip(STOPS_S, WINDOWS_S):
        def settle(step, paced, charge_tolerance=None):
            return simulate(work, f"la_offset_{k}_settle",
                            sample_deck("la offset settling", header, netlist, k, cells,
                                        nominal["in"],
                                        settling_analysis(k, guess, stop, window, step, paced,
                                                          names),
                                        charge_tolerance=charge_tolerance))

        try:
            log = attempted(settle)
        except TimestepError:
            # At ff with R and C 15 % high two seeds stopped on the time step at every
            # setting, some 30 ns after their kick, and ran through with ngspice's charge
            # tolerance a hundredth of its default.
            log = settle(*ATTEMPTS[-1], charge_tolerance=SMALL_CHARGE_TOLERANCE)
        values = read_measures(log, ("balance", "filter_start", "filter_kicked", "kick"))
        check_kick(values["filter_start"], values["filter_kicked"], k)
        ends = read_measures(log, [f"end_{index}" for index in range(len(names))])
        state = {name: ends[f"end_{index}"] for index, name in enumerate(names)}
        log = simulate(work, f"la_offset_{k}_window",
                       sample_deck("la offset settling window", header, netlist, k, cells,
                                   nominal["in"],
                                   segment_analysis(k, state, window, held=held), "trap"))
        values.update(read_measures(log, ("final", "high", "low", "idle_common")))
        if values["high"] - values["low"] < SETTLE_LIMIT_V:
            break
    if not limited:
        return values

    # LIMITED STATES
    ends = read_measures(log, [f"held_{index}" for index in range(len(held))])
    held_values = {name: ends[f"held_{index}"] for index, name in enumerate(held)}
    log = simulate(work, f"la_offset_{k}_limited",
                   sample_deck("la offset limited states", header, netlist, k, cells,
                               nominal["input_low"],
                               limited_analysis(k, held_values, nominal["input_high"])))
    values.update(read_measures(log, ("low_common", "high_common")))
    values["limited_common"] = (values["low_common"] + values["high_common"]) / 2
    return values


def run_samples(settle, count=SAMPLES, stop=UNSETTLED_STOP):
    # A sample that never left its balance did not settle from the kick either, so both
    # kinds count as unsettled.
    runs, failed = [], []
    for k in range(count):
        runs.append(settle(k))
        dead, moving = failed_samples(runs[-1:], [k])
        if dead or moving:
            failed.append(k)
        if len(failed) >= stop:
            break
    return runs, failed


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise OffsetBenchError(f"{name} is not set")
    return value


def main():
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    work = Path(setting("SIGNOFF_DIR")).resolve()
    link = ROOT / "channel" / "link.sp"
    for path in (header, netlist, link):
        if not path.is_file():
            raise OffsetBenchError(f"missing file {path}")
    work.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    inner = {cell: inner_nets(subckt_lines(text, cell)) for cell in ("bias", "s2d", "la")}

    try:
        target = la_common_mode.sampler_common_mode(header, netlist, work / "common_mode")
    except la_common_mode.CommonModeError as error:
        raise OffsetBenchError(f"sampler common mode: {error}") from error
    nominal = nominal_point(work, header, netlist, link, inner)
    runs, failed = run_samples(
        lambda k: settle_sample(work, header, netlist, k, sample_cells(text, k), nominal, inner))
    dead, moving = failed_samples(runs, list(range(len(runs))))
    for problem in problems(dead, moving):
        print(f"la_offset: {problem}", file=sys.stderr)
    if len(runs) < SAMPLES:
        print(f"la_offset: stopped after {len(runs)} samples, {len(failed)} of them unsettled",
              file=sys.stderr)

    residuals_mv = np.array([run["final"] for run in runs]) * 1e3
    for name, value in figures(residuals_mv, len(failed)).items():
        print(f"{name} = {value:.4g}")
    common = common_mode_figures([run["idle_common"] for run in runs],
                                 [run["limited_common"] for run in runs], target,
                                 range(len(runs)))
    for name, value in common.items():
        print(f"{name} = {value:.4g}")
    # the maximum step of the trapezoidal segment that the window's figures are read from
    print(f"window_step_ns = {SEGMENT_STEP_S * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except OffsetBenchError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
