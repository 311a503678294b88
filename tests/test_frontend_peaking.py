import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from orx8 import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHARACTERISTIC_OHM = np.sqrt(2.533029e-3 / 1e-9)  # sqrt(L/C) of the case

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                reason="needs ngspice")


def section(text, title):
    """The lines of a deck section, from its capital title to the next blank line."""
    lines = text.splitlines()
    start = lines.index(f"* {title}")
    end = lines.index("", start)
    return lines[start:end]


def bench_lines():
    text = (ROOT / "benches" / "frontend.sp").read_text()
    return section(text, "TRANSIMPEDANCE") + [""] + section(text, "OFFSET LOOP PEAKING")


def expected_peaking(quality):
    # the bench's grid, 20 points a decade from 1 kHz to the 100 MHz mid band
    f = 10 ** (3 + np.arange(0, 5 * 20 + 1) / 20)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * 100e3
    high_pass = s ** 2 / (s ** 2 + s * w0 / quality + w0 ** 2)
    pole = 1 / (1 + s / (2 * np.pi * 10e9))
    gain = np.abs(high_pass * pole)
    return 20 * np.log10(gain.max() / gain[-1])


def peaking(tmp_path, resistance, lines=None, shunt_henry=None):
    circuit = (CASES / "frontend_peaking.sp").read_text()
    if shunt_henry is not None:
        circuit = circuit.replace("Lshunt b 0 2.533029e-3", f"Lshunt b 0 {shunt_henry:g}")
    circuit = circuit.splitlines()
    deck = ["offset loop peaking case", f".param resistance={resistance:.6g}", *circuit,
            ".control", *(lines or bench_lines()), ".endc", ".end"]
    path = tmp_path / "peaking.sp"
    path.write_text("\n".join(deck) + "\n")
    return spice.meas(spice.run(path, tmp_path), "offset_loop_peaking_db")


# Q of 2 peaks by 6.30 dB, of which the sweep's grid sees 6.18.
@pytest.mark.parametrize("quality, peak_db", [(2, 6.18), (1, 1.25), (0.5, 0.0)])
def test_peaking_known_answer(tmp_path, quality, peak_db):
    found = peaking(tmp_path, CHARACTERISTIC_OHM / quality)
    assert expected_peaking(quality) == pytest.approx(peak_db, abs=0.01)
    assert found == pytest.approx(expected_peaking(quality), abs=0.02)


def test_peaking_of_a_ringing_loop_exceeds_the_row():
    limit = 1.0
    assert expected_peaking(1) > limit > expected_peaking(0.7)


def test_peaking_without_a_low_corner_fails(tmp_path):
    # A 1 MH Lshunt puts the corner at 5 Hz, below the sweep, so the corner measure fails and
    # the run with it.
    with pytest.raises(spice.SimulationError, match="failed"):
        peaking(tmp_path, CHARACTERISTIC_OHM, shunt_henry=1e6)


def test_peaking_fails_without_the_output(tmp_path):
    lines = [line.replace("v(la_p)", "v(nowhere)") for line in bench_lines()]
    with pytest.raises(spice.SimulationError):
        peaking(tmp_path, CHARACTERISTIC_OHM, lines)
