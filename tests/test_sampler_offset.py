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
CASES = ROOT / "tests" / "cases"
HALF_STEP = 0.040 / 2 ** 7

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


# ESTIMATE AND CONFIRMATION

def regenerating_split(inputs, offsets, gains, constants, stop_ps):
    # input part growing 2.2 ps a neper from 45 ps, a constant part, saturating at 0.7 V
    grid = np.arange(sampler_offset.CLOCK_EDGE_PS, stop_ps + 1e-9, sampler_offset.GRID_PS)
    growth = 2.0 * np.exp((grid - 45.0) / 2.2)
    linear = growth[:, None] * gains * (inputs - offsets) + constants
    return 0.7 * np.tanh(linear / 0.7)


def synthetic(truth, gains=None, constants=None, calls=None):
    count = len(truth)
    gains = np.ones(count) if gains is None else np.asarray(gains, dtype=float)
    constants = np.zeros(count) if constants is None else np.asarray(constants, dtype=float)

    def simulate(name, samples, inputs, full):
        if calls is not None:
            calls.append((name, list(samples)))
        nominal = np.asarray(samples) == sampler_offset.NOMINAL
        index = np.where(nominal, 0, samples)
        offsets = np.where(nominal, 0.0, np.asarray(truth)[index])
        stop = sampler_offset.STOP_PS if full else sampler_offset.ESTIMATE_STOP_PS
        splits = regenerating_split(np.asarray(inputs), offsets,
                                    np.where(nominal, 1.0, gains[index]),
                                    np.where(nominal, 0.0, constants[index]), stop)
        return splits, (np.asarray(inputs) > offsets) if full else None
    return simulate


def test_estimate_is_the_zero_of_the_growth():
    truth = np.array([0.012, -0.0043, 0.0])
    inputs = np.r_[np.zeros(3), -0.010, 0.010]
    offsets = np.r_[truth, 0.0, 0.0]
    constants = np.r_[0.003, -0.002, 0.001, 0.0, 0.0]
    splits = regenerating_split(inputs, offsets, np.ones(5), constants,
                                sampler_offset.ESTIMATE_STOP_PS)
    found = sampler_offset.estimate_offsets(splits[:, :3], np.zeros(3), splits[:, 3], splits[:, 4])
    assert found == pytest.approx(truth, abs=2e-4)


def test_estimate_follows_the_reference_gain():
    truth = np.array([0.008, -0.006])
    inputs = np.r_[np.zeros(2), -0.010, 0.010]
    offsets = np.r_[truth, 0.0, 0.0]
    splits = regenerating_split(inputs, offsets, np.array([2.0, 2.0, 1.0, 1.0]), np.zeros(4),
                                sampler_offset.ESTIMATE_STOP_PS)
    found = sampler_offset.estimate_offsets(splits[:, :2], np.zeros(2), splits[:, 2], splits[:, 3])
    assert found == pytest.approx(2 * truth, abs=1e-3)


def test_estimate_rejects_a_reversed_reference():
    inputs = np.array([0.0, -0.010, 0.010])
    splits = regenerating_split(inputs, np.zeros(3), np.array([1.0, -1.0, -1.0]), np.zeros(3),
                                sampler_offset.ESTIMATE_STOP_PS)
    with pytest.raises(OffsetBenchError):
        sampler_offset.estimate_offsets(splits[:, :1], np.zeros(1), splits[:, 1], splits[:, 2])


def test_refine_is_the_zero_of_each_pair():
    truth = np.array([0.0051, -0.0122])
    low, high = truth - 0.0012, truth + 0.0003
    gains = np.array([0.7, 1.4])
    stop = sampler_offset.STOP_PS
    low_splits = regenerating_split(low, truth, gains, np.array([0.002, -0.001]), stop)
    high_splits = regenerating_split(high, truth, gains, np.array([0.002, -0.001]), stop)
    found = sampler_offset.refine_offsets(low_splits, high_splits, low, high)
    assert found == pytest.approx(truth, abs=2e-5)

    # a pair whose split falls with the input gives no estimate
    found = sampler_offset.refine_offsets(high_splits, low_splits, low, high)
    assert np.all(np.isnan(found))


