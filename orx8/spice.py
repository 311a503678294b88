import math
import os
import re
import subprocess
from pathlib import Path

OSDI_MODEL = Path("asap7") / "models" / "osdi" / "bsimcmg.osdi"
INIT_LINES = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

FAILURE_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*\bfailed\b", re.IGNORECASE),
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def spiceinit_text():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    model = Path(root) / OSDI_MODEL
    if not model.is_file():
        raise SimulationError(f"OSDI model not found: {model}")
    return "\n".join(INIT_LINES + (f"osdi {model}",)) + "\n"


def log_failures(log):
    """Lines of an ngspice log that show an error, an abort or a failed measurement."""
    return [line.strip() for line in log.splitlines()
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def run(deck_path, workdir, expect=()):
    """Run ngspice in batch mode on a deck inside workdir and return its log."""
    deck = Path(deck_path).resolve()
    if not deck.is_file():
        raise SimulationError(f"deck not found: {deck}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = spiceinit_text()
    (workdir / ".spiceinit").write_text(spiceinit)

    # Expected files are removed first because one left by an earlier run would pass the check.
    expected = [workdir / name for name in expect]
    for path in expected:
        if path.exists():
            path.unlink()

    return simulate(deck, workdir, expected)


def simulate(deck, workdir, expected):
    # ngspice's notes go to stderr unbuffered while its printed values fill a block buffer,
    # so a note could land inside a printed number ("samplers_w = 6.8Note: ..."). Line
    # buffering keeps every printed line whole.
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (workdir / (deck.stem + ".log")).write_text(log)

    # ngspice can exit 0 after an aborted analysis. The log is read as well as the exit code.
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}: "
                              + "; ".join(log_failures(log)[:5]))
    failures = log_failures(log)
    if failures:
        raise SimulationError(f"ngspice log of {deck.name} shows: " + "; ".join(failures[:5]))
    missing = [str(path) for path in expected if not path.is_file()]
    if missing:
        raise SimulationError(f"{deck.name} wrote no " + ", ".join(missing))
    return log


def meas(log, name):
    """The last value printed as 'name = number' in a log, which must not show it failed."""
    key = re.escape(name)
    failed = re.compile(rf"\bmeas(ure)?\b.*\b{key}\b.*\bfailed\b", re.IGNORECASE)
    if any(failed.search(line) for line in log.splitlines()):
        raise SimulationError(f"measurement {name} failed")
    values = re.findall(rf"^\s*{key}\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)(?=\s|$)", log,
                        re.IGNORECASE | re.MULTILINE)
    if not values:
        raise SimulationError(f"measurement {name} not found in the log")
    value = float(values[-1])
    if not math.isfinite(value):
        raise SimulationError(f"measurement {name} is not finite")
    return value
