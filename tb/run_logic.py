#!/usr/bin/env python3
import argparse
import copy
import json
import math
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
TOP = "harness"
MODULE = "logic_cases"
PARAMS = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
# A broken loop fails most cases, and a failed lock runs to its 50 us limit, several times the
# CPU of a case that locks. Each group stops after two failures, which still shows whether more
# than one case is hit, and counts every case it did not run as a failure.
STOP_AFTER = 2
NOT_RUN = "not run: the group stopped after {} failures"
ACTIVITY_MODULE = "activity_case"
ACTIVITY_CASE = "locked_activity"
ACTIVITY_S = 2e-6  # LOCKED dumped for the flow's power estimate


# The runner hands this process's sys.path to the simulator as PYTHONPATH.
for folder in (ROOT, TB):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import params_digest  # noqa: E402


class LogicError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "rx_digital.sv" for path in files):
        raise LogicError("rtl/rx_digital.sv is missing")
    return files + [TB / "harness.sv"]


def expected_cases():
    """Names of every case in logic_cases, as cocotb names them."""
    import logic_cases
    names = []
    for value in vars(logic_cases).values():
        if hasattr(value, "generate_tests") and getattr(value, "module", None) == MODULE:
            names += [test.name for test in value.generate_tests()]
    if not names:
        raise LogicError("logic_cases holds no case")
    return names


def check_params(folder):
    missing = [corner for corner in CORNERS if not (folder / f"model_params_{corner}.json").is_file()]
    if missing:
        raise LogicError(f"no model parameter set for {', '.join(missing)} in {folder}")


def digest_records(folder, root=ROOT):
    """One record a corner: does the set's digest match the files that make it today?"""
    records = []
    for corner in CORNERS:
        path = Path(folder) / f"model_params_{corner}.json"
        try:
            problems = params_digest.compare(json.loads(path.read_text()), corner, root)
        except (OSError, json.JSONDecodeError) as error:
            problems = [f"cannot read {path.name}: {error}"]
        records.append({"case": f"parameter_digest/corner={corner}", "passed": not problems,
                        "failed_checks": problems, "cpu_s": 0.0, "unknown_outputs": 0})
    return records


def runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(workdir):
    """The built runner; each group of cases takes its own copy."""
    log = workdir / "build.log"
    built = runner()
    try:
        built.build(sources=sources(), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                    timescale=("1ps", "1fs"), build_args=["-g2012"], always=True, log_file=log)
    except SystemExit as error:  # the runner exits on a compile error
        raise LogicError(f"build failed ({error}), see {log}") from None
    except Exception as error:
        raise LogicError(f"build failed: {error}, see {log}") from None
    return built


def with_vcd(built):
    """A copy of the runner whose simulator writes VCD. The runner passes vvp -none when it
    takes no waves, and its own waves option would dump the whole harness from time 0 as FST."""
    class VcdRunner(type(built)):
        def _test_command(self):
            return [["-vcd" if word == "-none" else word for word in line]
                    for line in super()._test_command()]

    runner = copy.deepcopy(built)
    runner.__class__ = VcdRunner
    return runner


def run_group(built, workdir, params, index, names, stop=STOP_AFTER, module=MODULE, folder=None,
              extra=None):
    folder = folder or workdir / f"group{index}"
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    figures = folder / "figures.jsonl"
    for path in (results, figures):
        path.unlink(missing_ok=True)
    try:
        copy.deepcopy(built).test(test_module=module, hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                      test_dir=folder, results_xml=str(results), testcase=names,
                      extra_env={"LOGIC_PARAMS": str(params), "LOGIC_RESULTS": str(figures),
                                 "LOGIC_STOP_AFTER": str(stop or ""),
                                 "COCOTB_RANDOM_SEED": "1",
                                 # rewriting every imported file costs seconds of scipy
                                 "COCOTB_REWRITE_ASSERTION_FILES": f"{module}.py"} | (extra or {}),
                      log_file=folder / "sim.log")
    except (SystemExit, Exception) as error:
        print(f"group {index}: the simulator stopped: {error}", file=sys.stderr)
    return results, figures


