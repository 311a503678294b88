#!/usr/bin/env python3
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import params_digest  # noqa: E402
from orx8 import blocks  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CONFIG = "signoff/orx8.toml"


def command(corner):
    return ["signoff", "sim", CONFIG, "blocks", "--corner", corner, "--out", f"build/params/{corner}"]


def generate(corner):
    # Taken before the run, so that a file edited while the bench runs makes the set stale
    digest = params_digest.digest(corner)
    out = ROOT / "build" / "params" / corner
    produced = out / "spec" / "blocks" / corner / "params.json"
    # A set left by an earlier run must not pass for this one.
    if produced.exists():
        produced.unlink()
    run = subprocess.run(command(corner), cwd=ROOT, text=True, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT)
    print(run.stdout, end="")
    if run.returncode != 0 or not produced.is_file():
        raise SystemExit(f"write_params: the blocks bench failed at {corner}")

    params = blocks.check_params(json.loads(produced.read_text()))
    params["generated_by"] = f"tb/write_params.py, from: {' '.join(command(corner))}"
    params["digest"] = digest
    target = ROOT / "tests" / "cases" / f"model_params_{corner}.json"
    target.write_text(json.dumps(params, indent=1) + "\n")
    print(f"write_params: wrote {target.relative_to(ROOT)}")


def main(corners):
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"write_params: unknown corner {', '.join(unknown)}")
    for corner in corners or CORNERS:
        generate(corner)


if __name__ == "__main__":
    main(sys.argv[1:])
