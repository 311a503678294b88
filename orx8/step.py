import os
import sys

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


def run(write_deck, step, workdir, expect=(), label=None):
    """Run the deck that write_deck(step) writes, and at 1 ps again if it fails at a larger step.

    Returns the log and the step that ran. A run at 1 ps that fails raises as before.
    """
    deck = write_deck(step)
    try:
        return spice.run(deck, workdir, expect=expect), step
    except spice.SimulationError as error:
        if step <= REFERENCE:
            raise
        name = label or os.path.basename(str(deck))
        FALLBACKS.append(name)
        print(f"{name}: stopped at a {step * 1e12:g} ps maximum step ({error}), "
              "running again at 1 ps", file=sys.stderr, flush=True)
        deck = write_deck(REFERENCE)
        return spice.run(deck, workdir, expect=expect), REFERENCE


def report(step, stream=None):
    """The bench's step and its fallbacks, as figures and one line a fallen-back deck."""
    stream = stream or sys.stdout
    for name in FALLBACKS:
        print(f"fell back to 1 ps: {name}", file=stream)
    print(f"max_step_ps = {step * 1e12:.6g}", file=stream)
    print(f"step_fallbacks = {len(FALLBACKS)}", file=stream, flush=True)


def stage(bench, text):
    """A long bench's progress, on standard error so that its figures stay as they are."""
    print(f"{bench}: {text}", file=sys.stderr, flush=True)