# RESULTS
def read_results(path):
    """Pass or fail of every test case in a cocotb results file."""
    if not path.is_file():
        raise LogicError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicError(f"garbled results file {path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"a test case without a name in {path}")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[name] = not failed
    return outcome


def read_figures(path):
    """Per case figures, one JSON object a line, each with its case name and pass flag."""
    if not path.is_file():
        raise LogicError(f"no figures file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise LogicError(f"{path}:{number}: garbled figures line") from None
        if not isinstance(record, dict) or not isinstance(record.get("case"), str) \
                or not isinstance(record.get("passed"), bool):
            raise LogicError(f"{path}:{number}: a figures line needs case and passed")
        cpu = record.get("cpu_s")
        if not isinstance(cpu, (int, float)) or not math.isfinite(cpu):
            raise LogicError(f"{path}:{number}: no CPU time for {record['case']}")
        if record["case"] in figures:
            raise LogicError(f"{path}:{number}: {record['case']} reported twice")
        figures[record["case"]] = record
    return figures


def check_stop(records, stop):
    """Count of a group's cases not run, from its records in the order they ran. Once stop
    cases have failed, every later case must be a failed record of a case not run, and none
    before."""
    reason = NOT_RUN.format(stop)
    failed = not_run = 0
    for record in records:
        stopped = bool(stop) and failed >= stop
        if record.get("not_run"):
            if not stopped:
                raise LogicError(f"{record['case']} not run before the group had {stop or 'any'} failures")
            if record["passed"] is not False or record.get("failed_checks") != [reason]:
                raise LogicError(f"{record['case']} not run, without the failure '{reason}'")
            not_run += 1
        elif stopped:
            raise LogicError(f"{record['case']} ran after the group had stopped")
        else:
            failed += not record["passed"]
    return not_run


def merge(expected, outcome, figures):
    """One record a case. A case with no result or no figures means the run broke, and raises."""
    extra = sorted((set(outcome) | set(figures)) - set(expected))
    if extra:
        raise LogicError(f"results for unknown cases: {', '.join(extra)}")
    missing = [name for name in expected if name not in outcome or name not in figures]
    if missing:
        raise LogicError(f"no result for {', '.join(missing)}")
    cases = []
    for name in expected:
        record = dict(figures[name])
        if record["passed"] != outcome[name]:
            raise LogicError(f"{name}: the figures and the simulator's result disagree")
        cases.append(record)
    return cases


def groups(names, jobs):
    """Spread the cases over jobs, the long ones first, each group in its own simulator."""
    weight = {"repeated_loss": 8, "temperature_drift": 6, "payload_not_prbs": 4}
    order = sorted(names, key=lambda name: -weight.get(name.split("/")[0], 1))
    buckets = [[] for _ in range(jobs)]
    loads = [0] * jobs
    for name in order:
        index = loads.index(min(loads))
        buckets[index].append(name)
        loads[index] += weight.get(name.split("/")[0], 1)
    return [bucket for bucket in buckets if bucket]


def run(workdir, params=PARAMS, jobs=2, only=None, stop=STOP_AFTER):
    """Build once and run the cases, each group stopping after stop failed cases (None or 0:
    never); returns (failed count, case records, CPU seconds)."""
    if stop is not None and (not isinstance(stop, int) or stop < 0):
        raise LogicError(f"stop after {stop!r} failures")
    workdir = Path(workdir).resolve()
    params = Path(params).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    check_params(params)
    # A stale set is a failure beside the cases, which still run on it
    digests = digest_records(params, ROOT)
    expected = expected_cases()
    if only:
        expected = [name for name in expected if any(name.startswith(prefix) for prefix in only)]
        if not expected:
            raise LogicError(f"no case starts with {only}")
    built = build(workdir)
    batches = groups(expected, max(1, jobs))
    with ThreadPoolExecutor(len(batches)) as pool:
        files = list(pool.map(lambda item: run_group(built, workdir, params, *item, stop=stop),
                              enumerate(batches)))
    outcome, figures = {}, {}
    for index, (results, figure_file) in enumerate(files):
        outcome.update(read_results(results))
        group = read_figures(figure_file)
        not_run = check_stop(list(group.values()), stop)
        if not_run:
            print(f"logic: group {index} stopped after {stop} failures, {not_run} of its "
                  f"{len(batches[index])} cases not run", file=sys.stderr)
        figures.update(group)
    cases = digests + merge(expected, outcome, figures)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    return sum(not case["passed"] for case in cases), cases, cpu


def activity(workdir, params=PARAMS):
    """The cold lock at tt with the logic's activity dumped over LOCKED; returns the VCD and the
    case's record. A case that fails or writes no dump raises."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    folder = workdir / "activity"
    vcd = folder / "activity.vcd"
    vcd.unlink(missing_ok=True)
    built = build(workdir)
    results, figure_file = run_group(with_vcd(built), workdir, Path(params).resolve(), 0, [ACTIVITY_CASE],
                                     stop=None, module=ACTIVITY_MODULE, folder=folder,
                                     extra={"ACTIVITY_DUMP_S": repr(ACTIVITY_S)})
    case = merge([ACTIVITY_CASE], read_results(results), read_figures(figure_file))[0]
    if not case["passed"]:
        raise LogicError(f"{ACTIVITY_CASE}: {'; '.join(case['failed_checks'])}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise LogicError(f"{ACTIVITY_CASE} wrote no {vcd}")
    return vcd, case


def summary(case):
    keys = ("lock_us", "coarse", "fine", "leave_us", "relock_us", "fail_us", "recentres",
            "prbs_errors", "counted", "worst_count_error", "fmax_ghz", "cpu_s")
    figures = " ".join(f"{key}={case[key]}" for key in keys if case.get(key) is not None)
    verdict = "pass" if case["passed"] else "FAIL " + "; ".join(case["failed_checks"])
    return f"{case['case']}: {figures} {verdict}"


def main():
    parser = argparse.ArgumentParser(description="Build rx_digital and run the logic cases.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="run the cases whose names start so")
    parser.add_argument("--stop", type=int, default=STOP_AFTER,
                        help="failed cases after which a group stops (0: run every case)")
    args = parser.parse_args()
    try:
        failed, cases, cpu = run(args.workdir, args.params, args.jobs, args.only, args.stop)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 255
    for case in cases:
        print(summary(case))
    print(f"failures = {failed}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {cpu:.1f}")
    return min(failed, 254)


if __name__ == "__main__":
    sys.exit(main())
