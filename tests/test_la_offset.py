import importlib.util
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("la_offset", ROOT / "benches" / "la_offset.py")
la_offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(la_offset)
OffsetBenchError = la_offset.OffsetBenchError

NETLIST = """\
.subckt other a b
Nx a b 0 0 nmos_lvt nfin=2 l=20n
.ends other
.subckt cell in out vdd vss
* bias
Nbig mid in vss vss nmos_lvt nfin=16 l=20n $ wide
Nsmall out mid
+ vdd vdd pmos_lvt nfin=1 l=20n
Rload mid tap {1e3*res_scale}
Cw tap 0 1f
.ends cell
"""


def analog_text():
    return "".join((ROOT / "analog" / f"{name}.sp").read_text() for name in ("s2d", "la"))


# STATISTICS

def test_figures_known_answer():
    result = la_offset.figures([2.0, 4.0, 6.0])
    assert result["residual_mean_mv"] == pytest.approx(4.0)
    assert result["residual_sigma_mv"] == pytest.approx(2.0)
    assert result["residual_3sigma_mv"] == pytest.approx(10.0)
    assert result["samples"] == 3


def test_figures_negative_mean_counts_its_size():
    result = la_offset.figures([-2.0, -4.0, -6.0])
    assert result["residual_mean_mv"] == pytest.approx(-4.0)
    assert result["residual_3sigma_mv"] == pytest.approx(10.0)


def test_figures_carry_the_unsettled_count():
    assert la_offset.figures([1.0, 2.0, 3.0])["unsettled"] == 0
    assert la_offset.figures([1.0, 2.0, 3.0], 2)["unsettled"] == 2


