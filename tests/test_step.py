import shutil
from pathlib import Path

import pytest

from orx8 import spice, step

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True)
def clean(monkeypatch):
    monkeypatch.delenv(step.VARIABLE, raising=False)
    monkeypatch.setattr(step, "FALLBACKS", [])


# MAXIMUM STEP

def test_default_without_the_parameter():
    assert step.maximum(2e-12) == 2e-12


def test_parameter_overrides_the_default(monkeypatch):
    monkeypatch.setenv(step.VARIABLE, "1e-12")
    assert step.maximum(2e-12) == 1e-12
    monkeypatch.setenv(step.VARIABLE, "4e-12")
    assert step.maximum(2e-12) == 4e-12


@pytest.mark.parametrize("text", ["", "2p", "fast", "nan"])
def test_garbled_parameter_fails(monkeypatch, text):
    monkeypatch.setenv(step.VARIABLE, text)
    with pytest.raises(spice.SimulationError):
        step.maximum(2e-12)


@pytest.mark.parametrize("value", ["5e-13", "2e-11", "-1e-12"])
def test_step_outside_the_range_fails(monkeypatch, value):
    monkeypatch.setenv(step.VARIABLE, value)
    with pytest.raises(spice.SimulationError, match="outside"):
        step.maximum(2e-12)


# FALLBACK

def writer(tmp_path, failing_above):
    """Writes the aborting deck at steps above failing_above and the RC deck otherwise."""
    written = []

    def write(value):
        written.append(value)
        source = "measure_abort.sp" if value > failing_above else "measure_rc.sp"
        deck = tmp_path / f"deck_{len(written)}.sp"
        shutil.copy(CASES / source, deck)
        return deck

    return write, written


def test_run_at_the_larger_step_keeps_it(tmp_path):
    write, written = writer(tmp_path, failing_above=1)
    log, used = step.run(write, 2e-12, tmp_path, label="rc")
    assert used == 2e-12 and written == [2e-12]
    assert spice.meas(log, "vb_max") > 0
    assert step.FALLBACKS == []


def test_stopped_run_falls_back_to_one_picosecond(tmp_path, capsys):
    write, written = writer(tmp_path, failing_above=1.5e-12)
    log, used = step.run(write, 2e-12, tmp_path, label="main_run")
    assert used == 1e-12 and written == [2e-12, 1e-12]
    assert spice.meas(log, "vb_max") > 0
    assert step.FALLBACKS == ["main_run"]
    err = capsys.readouterr().err
    assert "main_run: no result at a 2 ps maximum step" in err
    # ngspice's own words stay in the kept log, never on the bench's output
    assert not any(word in err.lower() for word in ("error", "abort", "timestep", "singular"))
    assert (tmp_path / "deck_1_at_2ps.log").is_file()


def test_failure_at_one_picosecond_raises(tmp_path):
    write, written = writer(tmp_path, failing_above=0)
    with pytest.raises(spice.SimulationError):
        step.run(write, 1e-12, tmp_path)
    assert written == [1e-12]


def test_failure_after_the_fallback_raises(tmp_path):
    write, written = writer(tmp_path, failing_above=0)
    with pytest.raises(spice.SimulationError):
        step.run(write, 2e-12, tmp_path)
    assert written == [2e-12, 1e-12]


def test_report_prints_step_and_fallbacks(capsys):
    step.FALLBACKS.extend(["preamble", "main_run"])
    step.report(2e-12)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["fell back to 1 ps: preamble", "fell back to 1 ps: main_run",
                     "max_step_ps = 2", "step_fallbacks = 2"]


def test_fallback_passes_other_errors_through():
    def attempt(value):
        raise KeyError("not a simulation")

    with pytest.raises(KeyError):
        step.fallback(attempt, 2e-12, "any")
    assert step.FALLBACKS == []
