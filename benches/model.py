#!/usr/bin/env python3
import contextlib
import importlib.util
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# The runner hands sys.path to the simulator, which imports model_run from tb/.
sys.path.insert(0, str(ROOT / "tb"))

import numpy as np  # noqa: E402
from cocotb_tools.runner import get_results, get_runner  # noqa: E402

from model import budget, params as model_params  # noqa: E402
from model.dco import Table  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from orx8 import blocks, dco, lane, prbs, spice, step  # noqa: E402

MODES = ("model", "lane")
PPM = (200, -200)
SEED = 1
GIVE_UP_S = 100e-6  # simulated time from power-up before training counts as failed
HOLD_S = 2e-6  # LOCKED must hold this long to count
TARGET_HZ = 4e9
JOB_VARIABLE = "ORX8_MODEL_JOB"

# JITTER TOLERANCE AND SENSITIVITY
JITTER_HZ = 4e6
JITTER_STEP_UIPP = 0.1  # halved once below the first amplitude that fails
JITTER_TOP_UIPP = 2.0
BER_LIMIT = 1e-12
# offsets at their 3-sigma limits, both at the sampler input
ASSUMED = {"noise_in_arms": 2.5e-6, "rj_ui": 0.01, "sampler_offset_v": 20e-3, "la_offset_v": 10e-3}
SENSITIVITY_CEILING_UAPP = 200.0  # printed when training fails; the search stops here too

FIGURES = ("lock_us", "search_fmax_ghz", "jtol_4mhz_uipp", "sensitivity_uapp",
           "sensitivity_6ghz_uapp", "dco_error_mhz", "coarse_code", "fine_code", "eye_mv_model",
           "eye_ui_model", "pj_per_bit_model", "noise_model_uarms", "decision_noise_model_uarms",
           "la_residual_model_mv", "cpu_s")


class ModelBenchError(RuntimeError):
    pass


# FIGURE LOGIC

RUN_KEYS = {"ppm": (int, float), "locked": bool, "stopped_s": (int, float), "fmax_hz": (int, float),
            "codes": list}