@pytest.mark.parametrize("values", [[], [3.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_figures_reject_bad_input(values):
    with pytest.raises(OffsetBenchError):
        la_offset.figures(values)


@pytest.mark.parametrize("count", [-1, 4])
def test_figures_reject_an_unsettled_count_that_does_not_fit(count):
    with pytest.raises(OffsetBenchError):
        la_offset.figures([1.0, 2.0, 3.0], count)


# SETTLING CHECK

def test_unsettled_finds_the_moving_sample_in_both_orders():
    assert la_offset.unsettled([1.00e-3, 2.0e-3], [0.99e-3, 1.5e-3], [4, 7], 0.1e-3) == [7]
    assert la_offset.unsettled([2.0e-3, 1.00e-3], [1.5e-3, 0.99e-3], [4, 7], 0.1e-3) == [4]


def test_unsettled_passes_quiet_samples_of_either_sign():
    assert la_offset.unsettled([-3.00e-3, 5.00e-3], [-3.05e-3, 4.98e-3], [0, 1], 0.1e-3) == []


def test_unsettled_counts_a_spread_at_the_limit_and_nan():
    assert la_offset.unsettled([0.5, np.nan], [0.25, 0.0], [0, 1], 0.25) == [0, 1]


@pytest.mark.parametrize("high, low", [([1.0, 2.0], [1.0]), ([1.0], [2.0]), ([[1.0]], [[0.0]])])
def test_unsettled_rejects_garbled_windows(high, low):
    with pytest.raises(OffsetBenchError):
        la_offset.unsettled(high, low, [0], 0.1e-3)


# KICK CHECK

def test_unresponsive_finds_the_stuck_sample_in_both_orders():
    assert la_offset.unresponsive([-0.5, 0.003], [0.001, 0.002], [2, 3], 0.1) == [3]
    assert la_offset.unresponsive([0.003, 0.5], [0.002, 0.001], [2, 3], 0.1) == [2]


def test_unresponsive_measures_from_the_balance():
    # Both outputs railed together leave a large but unmoved difference.
    assert la_offset.unresponsive([0.30, 0.30], [0.25, -0.25], [0, 1], 0.1) == [0]


def test_unresponsive_rejects_unpaired_values():
    with pytest.raises(OffsetBenchError):
        la_offset.unresponsive([0.5, 0.5], [0.0], [0, 1], 0.1)


def test_problems():
    assert la_offset.problems([], []) == []
    assert re.search(r"\[3\].*respond", la_offset.problems([3], [])[0])
    assert re.search(r"\[5, 9\].*settled", la_offset.problems([], [5, 9])[0])
    assert len(la_offset.problems([3], [5, 9])) == 2


# STOPPING ON UNSETTLED SAMPLES

def sample_run(final=1e-3, kick=0.5, spread=0.01e-3, idle=0.380, limited=0.372):
    return {"kick": kick, "balance": 0.0, "final": final, "high": final + spread / 2,
            "low": final - spread / 2, "filter_start": 0.0, "filter_kicked": 0.02,
            "idle_common": idle, "limited_common": limited}


def test_failed_samples_sorts_dead_from_moving():
    runs = [sample_run(), sample_run(kick=0.002), sample_run(spread=0.5e-3), sample_run()]
    assert la_offset.failed_samples(runs, [0, 1, 2, 3]) == ([1], [2])


@pytest.mark.parametrize("missing", ["kick", "balance", "high", "low"])
def test_failed_samples_rejects_a_run_without_its_values(missing):
    run = sample_run()
    del run[missing]
    with pytest.raises(OffsetBenchError):
        la_offset.failed_samples([sample_run(), run], [0, 1])


def test_run_samples_runs_them_all_when_every_sample_settles():
    seen = []
    runs, failed = la_offset.run_samples(lambda k: seen.append(k) or sample_run(), count=100)
    assert len(runs) == 100 and seen == list(range(100)) and failed == []


def test_run_samples_stops_at_the_third_unsettled_sample():
    # Samples 2 and 7 never settle and sample 5 never responds, so the third is sample 7.
    bad = {2: sample_run(spread=1e-3), 5: sample_run(kick=0.0), 7: sample_run(spread=1e-3)}
    seen = []
    runs, failed = la_offset.run_samples(lambda k: seen.append(k) or bad.get(k, sample_run()),
                                         count=100, stop=3)
    assert seen == list(range(8)) and len(runs) == 8
    assert failed == [2, 5, 7]


def test_run_samples_passes_a_simulation_error_on():
    def settle(k):
        if k == 4:
            raise OffsetBenchError("ngspice failed")
        return sample_run()
    with pytest.raises(OffsetBenchError):
        la_offset.run_samples(settle, count=10)


def run_main(tmp_path, monkeypatch, settle, target=lambda *arguments: 0.379):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name
        path.write_text(analog_text() + (ROOT / "analog" / "bias.sp").read_text()
                        if name == "SIGNOFF_NETLIST" else "* header\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setattr(la_offset, "nominal_point", lambda *arguments: {})
    monkeypatch.setattr(la_offset.la_common_mode, "sampler_common_mode", target)
    monkeypatch.setattr(la_offset, "settle_sample",
                        lambda work, header, netlist, k, *rest: settle(k))
    la_offset.main()


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_main_prints_the_residual_of_a_clean_run(tmp_path, monkeypatch, capsys):
    # Residuals of +1 and -1 mV alternate, so the mean is 0 and 3 sigma is 3 mV.
    run_main(tmp_path, monkeypatch, lambda k: sample_run(final=1e-3 if k % 2 else -1e-3))
    figures = printed(capsys)
    assert figures["unsettled"] == 0 and figures["samples"] == la_offset.SAMPLES
    assert figures["residual_mean_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["residual_3sigma_mv"] == pytest.approx(3.0, rel=0.01)


def test_main_prints_its_figures_when_it_stops_early(tmp_path, monkeypatch, capsys):
    # A reversed loop rails every sample at the alternating sign of its kick.
    run_main(tmp_path, monkeypatch,
             lambda k: sample_run(final=0.3 if k % 2 == 0 else -0.3, spread=2e-3))
    figures = printed(capsys)
    assert figures["unsettled"] == 3 and figures["samples"] == 3
    assert figures["residual_3sigma_mv"] > 100


def test_main_prints_the_common_mode_error(tmp_path, monkeypatch, capsys):
    # Sample 6 sits 12 mV from the 0.379 V target when limited, every other one 7 mV.
    run_main(tmp_path, monkeypatch,
             lambda k: sample_run(idle=0.381, limited=0.367 if k == 6 else 0.372))
    figures = printed(capsys)
    assert figures["cm_error_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["cm_worst_seed"] == la_offset.SEED_OFFSET + 6
    assert figures["common_mode_v"] == pytest.approx(0.379)


def test_main_fails_without_a_sampler_common_mode(tmp_path, monkeypatch):
    def absent(*arguments):
        raise la_offset.la_common_mode.CommonModeError("no replica")
    with pytest.raises(OffsetBenchError):
        run_main(tmp_path, monkeypatch, lambda k: sample_run(), absent)


def test_main_fails_on_a_simulation_error(tmp_path, monkeypatch):
    def settle(k):
        raise OffsetBenchError("ngspice failed")
    with pytest.raises(OffsetBenchError):
        run_main(tmp_path, monkeypatch, settle)


# KICK

def test_kick_lines_known_answer():
    # 20 mV on 14 pF is 0.28 pC, carried by 14 uA over the 20 ns top and the two 1 ns edges.
    even = la_offset.kick_lines(4, 0.02, 14e-12, 1e-9, 19e-9)
    odd = la_offset.kick_lines(5, 0.02, 14e-12, 1e-9, 19e-9)
    assert even == ["Ikick4 xla4.oc_n xla4.oc_p PWL(0 0 1e-09 {1.4e-05*cap_scale} "
                    "2e-08 {1.4e-05*cap_scale} 2.1e-08 0)"]
    assert odd == ["Ikick5 xla5.oc_n xla5.oc_p PWL(0 0 1e-09 {-1.4e-05*cap_scale} "
                   "2e-08 {-1.4e-05*cap_scale} 2.1e-08 0)"]


def test_kick_ends_before_it_is_read():
    assert la_offset.KICK_END_S == pytest.approx(22e-9)
    assert la_offset.KICK_END_S < la_offset.KICK_READ_S


@pytest.mark.parametrize("size, capacitance, rise, width", [
    (0, 14e-12, 1e-9, 20e-9), (0.02, -14e-12, 1e-9, 20e-9), (0.02, 14e-12, float("nan"), 20e-9),
    ("large", 14e-12, 1e-9, 20e-9), (0.02, None, 1e-9, 20e-9), (0.02, 14e-12, 1e-9, 0)])
def test_kick_lines_reject_garbled_values(size, capacitance, rise, width):
    with pytest.raises(OffsetBenchError):
        la_offset.kick_lines(1, size, capacitance, rise, width)


def test_check_kick_known_answer():
    assert la_offset.check_kick(0.0100, 0.0298, 2) == pytest.approx(0.0198)
    assert la_offset.check_kick(0.0100, -0.0101, 3) == pytest.approx(-0.0201)


@pytest.mark.parametrize("start, kicked, sample", [
    (0.010, -0.010, 2),    # wrong sign
    (0.010, 0.030, 3),     # wrong sign
    (0.010, 0.020, 2),     # half the kick
    (0.010, 0.050, 2),     # twice the kick
    (0.010, 0.010, 2),     # no kick
    (0.010, float("nan"), 2)])
def test_check_kick_rejects_a_wrong_kick(start, kicked, sample):
    with pytest.raises(OffsetBenchError):
        la_offset.check_kick(start, kicked, sample)


# MISMATCH

def test_every_device_of_both_cells_gets_a_shift():
    lines = la_offset.sample_cells(analog_text(), 7)
    names = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert names == ["s2d_seed7", "la_seed7"]
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 13 + 39
    assert all("delvtrand=" in line for line in devices)


def test_mismatch_is_fixed_by_the_seed():
    text = analog_text()
    assert la_offset.sample_cells(text, 3) == la_offset.sample_cells(text, 3)
    assert la_offset.sample_cells(text, 3) != la_offset.sample_cells(text, 4)


def test_mismatch_sigma_follows_fins():
    text = analog_text()
    wide, narrow = [], []
    for k in range(800):
        for line in la_offset.sample_cells(text, k):
            if line.startswith("Nsensep "):
                wide.append(float(line.split("delvtrand=")[1]))
            elif line.startswith("Npgate "):
                narrow.append(float(line.split("delvtrand=")[1]))
    assert np.std(wide) == pytest.approx(0.020 / np.sqrt(480), rel=0.1)
    assert np.std(narrow) == pytest.approx(0.020 / np.sqrt(8), rel=0.1)


# NET NAMES

def test_inner_nets_skip_ports_ground_and_comments():
    lines = la_offset.subckt_lines(NETLIST, "cell")
    assert la_offset.inner_nets(lines) == ["mid", "tap"]


def test_inner_nets_of_the_la_hold_the_filter_nodes():
    nets = la_offset.inner_nets(la_offset.subckt_lines(analog_text(), "la"))
    assert {"oc_p", "oc_n", "gate_p", "st1p"} <= set(nets)
    assert not {"inp", "outp", "vdd", "vss"} & set(nets)


@pytest.mark.parametrize("line", ["Eamp out 0 mid 0 10", "Rshort mid", "Xsub mid out cell"])
def test_inner_nets_reject_unknown_or_short_elements(line):
    lines = la_offset.subckt_lines(NETLIST.replace("Cw tap 0 1f", line), "cell")
    with pytest.raises(OffsetBenchError):
        la_offset.inner_nets(lines)


def test_sample_nets_name_the_copy():
    inner = {"la": ["oc_p"], "s2d": ["ref"]}
    names = la_offset.sample_nets(3, inner)
    assert names[:2] == ["in3", "s2d_p3"]
    assert names[-2:] == ["xla3.oc_p", "xs2d3.ref"]
    assert la_offset.sample_nets("", inner)[-2:] == ["xla.oc_p", "xs2d.ref"]


# LOG READING

def test_read_voltages():
    log = "v(xla0.oc_p) = 4.5219945240e-01\nv(in0) = 3.1e-01\n"
    assert la_offset.read_voltages(log, ["xla0.oc_p", "in0"]) == {"xla0.oc_p": 0.4521994524,
                                                                  "in0": 0.31}


@pytest.mark.parametrize("log", ["v(in0) = 3.1e-01\n",
                                 "v(in0) = 3.1e-01\nv(xla0.oc_p) = garbled\n",
                                 "v(in0) = 3.1e-01\nv(xla0.oc_p) = nan\n"])
def test_read_voltages_rejects_missing_or_garbled(log):
    with pytest.raises(OffsetBenchError):
        la_offset.read_voltages(log, ["in0", "xla0.oc_p"])


def test_read_measures():
    log = "kick                =  -5.150890e-01\nfinal = 2.1e-06\n"
    assert la_offset.read_measures(log, ["kick", "final"]) == {"kick": -0.515089,
                                                               "final": 2.1e-06}


@pytest.mark.parametrize("log", [
    "kick = -0.5\n",
    "kick = -0.5\nfinal = garbled\n",
    "kick = -0.5\nfinal = 1e-3\n meas tran final find x at=1u failed!\n",
])
def test_read_measures_rejects_missing_garbled_or_failed(log):
    with pytest.raises(OffsetBenchError):
        la_offset.read_measures(log, ["kick", "final"])


# DECKS

def test_settling_analysis_starts_from_the_guess_and_stops_at_the_window():
    lines = la_offset.settling_analysis(2, {"in2": 0.31, "xla2.oc_p": 0.46}, 100e-6, 20e-6)
    assert lines[:2] == [".nodeset v(in2)=0.31", ".nodeset v(xla2.oc_p)=0.46"]
    assert not any(line.startswith(".ic") for line in lines)
    assert "tran 1e-06 8e-05" in lines
    assert "meas tran balance find difference at=0" in lines
    assert "meas tran filter_kicked find filter at=2.2e-08" in lines
    assert not any(" final " in line or " high " in line for line in lines)


def test_settling_analysis_prints_the_state_at_the_window():
    lines = la_offset.settling_analysis(2, {}, 200e-6, 20e-6, state=["in2", "xla2.oc_p"])
    assert lines[1] == ".save v(la_p2) v(la_n2) v(xla2.oc_p) v(xla2.oc_n) v(in2) v(xla2.oc_p)"
    assert "let end_0 = v(in2)[length(time) - 1]" in lines
    assert "let end_1 = v(xla2.oc_p)[length(time) - 1]" in lines
    assert lines.index("print end_1") < lines.index(".endc")


@pytest.mark.parametrize("stop, window", [(100e-6, 0), (100e-6, 100e-6), (20e-6, 19.5e-6)])
def test_settling_analysis_rejects_a_window_that_does_not_fit(stop, window):
    with pytest.raises(OffsetBenchError):
        la_offset.settling_analysis(2, {}, stop, window)


def test_settling_analysis_paces_only_when_asked():
    guess = {"xla2.oc_p": 0.46, "xla2.oc_n": 0.44}
    paced = la_offset.settling_analysis(2, guess, 200e-6, 20e-6, 200e-9, True)
    added = la_offset.pacing_lines(2) + la_offset.kick_lines(2)
    assert paced[2:5] == added
    assert paced.index(".control") > paced.index(added[-1])
    assert "tran 2e-07 0.00018" in paced
    plain = la_offset.settling_analysis(2, guess, 200e-6, 20e-6, 1e-6, False)
    assert plain[2:3] == la_offset.kick_lines(2)
    assert not any(line.startswith(("Vpace", "Cpace")) for line in plain)
    assert "tran 1e-06 0.00018" in plain


def test_segment_analysis_starts_from_the_state_and_reads_its_window():
    lines = la_offset.segment_analysis(2, {"in2": 0.31, "xla2.oc_p": 0.4612345678912}, 20e-6)
    assert lines[:2] == [".ic v(in2)=0.31", ".ic v(xla2.oc_p)=0.461234567891"]
    assert "tran 1e-07 2e-05 0 1e-07" in lines
    assert "meas tran final find difference at=2e-05" in lines
    assert "meas tran high max difference from=0 to=2e-05" in lines
    assert "meas tran low min difference from=0 to=2e-05" in lines


@pytest.mark.parametrize("state, window, step", [
    ({}, 20e-6, 100e-9),
    ({"in2": float("nan")}, 20e-6, 100e-9),
    ({"in2": 0.3}, 20e-6, 200e-9),
    ({"in2": 0.3}, 0.5e-6, 100e-9),
])
def test_segment_analysis_rejects_garbled_input(state, window, step):
    with pytest.raises(OffsetBenchError):
        la_offset.segment_analysis(2, state, window, step)


def test_sample_deck_takes_only_known_methods():
    deck = la_offset.sample_deck("title", "h.spice", "n.spice", 3, ["* cells"], 0.31, [], "trap")
    assert ".option reltol=1e-4 method=trap" in deck.splitlines()
    with pytest.raises(OffsetBenchError):
        la_offset.sample_deck("title", "h.spice", "n.spice", 3, [], 0.31, [], "euler")


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice")
@pytest.mark.parametrize("damping, start, high, low, settled", [
    # undamped, so the trapezoidal rule keeps the full swing
    (1e12, 1e-3, 1e-3, -1e-3, False),
    # Q of 0.61, one undershoot of 17.5 % at 0.87 us
    (250, 80e-6, 80e-6, -14.04e-6, True),
])
def test_segment_rings_on_a_known_loop(tmp_path, damping, start, high, low, settled):
    circuit = (CASES / "la_offset_ringing.sp").read_text().splitlines()
    analysis = la_offset.segment_analysis(0, {"la_p0": start, "b0": 0.0, "la_n0": 0.0}, 20e-6)
    deck = ["ringing loop", f".param damping={damping:g}", *circuit, *analysis, ".end"]
    log = la_offset.simulate(tmp_path, "ringing", "\n".join(deck) + "\n")
    values = la_offset.read_measures(log, ("final", "high", "low"))
    assert values["high"] == pytest.approx(high, rel=0.02)
    assert values["low"] == pytest.approx(low, rel=0.03)
    found = la_offset.unsettled([values["high"]], [values["low"]], [0], la_offset.SETTLE_LIMIT_V)
    assert found == ([] if settled else [0])


def test_sample_deck_damps_its_integration():
    deck = la_offset.sample_deck("title", "h.spice", "n.spice", 3, ["* cells"], 0.31, [])
    assert ".option reltol=1e-4 method=gear" in deck.splitlines()
    assert "Vinput input 0 0.31" in deck.splitlines()


def test_every_stop_keeps_at_least_a_20_us_window():
    assert len(la_offset.WINDOWS_S) == len(la_offset.STOPS_S)
    assert all(20e-6 <= window < stop for window, stop in zip(la_offset.WINDOWS_S,
                                                              la_offset.STOPS_S))
    assert la_offset.STOPS_S[-1] == 800e-6 and la_offset.WINDOWS_S[-1] == 80e-6


def test_pacing_lines_known_answer():
    assert la_offset.pacing_lines(7, 10e6, 4e6, 1e-12) == [
        "Vpace7 pace7 0 SIN(0 1 1e+07 0 4e+06)", "Cpace7 pace7 0 1e-12"]


def test_pacing_dies_out_within_the_slew():
    # The sine must be gone by 10 us, so the long step holds over the rest of the run.
    assert np.exp(-la_offset.PACE_DECAY * 10e-6) < 1e-9


@pytest.mark.parametrize("frequency, decay, capacitance", [
    (0, 4e6, 1e-12), (10e6, -4e6, 1e-12), (10e6, 4e6, float("nan")), ("fast", 4e6, 1e-12),
    (None, 4e6, 1e-12), (10e6, float("inf"), 1e-12)])
def test_pacing_lines_reject_garbled_values(frequency, decay, capacitance):
    with pytest.raises(OffsetBenchError):
        la_offset.pacing_lines(1, frequency, decay, capacitance)


# PIVOT WARNINGS

SINGULAR = "Warning: singular matrix:  check nodes xbias4.pgate and vdd#branch\n"


def test_pivot_warnings_only():
    assert la_offset.pivot_warnings_only("Note: Starting dynamic gmin stepping\n" + SINGULAR)
    assert not la_offset.pivot_warnings_only(SINGULAR + "op simulation(s) aborted\n")
    assert not la_offset.pivot_warnings_only(SINGULAR + "Error: measure final failed\n")
    assert not la_offset.pivot_warnings_only("Note: Dynamic gmin stepping completed\n")


def fake_run(log, message):
    def run(deck, workdir):
        Path(workdir, Path(deck).stem + ".log").write_text(log)
        raise la_offset.spice.SimulationError(message)
    return run


def test_simulate_keeps_a_run_with_only_pivot_warnings(tmp_path, monkeypatch):
    log = SINGULAR + "v(in0) = 3.1e-01\n"
    monkeypatch.setattr(la_offset.spice, "run",
                        fake_run(log, "ngspice log of deck.sp shows: " + SINGULAR))
    assert la_offset.simulate(tmp_path, "deck", "title\n.end\n") == log


@pytest.mark.parametrize("log, message", [
    (SINGULAR + "tran simulation(s) aborted\n", "ngspice log of deck.sp shows: aborted"),
    (SINGULAR + "doAnalyses: TRAN:  Timestep too small; time = 2.56e-07\n",
     "ngspice log of deck.sp shows: Timestep too small"),
    (SINGULAR, "ngspice exited with 1 on deck.sp: " + SINGULAR),
])
def test_simulate_fails_on_anything_more(tmp_path, monkeypatch, log, message):
    monkeypatch.setattr(la_offset.spice, "run", fake_run(log, message))
    with pytest.raises(OffsetBenchError):
        la_offset.simulate(tmp_path, "deck", "title\n.end\n")


def test_simulate_marks_a_run_that_ended_on_its_time_step(tmp_path, monkeypatch):
    log = "doAnalyses: TRAN:  Timestep too small; time = 4.05e-05, timestep = 1.25e-18\n"
    monkeypatch.setattr(la_offset.spice, "run",
                        fake_run(log, "ngspice exited with 1 on deck.sp: Timestep too small"))
    with pytest.raises(la_offset.TimestepError):
        la_offset.simulate(tmp_path, "deck", "title\n.end\n")


def test_simulate_does_not_mark_other_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(la_offset.spice, "run",
                        fake_run("tran simulation(s) aborted\n", "ngspice exited with 1"))
    with pytest.raises(OffsetBenchError) as caught:
        la_offset.simulate(tmp_path, "deck", "title\n.end\n")
    assert not isinstance(caught.value, la_offset.TimestepError)


# ATTEMPTS

ATTEMPTS = ((1e-6, False), (500e-9, True), (200e-9, True))


def test_attempted_keeps_the_first_setting_that_runs_through():
    tried = []
    assert la_offset.attempted(lambda step, paced: tried.append((step, paced)) or "log",
                               ATTEMPTS) == "log"
    assert tried == [(1e-6, False)]


def test_attempted_goes_on_after_a_time_step_failure():
    tried = []

    def run(step, paced):
        tried.append((step, paced))
        if step > 300e-9:
            raise la_offset.TimestepError("Timestep too small")
        return f"log {step:g}"
    assert la_offset.attempted(run, ATTEMPTS) == "log 2e-07"
    assert tried == list(ATTEMPTS)


def test_attempted_passes_on_a_failure_at_the_last_setting():
    tried = []

    def run(step, paced):
        tried.append((step, paced))
        raise la_offset.TimestepError("Timestep too small")
    with pytest.raises(la_offset.TimestepError):
        la_offset.attempted(run, ATTEMPTS)
    assert tried == list(ATTEMPTS)


def test_attempted_passes_on_any_other_failure_at_once():
    tried = []

    def run(step, paced):
        tried.append((step, paced))
        raise OffsetBenchError("measurement final failed")
    with pytest.raises(OffsetBenchError):
        la_offset.attempted(run, ATTEMPTS)
    assert tried == [(1e-6, False)]


def test_the_last_setting_is_the_paced_200_ns_step():
    assert la_offset.ATTEMPTS[-1] == (200e-9, True)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(OffsetBenchError):
        la_offset.main()


# SIMULATION

@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and the ASAP7 models")
def test_planted_sense_pair_shift_sets_the_residual(tmp_path):
    # A higher threshold on the oc_p sense device settles with outp below outn by the shift,
    # from a kick of either sign.
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice"
    header = tmp_path / "header.spice"
    header.write_text(f".include {models / '7nm_TT.pm'}\n.temp 25\n.param vdd=0.7\n"
                      ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_cap=1.5e-16\n"
                      ".param clock_wire_cap=1e-15\n.param wire_scale=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "analog" / f"{name}.sp").read_text()
                               for name in ("tia", "dccancel", "s2d", "la", "bias")))
    text = netlist.read_text()
    inner = {cell: la_offset.inner_nets(la_offset.subckt_lines(text, cell))
             for cell in ("bias", "s2d", "la")}
    nominal = la_offset.nominal_point(tmp_path, header, netlist, ROOT / "channel" / "link.sp",
                                      inner)

    def planted(sample, shift):
        lines = []
        for cell in ("s2d", "la"):
            copy = [line.split("$")[0].rstrip() for line in
                    la_offset.join_continuations(la_offset.subckt_lines(text, cell))]
            copy[0] = copy[0].replace(f" {cell} ", f" {cell}_seed{sample} ", 1)
            copy[-1] = f".ends {cell}_seed{sample}"
            lines += [f"{line} delvtrand={shift}" if line.startswith("Nsensep ") else line
                      for line in copy]
        return lines

    runs = {k: la_offset.settle_sample(tmp_path, header, netlist, k, planted(k, shift),
                                       nominal, inner)
            for k, shift in ((0, 0.0), (1, 0.005), (2, 0.005))}
    assert abs(runs[0]["final"]) < 0.05e-3
    assert runs[1]["final"] == pytest.approx(-0.005, abs=0.3e-3)
    assert runs[2]["final"] == pytest.approx(-0.005, abs=0.3e-3)
    assert runs[1]["kick"] > 0.1 and runs[2]["kick"] < -0.1
    for run in runs.values():
        assert run["high"] - run["low"] < 0.01e-3


# COMMON MODE

def test_common_mode_figures_known_answer():
    found = la_offset.common_mode_figures([0.381, 0.375, 0.379], [0.372, 0.370, 0.401], 0.379,
                                          [0, 1, 2])
    assert found["cm_error_mv"] == pytest.approx(22.0)
    assert found["cm_worst_seed"] == la_offset.SEED_OFFSET + 2
    assert found["cm_idle_min_v"] == pytest.approx(0.375)
    assert found["cm_idle_max_v"] == pytest.approx(0.381)
    assert found["cm_limited_min_v"] == pytest.approx(0.370)
    assert found["cm_limited_max_v"] == pytest.approx(0.401)
    assert found["common_mode_v"] == pytest.approx(0.379)


def test_common_mode_figures_pick_the_worst_in_both_orders():
    idle = [0.379, 0.350]
    limited = [0.365, 0.379]
    found = la_offset.common_mode_figures(idle, limited, 0.379, [4, 7])
    assert found["cm_error_mv"] == pytest.approx(29.0)
    assert found["cm_worst_seed"] == la_offset.SEED_OFFSET + 7
    found = la_offset.common_mode_figures(idle[::-1], limited[::-1], 0.379, [7, 4])
    assert found["cm_error_mv"] == pytest.approx(29.0)
    assert found["cm_worst_seed"] == la_offset.SEED_OFFSET + 7
    # a limited error larger than any idle one, in both orders
    found = la_offset.common_mode_figures([0.380, 0.378], [0.340, 0.379], 0.379, [1, 2])
    assert found["cm_error_mv"] == pytest.approx(39.0)
    assert found["cm_worst_seed"] == la_offset.SEED_OFFSET + 1
    found = la_offset.common_mode_figures([0.378, 0.380], [0.379, 0.340], 0.379, [2, 1])
    assert found["cm_worst_seed"] == la_offset.SEED_OFFSET + 1


@pytest.mark.parametrize("idle, limited, target, samples", [
    ([], [], 0.379, []),
    ([0.38, 0.37], [0.37], 0.379, [0, 1]),
    ([0.38], [0.37], 0.379, [0, 1]),
    ([0.38, float("nan")], [0.37, 0.37], 0.379, [0, 1]),
    ([0.38], [float("inf")], 0.379, [0]),
    ([0.38], [0.37], float("nan"), [0]),
    ([0.38], [0.37], 0.0, [0]),
    ([[0.38]], [[0.37]], 0.379, [0]),
])
def test_common_mode_figures_reject_garbled_input(idle, limited, target, samples):
    with pytest.raises(OffsetBenchError):
        la_offset.common_mode_figures(idle, limited, target, samples)


def test_held_nets_name_the_copy():
    assert la_offset.held_nets(5) == ["xla5.oc_p", "xla5.oc_n", "xs2d5.ref"]


def test_segment_analysis_reads_the_idle_common_mode_and_the_held_nodes():
    lines = la_offset.segment_analysis(2, {"in2": 0.31}, 20e-6, held=["xla2.oc_p", "xs2d2.ref"])
    assert lines[1] == ".save v(la_p2) v(la_n2) v(xla2.oc_p) v(xs2d2.ref)"
    assert "let common = (v(la_p2) + v(la_n2)) / 2" in lines
    assert "meas tran idle_common find common at=2e-05" in lines
    assert "let held_1 = v(xs2d2.ref)[length(time) - 1]" in lines
    assert lines.index("print held_1") < lines.index(".endc")


def test_limited_analysis_holds_the_slow_nodes_and_steps_the_input():
    held = {"xla3.oc_p": 0.3801234567891, "xla3.oc_n": 0.379, "xs2d3.ref": 0.314}
    lines = la_offset.limited_analysis(3, held, 0.2875)
    assert lines[:3] == ["Vheld0_3 xla3.oc_p 0 0.380123456789", "Vheld1_3 xla3.oc_n 0 0.379",
                         "Vheld2_3 xs2d3.ref 0 0.314"]
    control = lines[lines.index(".control"):]
    assert control == [".control", "op", "let low_common = (v(la_p3) + v(la_n3)) / 2",
                       "print low_common", "alter vinput dc = 0.2875", "op",
                       "let high_common = (v(la_p3) + v(la_n3)) / 2", "print high_common",
                       ".endc"]


@pytest.mark.parametrize("held, high", [
    ({"xla3.oc_p": 0.38, "xla3.oc_n": 0.38}, 0.28),
    ({"xla3.oc_p": 0.38, "xla3.oc_n": float("nan"), "xs2d3.ref": 0.31}, 0.28),
    ({"xla3.oc_p": 0.38, "xla3.oc_n": 0.38, "xs2d3.ref": 0.31}, float("nan")),
])
def test_limited_analysis_rejects_garbled_input(held, high):
    with pytest.raises(OffsetBenchError):
        la_offset.limited_analysis(3, held, high)


def test_nominal_deck_reads_the_tia_output_at_both_data_levels():
    lines = la_offset.nominal_deck("h.spice", "n.spice", "link.sp", ["in"]).splitlines()
    control = lines[lines.index(".control"):]
    assert control == [".control", "op", "print v(in)",
                       "alter ipd dc = 1.7e-05", "op", "let input_low = v(in)",
                       "print input_low",
                       "alter ipd dc = 6.7e-05", "op", "let input_high = v(in)",
                       "print input_high", ".endc", ".end"]


def test_a_sample_deck_takes_a_smaller_charge_tolerance_only_when_asked():
    plain = la_offset.sample_deck("t", "h.sp", "n.sp", 3, [], 0.3, [".end"])
    small = la_offset.sample_deck("t", "h.sp", "n.sp", 3, [], 0.3, [".end"],
                                  charge_tolerance=la_offset.SMALL_CHARGE_TOLERANCE)
    assert ".option reltol=1e-4 method=gear\n" in plain and "chgtol" not in plain
    assert ".option reltol=1e-4 method=gear chgtol=1e-16\n" in small
