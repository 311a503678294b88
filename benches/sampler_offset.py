#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from orx8 import common_mode as la_common_mode, spice, step, waves  # noqa: E402

SAMPLES = 100
DECK_SAMPLERS = 100
SIGMA_ONE_FIN_V = 0.020
SEARCH_SPAN_V = 0.040
SEARCH_STEPS = 7
CLOCK_EDGE_PS = 30
READ_TIME_PS = 120
STOP_PS = READ_TIME_PS + 5
RESOLVED_V = 0.3  # a settled split is the supply, 0.665 V or more
# At 1.5 and 2 ps the worst offset of one corner moved by more than 0.5 mV, so the decks
# keep 1 ps.
MAX_STEP = 1e-12

# ESTIMATE
# The early split holds a part from the latch mismatch that does not regenerate with the input,
# so the zero of the split itself still moves by up to 3 mV until about 58 ps at tt. The growth
# of the split over 2 ps cancels that part. It is read at the last point before any split passes
# 0.2 V, where the growth is still close to linear over offsets of +-15 mV (52 ps at tt, 50 ps
# at ff, 56 ps at ss with doubled wire loads, so the estimate deck stops at 58 ps).
ESTIMATE_STOP_PS = 58
ESTIMATE_LIMIT_V = 0.2
REFINE_LIMIT_V = 0.1
GROWTH_PS = 2
GRID_PS = 0.5
REFERENCE_V = 0.010
NOMINAL = -1  # the sampler without mismatch, as the gain reference

DEVICE_LINE = re.compile(r"^\s*N\S*\s.*\bnfin\s*=\s*(\d+)", re.IGNORECASE)


class OffsetBenchError(RuntimeError):
    pass


def subckt_lines(netlist, name):
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise OffsetBenchError(f"no complete .subckt {name} in the netlist")


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def mismatched_copy(lines, new_name, rng):
    lines = join_continuations(lines)
    header = lines[0].split()
    out = [" ".join([header[0], new_name] + header[2:])]
    devices = 0
    for line in lines[1:-1]:
        code = line.split("$")[0].rstrip()
        words = code.split()
        match = DEVICE_LINE.match(code)
        if match:
            fins = int(match.group(1))
            if fins < 1:
                raise OffsetBenchError(f"device with no fins: {line}")
            shift = rng.normal(0.0, SIGMA_ONE_FIN_V / np.sqrt(fins))
            code = f"{code} delvtrand={shift:.6e}"
            devices += 1
        elif words and words[0][0].upper() == "N":
            raise OffsetBenchError(f"device line without nfin: {line}")
        out.append(code)
    if devices == 0:
        raise OffsetBenchError(f"no devices in {header[1]}")
    out.append(f".ends {new_name}")
    return out


def search_offsets(decide, count, span=SEARCH_SPAN_V, steps=SEARCH_STEPS):
    # decide(inputs) gives, for each sample, whether it decided inp > inn at that input
    low = np.full(count, -span)
    high = np.full(count, span)
    for step in range(steps):
        middle = 0.5 * (low + high)
        above = np.asarray(decide(middle, step), dtype=bool)
        if above.shape != (count,):
            raise OffsetBenchError(f"expected {count} decisions, got {above.shape}")
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    offsets = 0.5 * (low + high)
    resolution = 2 * span / 2 ** steps
    if np.any(np.abs(offsets) > span - resolution):
        raise OffsetBenchError("an offset reached the end of the search span")
    return offsets


def on_grid(times, splits, stop_ps):
    grid = np.arange(CLOCK_EDGE_PS, stop_ps + 1e-9, GRID_PS) * 1e-12
    if times[0] > grid[0] or times[-1] < grid[-1] - 1e-15:
        raise OffsetBenchError(f"waveforms cover {times[0]:.3g} s to {times[-1]:.3g} s only")
    return np.column_stack([np.interp(grid, times, column) for column in splits.T])


def last_linear(splits, limit):
    # last grid row before any of the given splits first passes the limit
    passed = np.nonzero(np.any(np.abs(splits) > limit, axis=1))[0]
    last = passed[0] - 1 if passed.size else splits.shape[0] - 1
    return last, last - round(GROWTH_PS / GRID_PS)