def read_runs(path, count):
    """Runs of a training pass from the cocotb module's JSON; anything missing or garbled raises.

    A pass stops at its first run that never locks, so it holds fewer than count runs only then.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelBenchError(f"no training result: {error}") from None
    try:
        result = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelBenchError(f"{path}: not JSON: {error}") from None
    runs = result.get("runs") if isinstance(result, dict) else None
    if not isinstance(runs, list) or not 1 <= len(runs) <= count:
        raise ModelBenchError(f"{path}: expected up to {count} runs")
    for index, run in enumerate(runs):
        if not isinstance(run, dict):
            raise ModelBenchError(f"{path}: run {index} is not an object")
        for key, kinds in RUN_KEYS.items():
            value = run.get(key)
            if isinstance(value, bool) and kinds is not bool:
                raise ModelBenchError(f"{path}: run {index} {key} is not a number")
            if not isinstance(value, kinds):
                raise ModelBenchError(f"{path}: run {index} lacks {key} or it has the wrong type")
            if not isinstance(value, (bool, list)) and not math.isfinite(value):
                raise ModelBenchError(f"{path}: run {index} {key} is not finite")
        codes = run["codes"]
        if len(codes) != 2 or not all(isinstance(code, int) and not isinstance(code, bool)
                                      and 0 <= code <= dco.COARSE_UNITS for code in codes):
            raise ModelBenchError(f"{path}: run {index} codes {codes!r} are not two codes 0..63")
        if run["locked"]:
            lock = run.get("lock_s")
            if isinstance(lock, bool) or not isinstance(lock, (int, float)) \
                    or not math.isfinite(lock) or not 0 <= lock <= run["stopped_s"]:
                raise ModelBenchError(f"{path}: run {index} is locked without a valid lock_s")
            phase = run.get("phase_ui")
            if isinstance(phase, bool) or not isinstance(phase, (int, float)) \
                    or not -0.5 <= phase <= 0.5:
                raise ModelBenchError(f"{path}: run {index} is locked without a valid phase_ui")
    if len(runs) < count and runs[-1]["locked"]:
        raise ModelBenchError(f"{path}: {len(runs)} of {count} runs, and the last one locked")
    return runs


def lock_time(runs, give_up_s=GIVE_UP_S):
    """The later lock time of the runs, or the give-up time when any run never locked."""
    if not runs:
        raise ModelBenchError("no training run to take a lock time from")
    if not all(run["locked"] for run in runs):
        return give_up_s
    return max(run["lock_s"] for run in runs)


def highest_frequency(passes):
    """Highest DCO frequency visited in Hz over every run of every pass."""
    values = [run["fmax_hz"] for runs in passes for run in runs]
    if not values or not all(value > 0 for value in values):
        raise ModelBenchError("a training run visited no DCO frequency")
    return max(values)


def neighbours(codes):
    """The code pairs and their fine neighbours, each once, in order."""
    pairs = []
    for coarse, fine in codes:
        for near in (fine - 1, fine, fine + 1):
            if 0 <= near <= dco.FINE_UNITS and (coarse, near) not in pairs:
                pairs.append((coarse, near))
    return pairs


def leave_one_out(points, codes, make_table):
    """Measured minus predicted frequency in Hz at codes, the table built on the other points.

    Every point at codes is left out and their mean is the measured frequency.
    """
    codes = tuple(int(code) for code in codes)
    at_codes = [point[2] for point in points if (point[0], point[1]) == codes]
    if not at_codes:
        raise ModelBenchError(f"no measured point at {codes}")
    others = [point for point in points if (point[0], point[1]) != codes]
    if not others:
        raise ModelBenchError("no other point to predict from")
    predicted = make_table(others)(*codes)
    if not (math.isfinite(predicted) and predicted > 0):
        raise ModelBenchError(f"the table predicts {predicted!r} Hz at {codes}")
    return float(np.mean(at_codes)) - predicted


def worst_error(errors):
    """The error of largest magnitude, as a magnitude."""
    if not errors:
        raise ModelBenchError("no table error to take the worst of")
    return max(abs(error) for error in errors)


def jitter_tolerance(sweep, limit=BER_LIMIT):
    """Largest amplitude meeting the limit below the smallest one that misses it (or drops lock)."""
    if not sweep:
        raise ModelBenchError("the jitter sweep holds no amplitude")
    for item in sweep:
        try:
            good = (isinstance(item["locked"], bool) and math.isfinite(item["uipp"])
                    and item["uipp"] > 0 and 0 <= item["ber"] <= 1)
        except (KeyError, TypeError):
            good = False
        if not good:
            raise ModelBenchError(f"garbled jitter sweep entry {item!r}")
    passed = 0.0
    for item in sorted(sweep, key=lambda item: item["uipp"]):
        if not item["locked"] or item["ber"] > limit:
            break
        passed = item["uipp"]
    return passed


def training_figures(passes, swept=True):
    """Lock time, highest visited frequency and jitter tolerance from the training passes.

    When a run of the last pass never locked, training has failed: lock_us is the give-up
    limit, jitter tolerance 0 and sensitivity its ceiling. A pass made without the sweep
    (the lane's) gives no jitter tolerance.
    """
    final = passes[-1]
    figures = {"lock_us": lock_time(final) * 1e6,
               "search_fmax_ghz": highest_frequency(passes) / 1e9}
    if all(run["locked"] for run in final) and not swept:
        return figures
    if all(run["locked"] for run in final):
        sweeps = [run["sweep"] for run in final if "sweep" in run]
        if len(sweeps) != 1:
            raise ModelBenchError(f"{len(sweeps)} jitter sweeps in the last pass, expected 1")
        figures["jtol_4mhz_uipp"] = jitter_tolerance(sweeps[0])
    else:
        figures["jtol_4mhz_uipp"] = 0.0
        figures["sensitivity_uapp"] = SENSITIVITY_CEILING_UAPP
    return figures


def lock_codes(runs, table):
    """Codes of the locked run whose table frequency lies nearest the target."""
    locked = [run for run in runs if run["locked"]]
    if not locked:
        raise ModelBenchError("no locked run")
    best = min(locked, key=lambda run: abs(table(*run["codes"]) - TARGET_HZ))
    return tuple(best["codes"]), best


# STEPS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ModelBenchError(f"{name} is not set")
    return value


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


class Bench:
    def __init__(self, name):
        self.bench = name
        self.corner = setting("SIGNOFF_CORNER")
        self.header = Path(setting("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        self.workdir = Path(setting("SIGNOFF_DIR")).resolve()
        self.wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelBenchError(f"missing file {path}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.scale = blocks.period_scale(self.corner, self.wire_scale)
        # the step of the blocks' DCO table, so that the ring runs agree with it
        self.step = step.maximum(lane.RING_STEP)
        self.runner = None
        self.passes = 0

    # BLOCKS

    def measure_blocks(self):
        """The parameter set from the blocks bench's own measurements, its figures kept in a log."""
        step.stage(self.bench, "block measurements started")
        measurement = blocks.bench_module("blocks")
        with open(self.workdir / "blocks.log", "w") as log, contextlib.redirect_stdout(log):
            measurement.main()
        step.stage(self.bench, f"block measurements done at {cpu_seconds():.0f} CPU s")
        return json.loads((self.workdir / "params.json").read_text())

    def operating_point(self):
        """Offset-loop filter and S2D reference voltages at the mean photocurrent."""
        folder = self.workdir / "operating_point"
        folder.mkdir(exist_ok=True)
        network = blocks.front_end_network(f"Ipd 0 ipd dc {lane.I_MEAN:g}")
        control = "\n".join([".option noopiter", ".control", "op", "print all", ".endc"])
        deck = blocks.write_deck(folder / "operating_point.sp",
                                 "orx8 model: front-end operating point",
                                 [self.header, self.netlist, blocks.LINK],
                                 network + "\n\n" + control)
        voltages = lane.operating_point(spice.run(deck, folder))
        return {name: voltages[node] for name, node in lane.SETTLED_NODES.items()}

    def measure_points(self, codes, name):
        """The ring at codes, restarted from the state that the blocks' points run kept."""
        state = blocks.load_state(self.workdir / "points" / blocks.STATE_KEPT)
        step.stage(self.bench, f"ring run {name} started at {len(codes)} codes")
        points, seconds = blocks.measure_points(self.header, self.netlist, self.workdir / name,
                                                codes, self.scale, state=state, step=self.step)
        note(f"{len(points)} ring points measured at {codes} in {seconds:.1f} CPU s")
        return points

    # TRAINING ON THE RTL

    def train(self, parameter_set, sweep):
        """One pass: the RTL trains on the model at each ppm; sweep asks for the jitter sweep."""
        self.passes += 1
        step.stage(self.bench, f"training pass {self.passes} on the model started"
                   + (" with the jitter sweep" if sweep else ""))
        folder = self.workdir / f"training_{self.passes}"
        folder.mkdir(exist_ok=True)
        params_path = folder / "params.json"
        params_path.write_text(json.dumps(parameter_set, indent=1))
        if self.runner is None:
            sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "harness.sv"]
            self.runner = get_runner("icarus")
            try:
                self.runner.build(sources=sources, hdl_toplevel="harness",
                                  build_dir=self.workdir / "sim_build", timescale=("1ps", "1fs"),
                                  log_file=self.workdir / "build.log")
            except (subprocess.CalledProcessError, SystemExit) as error:
                raise ModelBenchError(f"the RTL and harness did not build ({error}); see "
                                      f"{self.workdir / 'build.log'}") from None
        job = {
            "params": str(params_path), "seed": SEED, "limit_s": GIVE_UP_S, "hold_s": HOLD_S,
            "runs": [{"ppm": ppm, "sweep": sweep and index == 0} for index, ppm in enumerate(PPM)],
            "sweep": {"hz": JITTER_HZ, "step_uipp": JITTER_STEP_UIPP, "top_uipp": JITTER_TOP_UIPP,
                      "ber_limit": BER_LIMIT, "noise_in_arms": ASSUMED["noise_in_arms"],
                      "rj_ui": ASSUMED["rj_ui"],
                      "offset_v": ASSUMED["sampler_offset_v"] + ASSUMED["la_offset_v"]},
            "output": str(folder / "runs.json"),
        }
        job_path = folder / "job.json"
        job_path.write_text(json.dumps(job, indent=1))
        output = Path(job["output"])
        if output.exists():
            output.unlink()
        try:
            results = self.runner.test(test_module="model_run", hdl_toplevel="harness",
                                       build_dir=self.workdir / "sim_build", test_dir=folder,
                                       extra_env={JOB_VARIABLE: str(job_path)},
                                       log_file=folder / "cocotb.log")
            tests, failed = get_results(Path(results))
        except (RuntimeError, SystemExit) as error:
            raise ModelBenchError(f"the training simulation stopped ({error}); see "
                                  f"{folder / 'cocotb.log'}") from None
        if tests != 1 or failed:
            raise ModelBenchError(f"the training simulation failed; see {folder / 'cocotb.log'}")
        runs = read_runs(output, len(PPM))
        step.stage(self.bench, f"training pass {self.passes} done at {cpu_seconds():.0f} CPU s")
        for run in runs:
            if run["locked"]:
                note(f"pass {self.passes}, {run['ppm']:+d} ppm: LOCKED at "
                     f"{run['lock_s'] * 1e6:.2f} us, codes {run['codes']}, "
                     f"phase {run['phase_ui']:+.3f} UI")
            else:
                note(f"pass {self.passes}, {run['ppm']:+d} ppm: no lock, {run.get('end')} at "
                     f"{run['stopped_s'] * 1e6:.2f} us, codes {run['codes']}, "
                     f"states {run.get('states')}")
        return runs