def test_bracket_takes_the_nearest_decisions_in_both_orders():
    for order in (slice(None), slice(None, None, -1)):
        decisions = sampler_offset.DecisionRecord(1)
        inputs = np.array([-0.004, -0.0004, 0.0002, 0.003])[order]
        decisions.add([0] * 4, inputs, inputs > 0)
        assert decisions.bracket(0) == pytest.approx((-0.0004, 0.0002))
        assert decisions.open(0.000625) == []
        assert decisions.open(0.0005) == [0]


def test_bracket_rejects_decisions_against_the_input():
    decisions = sampler_offset.DecisionRecord(1)
    decisions.add([0, 0], [-0.001, 0.001], [True, False])
    with pytest.raises(OffsetBenchError):
        decisions.bracket(0)


def test_find_offsets_confirms_each_estimate():
    rng = np.random.default_rng(4)
    truth = rng.normal(0.0, 0.005, 20)
    calls = []
    simulate = synthetic(truth, 1 + 0.05 * rng.normal(size=20), rng.normal(0, 0.002, 20), calls)
    found = sampler_offset.find_offsets(simulate, 20)
    assert found == pytest.approx(truth, abs=HALF_STEP)
    assert [name for name, _ in calls][:2] == ["offset_estimate", "offset_confirm"]
    assert not any(name.startswith("offset_step") for name, _ in calls)


@pytest.mark.parametrize("gain", [2.0, -1.0])
def test_wrong_estimate_is_caught_by_the_confirmation(gain):
    # a factor of 2 in the early gain, or a reversed early split, must not reach the result
    truth = np.array([0.0061, -0.0093, 0.0022, 0.0134])
    calls = []
    found = sampler_offset.find_offsets(synthetic(truth, np.full(4, gain), calls=calls), 4)
    assert found == pytest.approx(truth, abs=HALF_STEP)
    assert len(calls) > 2


def test_bracket_failure_falls_back_to_bisection():
    # reversed early splits give no refined estimate, so the search runs on those samples alone
    truth = np.array([0.0061, -0.0093, 0.0])
    gains = np.array([-1.0, -1.0, 1.0])
    calls = []
    found = sampler_offset.find_offsets(synthetic(truth, gains, calls=calls), 3)
    assert found == pytest.approx(truth, abs=HALF_STEP)
    steps = [samples for name, samples in calls if name.startswith("offset_step")]
    assert len(steps) == 7
    assert all(sorted(samples) == [0, 1] for samples in steps)


def test_find_offsets_rejects_offset_outside_span():
    with pytest.raises(OffsetBenchError):
        sampler_offset.find_offsets(synthetic(np.array([0.0, 0.05])), 2)


def test_find_offsets_fails_without_a_bracket():
    def never_above(name, samples, inputs, full):
        splits, above = synthetic(np.zeros(2))(name, samples, inputs, full)
        return splits, np.zeros(len(samples), dtype=bool) if full else None
    with pytest.raises(OffsetBenchError):
        sampler_offset.find_offsets(never_above, 2)


# LOG READING

def test_decisions_read_signs():
    log = "decision_0 = 6.9e-01\ndecision_1 = -6.8e-01\n"
    assert list(sampler_offset.decisions(log, 2)) == [True, False]


@pytest.mark.parametrize("log", ["decision_0 = 0.7\n",
                                 "decision_0 = 0.7\ndecision_1 = -0.1\n",
                                 "decision_0 = 0.7\ndecision_1 = garbled\n",
                                 "decision_0 = 0.7\n meas tran decision_1 find x at=1p failed!\n",
                                 "decision_0 = 0.7\ndecision_1 = 0\n"])
def test_decisions_reject_missing_or_garbled(log):
    with pytest.raises(OffsetBenchError):
        sampler_offset.decisions(log, 2)


def test_waveforms_on_the_grid():
    splits = sampler_offset.read_splits(CASES / "offset_waves_ok.txt", 2, 125)
    rows = int((125 - sampler_offset.CLOCK_EDGE_PS) / sampler_offset.GRID_PS) + 1
    assert splits.shape == (rows, 2)
    assert splits[0] == pytest.approx([0.5e-3, -1.0e-3])
    assert splits[-1] == pytest.approx([0.7, -0.7])