def estimate_offsets(splits, inputs, reference_low, reference_high):
    """Zero crossings from one input a sample, with the gain of the nominal sampler."""
    every = np.column_stack([splits, reference_low, reference_high])
    late, early = last_linear(every, ESTIMATE_LIMIT_V)
    if early < 0:
        raise OffsetBenchError("a split passed the linear limit within 2 ps of the clock edge")
    growth = splits[late] - splits[early]
    gain = (reference_high[late] - reference_high[early]
            - reference_low[late] + reference_low[early]) / (2 * REFERENCE_V)
    if not np.isfinite(gain) or gain <= 0:
        raise OffsetBenchError(f"the nominal sampler's split grows by {gain:.3g} V/V, "
                               "not more than 0")
    return inputs - growth / gain


def refine_offsets(low_splits, high_splits, low_inputs, high_inputs):
    """Zero crossings from two inputs a sample, each with its own gain, NaN where not linear."""
    refined = np.full(low_inputs.size, np.nan)
    for k in range(low_inputs.size):
        pair = np.column_stack([low_splits[:, k], high_splits[:, k]])
        late, early = last_linear(pair, REFINE_LIMIT_V)
        if early < 0:
            continue
        low_growth, high_growth = pair[late] - pair[early]
        gain = (high_growth - low_growth) / (high_inputs[k] - low_inputs[k])
        if np.isfinite(gain) and gain > 0:
            refined[k] = low_inputs[k] - low_growth / gain
    return refined


class DecisionRecord:
    """Every full-length decision of each sample, and the bracket they make."""

    def __init__(self, count):
        self.inputs = [[] for _ in range(count)]
        self.above = [[] for _ in range(count)]

    def add(self, samples, inputs, above):
        for k, value, decision in zip(samples, inputs, above):
            self.inputs[k].append(float(value))
            self.above[k].append(bool(decision))

    def bracket(self, k):
        inputs = np.array(self.inputs[k])
        above = np.array(self.above[k], dtype=bool)
        order = np.argsort(inputs, kind="stable")
        if np.any(np.diff(above[order].astype(int)) < 0):
            raise OffsetBenchError(f"sample {k} decided above at an input lower than one it "
                                   "decided below")
        low = inputs[~above].max() if np.any(~above) else -np.inf
        high = inputs[above].min() if np.any(above) else np.inf
        return low, high

    def open(self, width):
        return [k for k in range(len(self.inputs))
                if np.diff(self.bracket(k))[0] > width * (1 + 1e-6)]


def find_offsets(simulate, count, span=SEARCH_SPAN_V, steps=SEARCH_STEPS):
    """Offsets from a short estimate deck, one full-length confirming deck and retries.

    simulate(name, samples, inputs, full) runs one deck, sample NOMINAL being the sampler
    without mismatch, and gives the grid of splits from the clock edge (rows by time) and,
    when full, each instance's decision.
    """
    half = span / 2 ** steps
    width = 2 * half
    limit = span - width
    record = DecisionRecord(count)
    samples = np.arange(count)

    # ESTIMATE
    estimate_samples = np.r_[samples, NOMINAL, NOMINAL]
    estimate_inputs = np.r_[np.zeros(count), -REFERENCE_V, REFERENCE_V]
    splits, _ = simulate("offset_estimate", estimate_samples, estimate_inputs, False)
    estimate = estimate_offsets(splits[:, :count], np.zeros(count), splits[:, count],
                                splits[:, count + 1])
    estimate = np.clip(estimate, -limit, limit)

    # CONFIRM
    low, high = estimate - half, estimate + half
    splits, above = simulate("offset_confirm", np.r_[samples, samples], np.r_[low, high], True)
    record.add(np.r_[samples, samples], np.r_[low, high], above)
    refined = refine_offsets(splits[:, :count], splits[:, count:], low, high)

    # RETRY
    # A bracket is placed on the confirming grid around the refined estimate, so that one of
    # its ends is often already decided and only one new input is needed.
    retry_samples, retry_inputs = [], []
    for k in record.open(width):
        if not np.isfinite(refined[k]):
            continue
        start = low[k] + width * np.floor((refined[k] - low[k]) / width)
        for value in (start, start + width):
            if abs(value) <= span and not np.any(np.isclose(record.inputs[k], value,
                                                            rtol=0, atol=1e-9)):
                retry_samples.append(k)
                retry_inputs.append(value)
    if retry_samples:
        _, above = simulate("offset_retry", np.array(retry_samples), np.array(retry_inputs), True)
        record.add(retry_samples, retry_inputs, above)

    # FALLBACK
    left = record.open(width)
    if left:
        def decide(inputs, step):
            _, above = simulate(f"offset_step{step}", np.array(left), inputs, True)
            record.add(left, inputs, above)
            return above
        search_offsets(decide, len(left), span, steps)
    if record.open(width):
        raise OffsetBenchError("no bracket of the search resolution for samples "
                               + ", ".join(str(k) for k in record.open(width)))

    offsets = np.array([np.mean(record.bracket(k)) for k in range(count)])
    if np.any(np.abs(offsets) > limit):
        raise OffsetBenchError("an offset reached the end of the search span")
    return offsets


