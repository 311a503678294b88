#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from orx8 import flow  # noqa: E402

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
    return result


def main():
    work = workdir()
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work / "orfs")], cwd=ROOT)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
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
        values = figures(work / "orfs")
    except flow.FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
