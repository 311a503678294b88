#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from orx8 import spice  # noqa: E402

SAMPLES = 100
SIGMA_ONE_FIN_V = 0.020
COMMON_MODE_V = 0.45
SEARCH_SPAN_V = 0.040
SEARCH_STEPS = 7
CLOCK_EDGE_PS = 30
READ_TIME_PS = 120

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
    if np.any(values == 0.0):
        raise OffsetBenchError("a sampler had not resolved at the read time")
    return values > 0


def deck(header, netlist, copies, inputs):
    lines = ["sampler offset search", f".include {header}", f".include {netlist}", ""]
    for copy in copies:
        lines += copy
    lines += [
        "",
        "Vdd vdd 0 {vdd}",
        f"Vclock clock_ideal 0 pulse(0 {{vdd}} {CLOCK_EDGE_PS}p 20p 20p 200p 500p)",
    ]
    for k, value in enumerate(inputs):
        lines += [
            f"Rclock{k} clock_ideal clk{k} 200",
            f"Cw_clk{k} clk{k} 0 {{clock_wire_cap*wire_scale}}",
            f"Vp{k} source_p{k} 0 {COMMON_MODE_V + value / 2:.9f}",
            f"Vn{k} source_n{k} 0 {COMMON_MODE_V - value / 2:.9f}",
            f"Rp{k} source_p{k} inp{k} 1k",
            f"Rn{k} source_n{k} inn{k} 1k",
            f"Xs{k} inp{k} inn{k} clk{k} q{k} qb{k} vdd 0 {copies[k][0].split()[1]}",
            f".ic v(xs{k}.sa_p)={{vdd}} v(xs{k}.sa_n)={{vdd}} v(xs{k}.drain_p)={{vdd}}",
            f".ic v(xs{k}.drain_n)={{vdd}} v(q{k})={{vdd}} v(qb{k})=0",
        ]

    # The transient starts from initial conditions because the operating point of a hundred
    # samplers needs gmin stepping and costs twice the transient.
    lines += [f".tran 1p {READ_TIME_PS + 5}p uic", ".option maxstep=1p", ".control", "run"]
    for k in range(len(inputs)):
        lines += [f"let split_{k} = v(xs{k}.sa_p) - v(xs{k}.sa_n)",
                  f"meas tran decision_{k} find split_{k} at={READ_TIME_PS}p"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_decide(work, header, netlist, copies):
    def decide(inputs, step):
        path = work / f"offset_step{step}.sp"
        path.write_text(deck(header, netlist, copies, inputs))
        try:
            log = spice.run(path, work)
        except spice.SimulationError as error:
            raise OffsetBenchError(str(error)) from error
        return decisions(log, len(copies))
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

    # SEARCH
    offsets = search_offsets(simulated_decide(work, header, netlist, copies), SAMPLES)

    for name, value in figures(offsets * 1e3).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except OffsetBenchError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