def with_points(parameter_set, points):
    changed = json.loads(json.dumps(parameter_set))
    changed["dco"]["points"] = [list(point) for point in parameter_set["dco"]["points"]] \
        + [[int(c), int(f), float(hz)] for c, f, hz in points]
    return changed


def table_maker(parameter_set):
    def make(points):
        return Table(model_params.load(with_points({**parameter_set, "dco": {
            **parameter_set["dco"], "points": []}}, points))).frequency
    return make


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise ModelBenchError(f"usage: model.py {'|'.join(MODES)}")
    mode = argv[1]
    bench = Bench(mode)
    figures = {}

    # 1. BLOCKS AND THE PARAMETER SET
    measured = bench.measure_blocks()
    params = model_params.load(measured)
    settled = bench.operating_point()

    # 2. TRAINING ON THE MODEL
    first = bench.train(measured, sweep=False)
    passes = [first]

    # 3. RING AT THE LOCK CODES, TABLE UPDATED, TRAINING AGAIN
    # A pass that failed cannot lock on a corrected table either, since the model's ring is the
    # table itself, so the ring is measured where training gave up and the second pass is skipped.
    codes = sorted({tuple(run["codes"]) for run in first})
    points = bench.measure_points(neighbours(codes), "ring_1")
    corrected = with_points(measured, points)
    if all(run["locked"] for run in first):
        final = bench.train(corrected, sweep=mode == "model")
        passes.append(final)
    else:
        final = first
        note("training failed in the first pass, so neither the later runs of that pass nor a "
             "second pass were made")
    final_codes = sorted({tuple(run["codes"]) for run in final})
    measured_codes = {(point[0], point[1]) for point in points}
    missing = [pair for pair in final_codes if pair not in measured_codes]
    # A second ring run takes only the codes it lacks and leans on the first run's points as
    # neighbours.
    if missing:
        more = bench.measure_points(missing, "ring_2")
        points += more
        corrected = with_points(corrected, more)

    # table error, each lock code left out of every point the table holds
    everything = with_points(measured, points)["dco"]["points"]
    errors = [leave_one_out(everything, pair, table_maker(measured)) for pair in final_codes]
    figures["dco_error_mhz"] = worst_error(errors) / 1e6

    table = Table(model_params.load(corrected))
    locked = all(run["locked"] for run in final)
    figures.update(training_figures(passes, swept=mode == "model"))

    # 4. JITTER TOLERANCE
    if locked and mode == "lane":
        (coarse, fine), chosen = lock_codes(final, table.frequency)
        phase_ui = chosen["phase_ui"]
    elif locked:
        (coarse, fine), chosen = lock_codes(final, table.frequency)
        phase_ui = chosen["phase_ui"]
        for item in next(run["sweep"] for run in final if "sweep" in run):
            note(f"jitter {item['uipp']:.2f} UIpp: BER estimate {item['ber']:.3g}"
                 + ("" if item["locked"] else ", LOCKED lost"))
        if figures["jtol_4mhz_uipp"] >= JITTER_TOP_UIPP:
            note(f"every amplitude up to the sweep's top of {JITTER_TOP_UIPP:g} UIpp passed, so "
                 "the jitter tolerance is a lower bound")
    else:
        coarse, fine = final[0]["codes"]
        phase_ui = 0.0
        note(f"training failed: lock_us is the give-up limit of {GIVE_UP_S * 1e6:g} us, jitter "
             f"tolerance 0, sensitivity at its ceiling of {SENSITIVITY_CEILING_UAPP:g} uA pp")
    figures["coarse_code"] = coarse
    figures["fine_code"] = fine

    # 5. SENSITIVITY
    # The row's figure takes the decision noise. The same search with the noise row's 6 GHz
    # noise is printed beside it, for comparison only.
    if locked and mode == "model":
        for name, noise in (("sensitivity_uapp", None),
                            ("sensitivity_6ghz_uapp", params.frontend.noise_in_arms)):
            found = budget.sensitivity(params, phase_ui=phase_ui, noise_in_arms=noise,
                                       random_ui=ASSUMED["rj_ui"],
                                       ceiling=SENSITIVITY_CEILING_UAPP * 1e-6)
            figures[name] = found["sensitivity_app"] * 1e6
            if found["at_limit"]:
                note(f"{name} search ended at its limit, {figures[name]:.4g} uA pp")
    elif mode == "model":
        figures["sensitivity_6ghz_uapp"] = SENSITIVITY_CEILING_UAPP

    # 6. EYE, POWER AND NOISE
    frontend = FrontEnd(params)
    sent = prbs.prbs7(lane.LANE_BITS)
    eye = frontend.eye(np.array(sent), lane.I_PP, first=lane.FIRST_COMPARED)
    figures["eye_mv_model"] = eye["height"] * 1e3
    figures["eye_ui_model"] = eye["width"]
    power = budget.power_budget(params)
    noise = budget.noise_budget(params, frontend)
    figures["pj_per_bit_model"] = power["pj_per_bit"]
    figures["noise_model_uarms"] = noise["rows"]["noise_6ghz_in_arms"] * 1e6
    figures["decision_noise_model_uarms"] = noise["rows"]["decision_noise_in_arms"] * 1e6
    figures["la_residual_model_mv"] = noise["rows"]["la_residual_v"] * 1e3

    state = {
        "corner": bench.corner, "locked": locked, "coarse": int(coarse), "fine": int(fine),
        **{name: float(value) for name, value in settled.items()},
        "sampling_phase_ui": float(phase_ui),
        "eye": {"bits": lane.LANE_BITS, "compared": lane.COMPARED_BITS,
                "height_mv": figures["eye_mv_model"], "width_ui": figures["eye_ui_model"]},
        "dco_hz": table.frequency(int(coarse), int(fine)),
    }
    (bench.workdir / "lock.json").write_text(json.dumps(state, indent=1) + "\n")

    # ASSUMPTIONS
    offsets = ASSUMED["sampler_offset_v"], ASSUMED["la_offset_v"]
    rows = noise["rows"]
    note(f"model figures at {bench.corner}: training at {PPM[0]:+d} and {PPM[1]:+d} ppm, "
         f"seed {SEED}, give-up limit {GIVE_UP_S * 1e6:g} us, LOCKED held {HOLD_S * 1e6:g} us "
         "to count")
    if mode == "model":
        note(f"jitter tolerance: {JITTER_HZ / 1e6:g} MHz sine on PRBS31 at {lane.I_PP * 1e6:g} uA pp, "
             f"steps of {JITTER_STEP_UIPP:g} UIpp halved once, BER estimate at most {BER_LIMIT:g} "
             f"with {ASSUMED['noise_in_arms'] * 1e6:g} uA rms noise, {ASSUMED['rj_ui']:g} UI rms "
             f"random jitter, {offsets[0] * 1e3:g} mV sampler and {offsets[1] * 1e3:g} mV LA offsets")
        note(f"sensitivity_uapp: PRBS31 statistical eye at the lock phase, decision noise "
             f"{rows['decision_noise_in_arms'] * 1e6:.3g} uA rms (LA output noise to "
             f"{params.decision_noise.band_hz / 1e9:g} GHz, {rows['la_noise_in_arms'] * 1e6:.3g} "
             f"uA rms, and the sampler's own {rows['sampler_noise_vrms'] * 1e3:.3g} mV rms over "
             f"{params.decision_noise.integration_s * 1e12:.3g} ps of integration, "
             f"{rows['sampler_noise_in_arms'] * 1e6:.3g} uA rms, both over the mid-band "
             f"transimpedance), {ASSUMED['rj_ui']:g} UI rms random jitter, offsets "
             f"{rows['sampler_offset_v'] * 1e3:.3g} mV sampler (|mean| + 3 sigma of "
             f"{params.sampler.seeds} seeds) and {rows['la_residual_v'] * 1e3:.3g} mV LA residual "
             f"(|mean| + 3 sigma of {len(params.la_offset.seeds)} seeds, "
             f"{params.la_offset.seeds[0]} to {params.la_offset.seeds[-1]})")
        note(f"sensitivity_6ghz_uapp: the same with the noise row's "
             f"{rows['noise_6ghz_in_arms'] * 1e6:.3g} uA rms to 6 GHz, for comparison")
    note(f"noise_model_uarms is the noise row's input-referred noise to 6 GHz; "
         "decision_noise_model_uarms is the decision noise that the sensitivity and the margins "
         "use; la_residual_model_mv is the LA residual's |mean| + 3 sigma")
    note("eye and power are model estimates, and every rate is an estimate, not a count of errors")

    if mode == "lane":
        return run_lane(bench, state, figures)

    figures["cpu_s"] = cpu_seconds()
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}", flush=True)
    # the sampler's power deck in the blocks takes the largest step
    step.report(max(bench.step, step.maximum(lane.FRONT_STEP)))
    return 0


def run_lane(bench, state, figures):
    """The transistor lane from the lock state that the RTL found on the model."""
    (bench.workdir / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    if not state["locked"]:
        raise ModelBenchError("training did not lock on the model, so the lane has no lock "
                              "state to start from")
    lock = {"coarse": state["coarse"], "fine": state["fine"],
            **{name: state[name] for name in lane.SETTLED_NODES},
            "phase_ui": state["sampling_phase_ui"], "model_eye_mv": state["eye"]["height_mv"]}
    print(f"model_cpu_s = {cpu_seconds():.6g}", flush=True)
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    lane_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane_bench)
    return lane_bench.main(lock)


def run(argv):
    """main, with the bench's exit code."""
    try:
        return main(argv)
    except blocks.ProportionalSignError as measured:
        # The run measured a loop that cannot lock. Its rows get no figure and fail, and the
        # bench ends as a finished measurement, not as a crash.
        print(f"model not trained: {measured}", flush=True)
        print(f"cpu_s = {cpu_seconds():.6g}", flush=True)
        return 0
    except (ModelBenchError, blocks.BlocksError, spice.SimulationError, dco.DcoError,
            lane.LaneError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run(sys.argv))
