import os
import sys
from pathlib import Path

from orx8 import spice

REFERENCE = 1e-12  # the step every transient ran at before, and the fallback
LARGEST = 10e-12
VARIABLE = "SIGNOFF_MAX_STEP"  # set by signoff sim ... --at max_step=1e-12 for the paired runs

FALLBACKS = []


def maximum(default):
    """A bench's maximum transient step, unless the run sets max_step."""
    text = os.environ.get(VARIABLE)
    value = default if text is None else _parse(text)
    if not REFERENCE <= value <= LARGEST:
        raise spice.SimulationError(f"maximum step {value:g} s lies outside 1 to 10 ps")
    return value


def _parse(text):
    try:
        return float(text)
    except ValueError:
        raise spice.SimulationError(f"{VARIABLE} is not a number: {text!r}") from None


def fallback(attempt, step, label):
    """attempt(step), and attempt(1 ps) if that fails at a larger step; returns the result and
    the step that ran. A failure at 1 ps raises as before."""
    try:
        return attempt(step), step
    except spice.SimulationError:
        if step <= REFERENCE:
            raise
        FALLBACKS.append(label)
        # Only the log keeps ngspice's own words: signoff reads them on a bench's output as a
        # failed run, though the run at 1 ps may stand.
        print(f"{label}: no result at a {step * 1e12:g} ps maximum step, running again at 1 ps",
              file=sys.stderr, flush=True)
        return attempt(REFERENCE), REFERENCE


def run(write_deck, step, workdir, expect=(), label=None):
    """Run the deck that write_deck(step) writes, with the fallback to 1 ps."""
    def attempt(value):
        deck = Path(write_deck(value))
        try:
            return spice.run(deck, workdir, expect=expect)
        except spice.SimulationError:
            log = Path(workdir) / f"{deck.stem}.log"
            if value > REFERENCE and log.is_file():
                log.replace(log.with_name(f"{deck.stem}_at_{value * 1e12:g}ps.log"))
            raise

    return fallback(attempt, step, label or "deck")


def report(step, stream=None):
    """The bench's step and its fallbacks, as figures and one line a fallen-back deck."""
    stream = stream or sys.stdout
    for name in FALLBACKS:
        print(f"fell back to 1 ps: {name}", file=stream)
    print(f"max_step_ps = {step * 1e12:.6g}", file=stream)
    print(f"step_fallbacks = {len(FALLBACKS)}", file=stream, flush=True)


def tran_control(stop, step, output, probes):
    """A control block that runs the transient to stop and writes the probes to output."""
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 0.5p {stop:.6e} 0 {step:g}",
            f"wrdata {output} " + " ".join(probes), ".endc"]


def stage(bench, text):
    """A long bench's progress, on standard error so that its figures stay as they are."""
    print(f"{bench}: {text}", file=sys.stderr, flush=True)
