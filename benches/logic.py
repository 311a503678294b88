#!/usr/bin/env python3
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tb" / "reset"))

import reset_check  # noqa: E402
import run_logic  # noqa: E402


def workdir():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "logic"


def unknown_words(cases):
    """Unknown output words of the cases that ran; a case not run is already a failure."""
    counts = [case.get("unknown_outputs") for case in cases if not case.get("not_run")]
    if any(not isinstance(count, int) or count < 0 for count in counts):
        raise run_logic.LogicError("a case gave no count of unknown outputs")
    return sum(counts)


def main():
    folder = workdir().resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    try:
        failed, cases, cpu = run_logic.run(folder / "cases", jobs=int(os.environ.get("LOGIC_JOBS", "2")))
        words = unknown_words(cases)
        unknown_reset, names = reset_check.run(folder / "reset")
    except (run_logic.LogicError, RuntimeError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime

    for case in cases:
        print("case " + run_logic.summary(case))
    for name in names:
        print(f"unknown after reset: {name}")
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown_reset + words}")
    print(f"unknown_outputs_reset = {unknown_reset}")
    print(f"unknown_output_words = {words}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