@pytest.mark.parametrize("name", ["offset_waves_missing_column.txt", "offset_waves_garbled.txt",
                                  "offset_waves_short.txt", "offset_waves_nan.txt",
                                  "offset_waves_absent.txt"])
def test_waveforms_missing_or_garbled_fail(name):
    with pytest.raises(OffsetBenchError):
        sampler_offset.read_splits(CASES / name, 2, 125)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(OffsetBenchError):
        sampler_offset.main()


# SIMULATION

@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and the ASAP7 models")
def test_planted_input_pair_shift_sets_the_offset(tmp_path, monkeypatch):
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
    decide = sampler_offset.simulated_decide(tmp_path / "bisection", header, netlist, copies,
                                              common_mode=0.38)
    plain, shifted = sampler_offset.search_offsets(decide, 2)
    assert abs(plain) < 0.001
    assert shifted - plain == pytest.approx(-0.010, abs=0.002)

    # the estimate and its confirmation land in the same bisection intervals
    simulate = sampler_offset.simulated(tmp_path / "estimate", header, netlist, copies,
                                        common_mode=0.38)
    found = sampler_offset.find_offsets(simulate, 2)
    assert found == pytest.approx([plain, shifted], abs=2 * HALF_STEP)
    assert (tmp_path / "estimate" / "offset_confirm.txt").is_file()

    # the same instances cut into decks of three give the same decisions
    monkeypatch.setattr(sampler_offset, "DECK_SAMPLERS", 3)
    simulate = sampler_offset.simulated(tmp_path / "parts", header, netlist, copies,
                                        common_mode=0.38)
    assert sampler_offset.find_offsets(simulate, 2) == pytest.approx(found, abs=1e-6)
    assert (tmp_path / "parts" / "offset_confirm_1.txt").is_file()


# TIME STEP

def test_deck_takes_its_maximum_step():
    copies = [sampler_offset.mismatched_copy(
        ["  .subckt sampler a b", "N1 a b 0 0 nmos_lvt nfin=2 l=20n", ".ends"], "sampler_seed0",
        np.random.default_rng(1))]
    lines = sampler_offset.deck("h.spice", "n.spice", copies, np.array([0]), np.array([0.0]),
                                True, "w.txt", 2e-12, common_mode=0.38).splitlines()
    assert f".tran 1p {sampler_offset.STOP_PS}p 0 2e-12 uic" in lines
    assert ".option maxstep=2e-12" in lines
    default = sampler_offset.deck("h.spice", "n.spice", copies, np.array([0]), np.array([0.0]),
                                  False, "w.txt", common_mode=0.38).splitlines()
    assert f".tran 1p {sampler_offset.ESTIMATE_STOP_PS}p 0 {sampler_offset.MAX_STEP:g} uic" \
        in default


# COMMON MODE

def test_deck_sets_the_inputs_about_the_common_mode():
    copies = [sampler_offset.mismatched_copy(
        ["  .subckt sampler a b", "N1 a b 0 0 nmos_lvt nfin=2 l=20n", ".ends"], "sampler_seed0",
        np.random.default_rng(1))]
    lines = sampler_offset.deck("h.spice", "n.spice", copies, np.array([0]), np.array([0.004]),
                                True, "w.txt", common_mode=0.381).splitlines()
    assert "Vp0 source_p0 0 0.383000000" in lines
    assert "Vn0 source_n0 0 0.379000000" in lines


@pytest.mark.parametrize("common_mode", [float("nan"), 0.0, -0.38])
def test_deck_rejects_a_garbled_common_mode(common_mode):
    with pytest.raises(OffsetBenchError):
        sampler_offset.deck("h.spice", "n.spice", [], np.array([sampler_offset.NOMINAL]),
                            np.array([0.0]), True, "w.txt", common_mode=common_mode)


def test_deck_needs_a_common_mode():
    with pytest.raises(TypeError):
        sampler_offset.deck("h.spice", "n.spice", [], np.array([sampler_offset.NOMINAL]),
                            np.array([0.0]), True, "w.txt")