def figures(offsets_mv):
    values = np.asarray(offsets_mv, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetBenchError("need at least two finite offsets")
    mean = values.mean()
    sigma = values.std(ddof=1)
    return {
        "samples": values.size,
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_worst_mv": np.abs(values).max(),
        "offset_3sigma_mv": abs(mean) + 3.0 * sigma,
    }


def decisions(log, count):
    try:
        values = np.array([spice.meas(log, f"decision_{k}") for k in range(count)])
    except spice.SimulationError as error:
        raise OffsetBenchError(str(error)) from error
    if np.any(np.abs(values) < RESOLVED_V):
        raise OffsetBenchError("a sampler had not resolved at the read time")
    return values > 0


def subckt_name(copies, sample):
    return "sampler" if sample == NOMINAL else copies[sample][0].split()[1]


def deck(header, netlist, copies, samples, inputs, full, waves_file, max_step=MAX_STEP, *,
         common_mode):
    if not (np.isfinite(common_mode) and common_mode > 0):
        raise OffsetBenchError(f"common mode {common_mode!r} V is not a positive voltage")
    stop = STOP_PS if full else ESTIMATE_STOP_PS
    lines = ["sampler offset search", f".include {header}", f".include {netlist}", ""]
    for sample in sorted(set(int(k) for k in samples) - {NOMINAL}):
        lines += copies[sample]
    lines += [
        "",
        "Vdd vdd 0 {vdd}",
        f"Vclock clock_ideal 0 pulse(0 {{vdd}} {CLOCK_EDGE_PS}p 20p 20p 200p 500p)",
    ]
    for k, (sample, value) in enumerate(zip(samples, inputs)):
        lines += [
            f"Rclock{k} clock_ideal clk{k} 200",
            f"Cw_clk{k} clk{k} 0 {{clock_wire_cap*wire_scale}}",
            f"Vp{k} source_p{k} 0 {common_mode + value / 2:.9f}",
            f"Vn{k} source_n{k} 0 {common_mode - value / 2:.9f}",
            f"Rp{k} source_p{k} inp{k} 1k",
            f"Rn{k} source_n{k} inn{k} 1k",
            f"Xs{k} inp{k} inn{k} clk{k} q{k} qb{k} vdd 0 {subckt_name(copies, sample)}",
            f".ic v(xs{k}.sa_p)={{vdd}} v(xs{k}.sa_n)={{vdd}} v(xs{k}.drain_p)={{vdd}}",
            f".ic v(xs{k}.drain_n)={{vdd}} v(q{k})={{vdd}} v(qb{k})=0",
        ]

    # The transient starts from initial conditions because the operating point of a hundred
    # samplers needs gmin stepping and costs twice the transient.
    count = len(samples)
    lines += [f".tran 1p {stop}p 0 {max_step:.6g} uic", f".option maxstep={max_step:.6g}",
              ".control", "run",
              "set wr_singlescale", "set wr_vecnames"]
    lines += [f"let split_{k} = v(xs{k}.sa_p) - v(xs{k}.sa_n)" for k in range(count)]
    lines += [f"wrdata {waves_file} " + " ".join(f"split_{k}" for k in range(count))]
    if full:
        lines += [f"meas tran decision_{k} find split_{k} at={READ_TIME_PS}p" for k in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_splits(path, count, stop_ps):
    try:
        data = waves.read_wrdata(path, [f"split_{k}" for k in range(count)])
    except (OSError, ValueError) as error:
        raise OffsetBenchError(str(error)) from error
    splits = np.column_stack([data[f"split_{k}"] for k in range(count)])
    return on_grid(data["time"], splits, stop_ps)


def simulated(work, header, netlist, copies, largest=MAX_STEP, *, common_mode):
    def run(name, samples, inputs, full):
        path = work / f"{name}.sp"

        def write(value):
            path.write_text(deck(header, netlist, copies, samples, inputs, full, f"{name}.txt",
                                 value, common_mode=common_mode))
            return path

        try:
            log, _ = step.run(write, largest, work, expect=[f"{name}.txt"], label=name)
        except spice.SimulationError as error:
            raise OffsetBenchError(str(error)) from error
        splits = read_splits(work / f"{name}.txt", samples.size,
                             STOP_PS if full else ESTIMATE_STOP_PS)
        return splits, decisions(log, samples.size) if full else None

    # Decks hold at most a hundred samplers because ngspice's setup and matrix ordering grow
    # faster than the sampler count: two hundred in one deck took 39 CPU s against 30 for two.
    def simulate(name, samples, inputs, full):
        samples = np.asarray(samples)
        inputs = np.asarray(inputs, dtype=float)
        if samples.shape != inputs.shape or samples.ndim != 1 or samples.size == 0:
            raise OffsetBenchError(f"{name}: {samples.shape} samples for {inputs.shape} inputs")
        work.mkdir(parents=True, exist_ok=True)
        parts = np.array_split(np.arange(samples.size), -(-samples.size // DECK_SAMPLERS))
        if len(parts) == 1:
            return run(name, samples, inputs, full)
        results = [run(f"{name}_{number}", samples[part], inputs[part], full)
                   for number, part in enumerate(parts)]
        splits = np.column_stack([result[0] for result in results])
        return splits, np.concatenate([result[1] for result in results]) if full else None
    return simulate


def simulated_decide(work, header, netlist, copies, *, common_mode):
    simulate = simulated(work, header, netlist, copies, common_mode=common_mode)

    def decide(inputs, step):
        return simulate(f"offset_step{step}", np.arange(len(copies)), inputs, True)[1]
    return decide


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise OffsetBenchError(f"{missing} is not set")
    for path in (header, netlist):
        if not path.is_file():
            raise OffsetBenchError(f"missing file {path}")
    work.mkdir(parents=True, exist_ok=True)

    # MISMATCHED COPIES
    sampler = subckt_lines(netlist.read_text(), "sampler")
    copies = [mismatched_copy(sampler, f"sampler_seed{k}", np.random.default_rng(k + 1))
              for k in range(SAMPLES)]

    # COMMON MODE
    # The inputs sit at the common mode that the LA output is held at, at this corner.
    try:
        common_mode = la_common_mode.sampler_common_mode(header, netlist, work / "common_mode")
    except la_common_mode.CommonModeError as error:
        raise OffsetBenchError(f"sampler common mode: {error}") from error

    # SEARCH
    largest = step.maximum(MAX_STEP)
    offsets = find_offsets(simulated(work, header, netlist, copies, largest,
                                     common_mode=common_mode), SAMPLES)

    for name, value in figures(offsets * 1e3).items():
        print(f"{name} = {value:.4g}")
    print(f"{la_common_mode.FIGURE} = {common_mode:.4g}")
    step.report(largest)


if __name__ == "__main__":
    try:
        main()
    except (OffsetBenchError, spice.SimulationError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
