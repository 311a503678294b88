#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from orx8 import flow  # noqa: E402
import run_logic  # noqa: E402

DESIGN = Path("results/asap7/orx8/base")
LOGS = Path("logs/asap7/orx8/base")
REPORTS = Path("reports/asap7/orx8/base")


def workdir():
    folder = os.environ.get("SIGNOFF_DIR")
    return (Path(folder) if folder else ROOT / "build" / "flow").resolve()


def figures(work):
    result = {"dco_ghz": flow.dco_ghz(ROOT / "flow" / "constraint.sdc"),
              "route_violations": flow.route_violations(work / LOGS / "5_2_route.json")}
    for corner in ("slow", "fast"):
        result.update(flow.sta_figures(work / f"sta_{corner}.log", corner))
    result.update(flow.synth_figures(work / REPORTS / "synth_stat.txt"))
    result.update(flow.power_uw(work / "power_typical.log"))
    result.update(flow.power_activity(work / "power_activity.log"))
    return result


def activity(work):
    """The logic's activity over LOCKED in the cold lock at tt, as flow/power.tcl reads it."""
    vcd, case = run_logic.activity(work / "activity")
    bits, span = flow.vcd_activity(vcd)
    if span < run_logic.ACTIVITY_S:
        raise flow.FlowError(f"{vcd}: {span * 1e6:.3f} us of LOCKED, under {run_logic.ACTIVITY_S * 1e6:g}")
    path = work / "activity.txt"
    flow.write_activity(bits, path)
    return path, {"activity_lock_us": case["lock_us"], "activity_span_us": round(span * 1e6, 3)}


def main():
    work = workdir()
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    try:
        activity_file, activity_figures = activity(work)
    except (run_logic.LogicError, flow.FlowError) as error:
        print(f"flow bench: the activity case: {error}", file=sys.stderr)
        return 1
    run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work / "orfs"), str(activity_file)], cwd=ROOT)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    if run.returncode == 4:
        # Nothing was routed or timed, so no row gets a figure and each fails as missing.
        try:
            step, message = flow.stopped_flow(work / "orfs" / "flow.log")
        except flow.FlowError as error:
            print(f"flow bench: {error}", file=sys.stderr)
            return 1
        print(f"flow stopped before global routing, in {step}: {message}")
        print(f"cpu_s = {cpu:.1f}")
        return 0
    if run.returncode == 3:
        # Detailed routing never ran, so the route figure is the global router's overflow and
        # the timing rows get no figure.
        try:
            overflow = flow.global_overflow(work / "orfs" / "flow.log")
        except flow.FlowError as error:
            print(f"flow bench: {error}", file=sys.stderr)
            return 1
        print("routing stopped in global routing with congestion")
        print(f"route_violations = {overflow}")
        print(f"cpu_s = {cpu:.1f}")
        return 0
    if run.returncode != 0:
        print(f"flow bench: flow/run.sh stopped with {run.returncode}", file=sys.stderr)
        return 1
    try:
        values = figures(work / "orfs") | activity_figures
    except flow.FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
