#!/usr/bin/env python3
import argparse
import importlib.util
import json
import math
import os
import resource
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The runner hands sys.path to the simulator, which imports this module from doc/ and
# model_run from tb/.
for folder in (ROOT, ROOT / "tb", ROOT / "doc"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import cocotb  # noqa: E402

from model import budget, params as model_params  # noqa: E402
from model.dco import Table  # noqa: E402
from model_run import CONTROL, PRBS31_SELECT, RECORD_PERIODS, Loop  # noqa: E402

CORNERS = ("tt", "ss", "ff")
JOB_VARIABLE = "ORX8_JTOL_JOB"
OUTPUT = ROOT / "doc" / "jtol.png"
WORK = ROOT / "build" / "model_plots" / "jtol"
WORKERS = 2

# SWEEP
# Frequencies run from the top down, and each search starts from the result one octave above,
# which the lower frequency almost always passes.
FREQUENCIES_HZ = (128e6, 64e6, 32e6, 16e6, 8e6, 4e6, 2e6, 1e6)
FIRST_UIPP = 0.5
LOW_UIPP = 0.05
TOP_UIPP = 10.0
RESOLUTION = 1.05  # failing over passing amplitude where a search stops
GROWTH = 2.0  # a step up from an amplitude that passed, before any fails
TRIALS = 10  # a frequency
RETRAINS = 3  # a corner, after a trial that dropped LOCKED
# A trial at a high frequency is repeated until its records span this long, because a few
# periods hold too few decisions for a steady peak error.
RECORD_S = 1e-6


class SweepError(RuntimeError):
    pass


# AMPLITUDE SEARCH

class AmplitudeSearch:
    """Largest sinusoidal jitter amplitude (UIpp) that passes, by bisection on a log scale.

    Amplitudes below one that passed are taken to pass, and those above one that failed to
    fail. The hint is tried first, and the amplitude doubles from there (up to the top) until
    one fails. Then the geometric mean of the bracket is tried until failing over passing is
    within ratio or the trials run out. low is tried only when nothing above it has passed.
    """

    def __init__(self, low=LOW_UIPP, top=TOP_UIPP, ratio=RESOLUTION, trials=TRIALS, hint=None):
        if not (math.isfinite(low) and math.isfinite(top) and 0 < low < top):
            raise ValueError(f"need 0 < low < top, got {low!r}, {top!r}")
        if not (math.isfinite(ratio) and ratio > 1) or int(trials) != trials or trials < 2:
            raise ValueError(f"need a ratio above 1 and at least 2 trials, got {ratio!r}, "
                             f"{trials!r}")
        self.low, self.top, self.ratio = float(low), float(top), float(ratio)
        self.limit = int(trials)
        usable = hint is not None and math.isfinite(hint) and low < hint < top
        self.hint = float(hint) if usable else None
        self.passed = None
        self.failed = None
        self.trials = []

    def _tried(self, amplitude):
        return any(trial["uipp"] == amplitude for trial in self.trials)

    def next(self):
        """The next amplitude to try, or None when the search is over."""
        if len(self.trials) >= self.limit:
            return None
        if self.hint is not None and not self._tried(self.hint):
            return self.hint
        if self.failed is None:
            wider = self.top if self.passed is None else min(self.top, GROWTH * self.passed)
            return None if self._tried(wider) else wider
        lower = self.passed if self.passed is not None else self.low
        if self.failed / lower > self.ratio:
            return math.sqrt(lower * self.failed)
        if self.passed is None and not self._tried(self.low):
            return self.low
        return None

    def record(self, amplitude, passed, **detail):
        amplitude = float(amplitude)
        self.trials.append({"uipp": amplitude, "passed": bool(passed), **detail})
        if passed:
            self.passed = amplitude if self.passed is None else max(self.passed, amplitude)
        else:
            self.failed = amplitude if self.failed is None else min(self.failed, amplitude)

    def result(self):
        """Tolerance (0 when nothing passed), whether it is the top, and the bracket it lies in."""
        passed = self.passed or 0.0
        lower = self.passed if self.passed is not None else self.low
        if self.failed is None:
            resolved = self._tried(self.top)
        else:
            resolved = self.failed / lower <= self.ratio \
                and (self.passed is not None or self._tried(self.low))
        return {"uipp": passed, "failed_uipp": self.failed, "at_limit": passed == self.top,
                "resolved": bool(resolved), "trials": list(self.trials)}


class Sweep:
    """Frequencies in order, each searched from the amplitude that passed at the one before."""

    def __init__(self, frequencies=FREQUENCIES_HZ, first=FIRST_UIPP, **search):
        frequencies = [float(hz) for hz in frequencies]
        if not frequencies or not all(math.isfinite(hz) and hz > 0 for hz in frequencies):
            raise ValueError(f"jitter frequencies must be positive, got {frequencies!r}")
        self.frequencies = frequencies
        self.search = search
        self.points = []
        self.hint = first
        self.finder = AmplitudeSearch(hint=first, **search)

    @property
    def done(self):
        return len(self.points) == len(self.frequencies)

    def next(self):
        """(hz, uipp) of the next trial, or None when every frequency is done."""
        while not self.done:
            amplitude = self.finder.next()
            if amplitude is not None:
                return self.frequencies[len(self.points)], amplitude
            self.points.append({"hz": self.frequencies[len(self.points)], **self.finder.result()})
            self.hint = self.finder.passed or self.hint
            self.finder = AmplitudeSearch(hint=self.hint, **self.search)
        return None

    def record(self, amplitude, passed, **detail):
        self.finder.record(amplitude, passed, **detail)


# SWEEP ON THE RTL

async def lock_on_prbs31(loop, job):
    """Train from power-up as the model bench does, then PRBS31 with the assumed noise."""
    await loop.start(job["ppm"], job["seed"])
    lock = await loop.train(job["limit_s"], job["hold_s"])
    if lock["locked"]:
        await loop.write(CONTROL, PRBS31_SELECT)
        lane = loop.lane
        lane.source = "prbs31"
        lane.set_random_jitter(job["rj_ui"])
        # The assumed noise also drives the loop's own decisions.
        noise_v = job["noise_in_arms"] * abs(lane.frontend.transimpedance)
        for sampler in lane.samplers:
            sampler.noise_rms = noise_v
    return {key: lock.get(key) for key in ("locked", "lock_s", "codes", "phase_ui", "end")}


async def run_amplitude(loop, uipp, hz, curve, record_s):
    """The model bench's trial, repeated until the records span record_s; the BER is their mean."""
    repeats = max(1, math.ceil(record_s * hz / RECORD_PERIODS))
    trials = []
    for _ in range(repeats):
        trials.append(await loop.run_amplitude(uipp, hz, curve))
        if not trials[-1]["locked"]:
            return trials[-1]
    return {"uipp": uipp, "locked": True, "ber": sum(trial["ber"] for trial in trials) / repeats,
            "peak_error_ui": max(trial["peak_error_ui"] for trial in trials), "repeats": repeats}


@cocotb.test()
async def jitter_sweep(dut):
    job = json.loads(Path(os.environ[JOB_VARIABLE]).read_text())
    params = model_params.load(job["params"])
    loop = Loop(dut, params, Table(params))
    cpu = time.process_time()
    trainings = [await lock_on_prbs31(loop, job)]
    output = {"corner": params.corner, "params": job["params"], "source": params.source,
              "generated_by": params.raw.get("generated_by", ""), "job": job,
              "trainings": trainings, "points": [], "complete": False}
    if trainings[-1]["locked"]:
        curve = budget.ber_curve(params, frontend=loop.lane.frontend, i_pp=loop.lane.i_pp,
                                 noise_in_arms=job["noise_in_arms"], random_ui=job["rj_ui"],
                                 offset_v=job["offset_v"])
        plan = Sweep(job["frequencies_hz"], job["first_uipp"], low=job["low_uipp"],
                     top=job["top_uipp"], ratio=job["ratio"], trials=job["trials"])
        locked = True
        while (step := plan.next()) is not None:
            hz, amplitude = step
            if not locked:
                if len(trainings) > job["retrains"]:
                    break
                trainings.append(await lock_on_prbs31(loop, job))
                locked = trainings[-1]["locked"]
                if not locked:
                    break
            trial = await run_amplitude(loop, amplitude, hz, curve, job["record_s"])
            locked = trial["locked"]
            plan.record(amplitude, locked and trial["ber"] <= job["ber_limit"], ber=trial["ber"],
                        locked=locked, peak_error_ui=trial.get("peak_error_ui"))
        output["points"] = plan.points
        output["complete"] = plan.done
    output["cpu_s"] = time.process_time() - cpu
    Path(job["output"]).write_text(json.dumps(output, indent=1) + "\n")


# BENCH SETTINGS

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spec_row(name="jitter_tolerance", path=ROOT / "signoff" / "orx8.limits.toml"):
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise SweepError(f"{path}: no single {name} row with a minimum")
    return rows[0]


def bench_figure(corner, name="model.jtol_4mhz_uipp"):
    """The model bench's recorded figure at a corner, or None when it is not recorded."""
    from gen_datasheet import read_values

    path = ROOT / "doc" / "runs" / f"model_{corner}.csv"
    if not path.is_file():
        return None
    values = [float(row["value"]) for row in read_values(path) if row["row"] == name]
    return values[0] if values else None


def make_job(corner, folder, bench):
    sweep_settings = {"frequencies_hz": list(FREQUENCIES_HZ), "first_uipp": FIRST_UIPP,
                      "low_uipp": LOW_UIPP, "top_uipp": TOP_UIPP, "ratio": RESOLUTION,
                      "trials": TRIALS, "retrains": RETRAINS, "record_s": RECORD_S}
    assumed = bench.ASSUMED
    return {"params": str(ROOT / "tests" / "cases" / f"model_params_{corner}.json"),
            "seed": bench.SEED, "ppm": bench.PPM[0], "limit_s": bench.GIVE_UP_S,
            "hold_s": bench.HOLD_S, "ber_limit": bench.BER_LIMIT,
            "noise_in_arms": assumed["noise_in_arms"], "rj_ui": assumed["rj_ui"],
            "offset_v": assumed["sampler_offset_v"] + assumed["la_offset_v"],
            **sweep_settings, "output": str(folder / "sweep.json")}


# RUNS

def run_corner(corner, work, bench):
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(work).resolve() / corner
    folder.mkdir(parents=True, exist_ok=True)
    job = make_job(corner, folder, bench)
    job_path = folder / "job.json"
    job_path.write_text(json.dumps(job, indent=1) + "\n")
    output = Path(job["output"])
    if output.exists():
        output.unlink()
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "harness.sv"]
    runner.build(sources=sources, hdl_toplevel="harness", build_dir=folder / "sim_build",
                 timescale=("1ps", "1fs"), log_file=folder / "build.log")
    # cocotb by default rewrites the asserts of every module imported in the simulator. That
    # costs about 7 CPU s of scipy import a run, and none of ours needs it.
    environment = {JOB_VARIABLE: str(job_path), "COCOTB_REWRITE_ASSERTION_FILES": ""}
    results = runner.test(test_module="plot_jtol", hdl_toplevel="harness",
                          build_dir=folder / "sim_build", test_dir=folder, extra_env=environment,
                          log_file=folder / "cocotb.log")
    tests, failed = get_results(Path(results))
    if tests != 1 or failed:
        raise SweepError(f"{corner}: the sweep simulation failed; see {folder / 'cocotb.log'}")
    return output


