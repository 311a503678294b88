import importlib.util
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sampler_offset", ROOT / "benches" / "sampler_offset.py")
sampler_offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sampler_offset)
OffsetBenchError = sampler_offset.OffsetBenchError

NETLIST = """\
.subckt other a b
Nx a b 0 0 nmos_lvt nfin=2 l=20n
.ends other
.subckt sampler inp inn clk q qb vdd vss
Nwide a inp vss vss nmos_lvt nfin=16 l=20n $ wide
Nnarrow b inn vss vss nmos_lvt
+ nfin=1 l=20n
Cw a vss 1f
.ends sampler
"""


# STATISTICS

def test_figures_known_answer():
    result = sampler_offset.figures([2.0, 4.0, 6.0])
    assert result["offset_mean_mv"] == pytest.approx(4.0)
    assert result["offset_sigma_mv"] == pytest.approx(2.0)
    assert result["offset_3sigma_mv"] == pytest.approx(10.0)


def test_figures_negative_mean_counts_its_size():
    assert sampler_offset.figures([-2.0, -4.0, -6.0])["offset_3sigma_mv"] == pytest.approx(10.0)


def test_worst_offset_in_both_orders():
    assert sampler_offset.figures([1.0, -5.0])["offset_worst_mv"] == pytest.approx(5.0)
    assert sampler_offset.figures([-5.0, 1.0])["offset_worst_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[], [3.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_figures_reject_bad_input(values):
    with pytest.raises(OffsetBenchError):
        sampler_offset.figures(values)


# NETLIST COPY

def test_copy_renames_and_adds_mismatch():
    lines = sampler_offset.subckt_lines(NETLIST, "sampler")
    copy = sampler_offset.mismatched_copy(lines, "sampler_seed3", np.random.default_rng(1))
    assert copy[0].split()[:2] == [".subckt", "sampler_seed3"]
    assert copy[-1] == ".ends sampler_seed3"
    devices = [line for line in copy if line.startswith("N")]
    assert len(devices) == 2
    assert all("delvtrand=" in line and "$" not in line for line in devices)
    assert "Cw a vss 1f" in copy


def test_mismatch_sigma_follows_fins():
    lines = sampler_offset.subckt_lines(NETLIST, "sampler")
    rng = np.random.default_rng(5)
    wide, narrow = [], []
    for k in range(3000):
        copy = sampler_offset.mismatched_copy(lines, f"s{k}", rng)
        shifts = [float(line.split("delvtrand=")[1]) for line in copy if line.startswith("N")]
        wide.append(shifts[0])
        narrow.append(shifts[1])
    assert np.std(narrow) == pytest.approx(0.020, rel=0.05)
    assert np.std(wide) == pytest.approx(0.005, rel=0.05)


def test_missing_subckt_fails():
    with pytest.raises(OffsetBenchError):
        sampler_offset.subckt_lines(NETLIST.replace(".ends sampler", ""), "sampler")
    with pytest.raises(OffsetBenchError):
        sampler_offset.subckt_lines(NETLIST, "retimer")


def test_device_without_fins_fails():
    lines = sampler_offset.subckt_lines(NETLIST.replace("nfin=16 ", ""), "sampler")
    with pytest.raises(OffsetBenchError):
        sampler_offset.mismatched_copy(lines, "copy", np.random.default_rng(1))


# SEARCH

def test_search_finds_known_offsets():
    truth = np.array([0.003, -0.0071, 0.0])
    found = sampler_offset.search_offsets(lambda inputs, step: inputs > truth, 3)
    assert found == pytest.approx(truth, abs=0.040 / 2 ** 7)


def test_search_rejects_offset_outside_span():
    truth = np.array([0.0, 0.05])
    with pytest.raises(OffsetBenchError):
        sampler_offset.search_offsets(lambda inputs, step: inputs > truth, 2)


def test_search_rejects_wrong_decision_count():
    with pytest.raises(OffsetBenchError):
        sampler_offset.search_offsets(lambda inputs, step: np.array([True]), 2)


# LOG READING

def test_decisions_read_signs():
    log = "decision_0 = 6.9e-01\ndecision_1 = -6.8e-01\n"
    assert list(sampler_offset.decisions(log, 2)) == [True, False]


@pytest.mark.parametrize("log", ["decision_0 = 0.7\n",
                                 "decision_0 = 0.7\ndecision_1 = garbled\n",
                                 "decision_0 = 0.7\n meas tran decision_1 find x at=1p failed!\n",
                                 "decision_0 = 0.7\ndecision_1 = 0\n"])
def test_decisions_reject_missing_or_garbled(log):
    with pytest.raises(OffsetBenchError):
        sampler_offset.decisions(log, 2)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(OffsetBenchError):
        sampler_offset.main()


# SIMULATION

@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and the ASAP7 models")
def test_planted_input_pair_shift_sets_the_offset(tmp_path):
    # A lower threshold on the inp device needs a negative input to balance it.
    root = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice"
    header = tmp_path / "header.spice"
    header.write_text(f".include {root / '7nm_TT.pm'}\n.temp 25\n.param vdd=0.7\n"
                      ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_cap=1.5e-16\n"
                      ".param clock_wire_cap=1e-15\n.param wire_scale=1.0\n")
    netlist = ROOT / "analog" / "sampler.sp"
    lines = sampler_offset.join_continuations(
        sampler_offset.subckt_lines(netlist.read_text(), "sampler"))
    copies = []
    for name, shift in (("plain", 0.0), ("shifted", 0.010)):
        copy = [line.split("$")[0].rstrip() for line in lines]
        copy[0] = copy[0].replace("sampler", f"sampler_{name}", 1)
        copy[-1] = f".ends sampler_{name}"
        copy = [f"{line} delvtrand={shift}" if line.startswith("Ninp ") else line for line in copy]
        copies.append(copy)
    decide = sampler_offset.simulated_decide(tmp_path, header, netlist, copies)
    plain, shifted = sampler_offset.search_offsets(decide, 2)
    assert abs(plain) < 0.001
    assert shifted - plain == pytest.approx(-0.010, abs=0.002)
