import math
import re
from pathlib import Path

import pytest

from orx8.spice import SimulationError, meas, run

CASES = Path(__file__).resolve().parent / "cases"


# RUNS

def test_clean_run_returns_log_and_measures(tmp_path):
    log = run(CASES / "measure_rc.sp", tmp_path, expect=["rc_waves.txt"])
    # 1 V pulses of 1 ns every 2 ns into RC = 1 ns: the second pulse peaks at 1 - (1 - (1 - 1/e)/e)/e
    second_peak = 1 - (1 - (1 - math.exp(-1)) * math.exp(-1)) * math.exp(-1)
    assert meas(log, "vb_max") == pytest.approx(second_peak, rel=0.01)
    assert meas(log, "t_half") == pytest.approx(1e-9 + math.log(2) * 1e-9, abs=10e-12)
    assert (tmp_path / "rc_waves.txt").is_file()
    assert (tmp_path / "measure_rc.log").read_text() == log


def test_printed_lines_stay_whole_between_notes(tmp_path):
    # Each op with noopiter writes gmin stepping notes to stderr between the printed lines.
    log = run(CASES / "spice_notes_between_prints.sp", tmp_path)
    values = re.findall(r"^value_long_name_to_fill_the_buffer = (.*)$", log, re.MULTILINE)
    assert [float(value) for value in values] == pytest.approx([0.123456789 + k
                                                                for k in range(150)])
    assert log.count("Starting dynamic gmin stepping") == 150


def test_spiceinit_is_written(tmp_path):
    run(CASES / "measure_rc.sp", tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[:4] == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    assert lines[4].startswith("osdi ") and lines[4].endswith("bsimcmg.osdi")


def test_aborted_run_raises_despite_exit_zero(tmp_path):
    with pytest.raises(SimulationError, match="aborted|singular|timestep"):
        run(CASES / "measure_abort.sp", tmp_path)


def test_failed_measurement_raises(tmp_path):
    with pytest.raises(SimulationError, match="failed"):
        run(CASES / "measure_failed_meas.sp", tmp_path)


def test_netlist_error_raises(tmp_path):
    with pytest.raises(SimulationError):
        run(CASES / "measure_bad_netlist.sp", tmp_path)


def test_missing_output_raises(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        run(CASES / "measure_no_output.sp", tmp_path, expect=["waves.txt"])


def test_stale_output_is_not_taken(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(a)\n0 1\n1 1\n")
    with pytest.raises(SimulationError, match="wrote no"):
        run(CASES / "measure_no_output.sp", tmp_path, expect=["waves.txt"])


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="deck not found"):
        run(tmp_path / "absent.sp", tmp_path)


def test_unset_kit_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        run(CASES / "measure_rc.sp", tmp_path)


# MEASUREMENT LOOK-UP

LOG = """
vb_max              =  7.207827e-01 at=  4.013000e-09
Gain_DB = 12.5
vb_max              =  7.300000e-01 at=  4.013000e-09
vb_max_late = 3.0
"""


def test_meas_takes_last_value_of_the_exact_name():
    assert meas(LOG, "vb_max") == 0.73
    assert meas(LOG, "vb_max_late") == 3.0


def test_meas_ignores_case():
    assert meas(LOG, "gain_db") == 12.5


def test_meas_missing_raises():
    with pytest.raises(SimulationError, match="not found"):
        meas(LOG, "vb_min")


def test_meas_failed_raises():
    log = LOG + " .meas tran vb_max when v(b)=5 rise=1 failed!\n"
    with pytest.raises(SimulationError, match="failed"):
        meas(log, "vb_max")


def test_meas_not_finite_raises():
    with pytest.raises(SimulationError, match="finite"):
        meas("ratio = nan\n", "ratio")