POINT_KEYS = {"hz": (int, float), "uipp": (int, float), "at_limit": bool, "resolved": bool,
              "trials": list}
JOB_KEYS = ("ppm", "seed", "noise_in_arms", "rj_ui", "offset_v", "record_s", "top_uipp")


def read_sweep(path, corner=None):
    """A finished sweep from its JSON; anything missing, garbled or unfinished raises."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"{path}: no readable sweep ({error})") from None
    if not isinstance(result, dict) or not isinstance(result.get("points"), list):
        raise SweepError(f"{path}: not a sweep")
    if corner is not None and result.get("corner") != corner:
        raise SweepError(f"{path}: corner {result.get('corner')!r}, expected {corner!r}")
    trainings = result.get("trainings")
    if not isinstance(trainings, list) or not trainings or not trainings[0].get("locked"):
        raise SweepError(f"{path}: training did not lock")
    if result.get("complete") is not True or not result["points"]:
        raise SweepError(f"{path}: the sweep did not finish")
    job = result.get("job")
    if not isinstance(job, dict) or any(key not in job for key in JOB_KEYS):
        raise SweepError(f"{path}: the sweep does not hold its settings")
    for index, point in enumerate(result["points"]):
        for key, kinds in POINT_KEYS.items():
            value = point.get(key) if isinstance(point, dict) else None
            if isinstance(value, bool) != (kinds is bool) or not isinstance(value, kinds):
                raise SweepError(f"{path}: point {index} lacks {key} or it has the wrong type")
        if not (math.isfinite(point["hz"]) and point["hz"] > 0
                and math.isfinite(point["uipp"]) and point["uipp"] >= 0):
            raise SweepError(f"{path}: point {index} has a frequency or amplitude out of range")
    frequencies = [point["hz"] for point in result["points"]]
    if len(set(frequencies)) != len(frequencies):
        raise SweepError(f"{path}: a frequency appears twice")
    return result


def at_frequency(result, hz):
    """(tolerance, at_limit) of a sweep at one of its frequencies."""
    for point in result["points"]:
        if math.isclose(point["hz"], hz, rel_tol=1e-9):
            return point["uipp"], point["at_limit"]
    raise SweepError(f"the sweep has no point at {hz / 1e6:g} MHz")


# PLOT

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def plot(sweeps, limit, bench_figures, bench_top, spec_hz, output=OUTPUT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.4), dpi=100)
    for corner, result in sweeps.items():
        points = sorted(result["points"], key=lambda point: point["hz"])
        hz = [point["hz"] / 1e6 for point in points]
        uipp = [point["uipp"] for point in points]
        value, _ = at_frequency(result, spec_hz)
        axes.loglog(hz, uipp, "o-", color=COLOURS[corner], markersize=4, linewidth=1.2,
                    label=f"{corner}: {value:.2f} UIpp at {spec_hz / 1e6:g} MHz")
        top = [(h, u) for h, u, point in zip(hz, uipp, points) if point["at_limit"]]
        if top:
            axes.plot(*zip(*top), "^", color=COLOURS[corner], markersize=8, markerfacecolor="none")
    recorded = {corner: value for corner, value in bench_figures.items() if value is not None}
    if recorded:
        text = ", ".join(f"{corner} {value:g}" for corner, value in recorded.items())
        if any(value >= bench_top for value in recorded.values()):
            text += f" ({bench_top:g} is its sweep's top)"
        axes.plot([spec_hz / 1e6] * len(recorded), list(recorded.values()), "s", color="black",
                  markerfacecolor="none", markersize=7,
                  label=f"model bench jtol_4mhz_uipp: {text}")
    axes.axvline(spec_hz / 1e6, color="gray", linestyle=":", linewidth=0.8)
    axes.plot([spec_hz / 1e6 / 1.4, spec_hz / 1e6 * 1.4], [limit["min"]] * 2, color="black",
              linewidth=2.5,
              label=f"limit: at least {limit['min']:g} UIpp at {spec_hz / 1e6:g} MHz")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("tolerated jitter (UIpp)")
    axes.set_title("Jitter tolerance at BER estimate 1e-12, model, PRBS31 at 50 uA pp",
                   fontsize=10)
    job = next(iter(sweeps.values()))["job"]
    axes.set_ylim(0.1, 2 * job["top_uipp"])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    caption = (f"The RTL (Icarus) trained on the model lane at {job['ppm']:+d} ppm, "
               f"seed {job['seed']}, with the sets tests/cases/model_params_{{tt,ss,ff}}.json "
               f"from signoff sim blocks --corner C (schematic). Assumes "
               f"{job['noise_in_arms'] * 1e6:g} uA rms noise, {job['rj_ui']:g} UI rms random "
               f"jitter and {job['offset_v'] * 1e3:g} mV offset. A trial fails on the BER "
               f"estimate or when LOCKED drops, and records at least {job['record_s'] * 1e6:g} us.")
    if any(point["at_limit"] for result in sweeps.values() for point in result["points"]):
        caption += f" Open triangle: passed at the {job['top_uipp']:g} UIpp top of the search."
    caption = textwrap.fill(caption, 118)
    figure.text(0.01, 0.01, caption, fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(output)
    plt.close(figure)
    return output


def main(arguments):
    parser = argparse.ArgumentParser(description="Model jitter tolerance against frequency")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the runs")
    parser.add_argument("--replot", action="store_true", help="plot the sweeps already in --work")
    options = parser.parse_args(arguments)
    work = options.work.resolve()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    bench = model_bench()
    if options.replot:
        paths = {corner: work / corner / "sweep.json" for corner in CORNERS}
    else:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {corner: pool.submit(run_corner, corner, work, bench) for corner in CORNERS}
            paths = {corner: future.result() for corner, future in futures.items()}
    sweeps = {corner: read_sweep(path, corner) for corner, path in paths.items()}

    limit = spec_row()
    spec_hz = bench.JITTER_HZ
    if spec_hz not in FREQUENCIES_HZ:
        raise SweepError(f"the sweep must hold the model bench's {spec_hz / 1e6:g} MHz point")
    bench_figures = {corner: bench_figure(corner) for corner in CORNERS}
    print(plot(sweeps, limit, bench_figures, bench.JITTER_TOP_UIPP, spec_hz).relative_to(ROOT))
    # + marks a tolerance at the top of the search, and ? one whose trials ran out first
    for corner, result in sweeps.items():
        row = ", ".join(f"{point['hz'] / 1e6:g} MHz {point['uipp']:.3g}"
                        + ("+" if point["at_limit"] else "") + ("" if point["resolved"] else "?")
                        for point in result["points"])
        lock = result["trainings"][0]
        print(f"{corner}: lock at {lock['lock_s'] * 1e6:.2f} us, codes {lock['codes']}, "
              f"phase {lock['phase_ui']:+.3f} UI, {len(result['trainings']) - 1} retrains, "
              f"{result['cpu_s']:.1f} CPU s; {row}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulations = children.ru_utime + children.ru_stime - start.ru_utime - start.ru_stime
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"CPU: simulations {simulations:.1f} s, this script {own.ru_utime + own.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SweepError, ValueError, OSError) as error:
        sys.exit(f"plot_jtol: {error}")
