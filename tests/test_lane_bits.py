from pathlib import Path

import numpy as np
import pytest

from orx8 import lane, prbs

UI = lane.UNIT_INTERVAL
PERIOD = lane.DCO_PERIOD
VDD = 0.7
STEP = 1e-12
FIRST_CENTRE = 1.5e-9  # bit 0 at the sampler input
LATENCY = 40e-12
SETTLED = {"oc_p": 0.45, "oc_n": 0.44, "ref": 0.33}


def square(t, rising, width):
    """Rail-to-rail clock high for width after every rising edge."""
    high = np.zeros_like(t, dtype=bool)
    for edge in rising:
        high |= (t >= edge) & (t < edge + width)
    return VDD * high


def held(t, changes, values):
    """A logic level that takes values[i] at changes[i] and holds it."""
    level = np.zeros_like(t)
    for change, value in zip(changes, values):
        level[t >= change] = VDD * value
    return level


def synthetic_lane(sent, clock_shift=0.0, swap_halves=False, swap_edges=False, flip=None,
                   stop_bits=None):
    """Waveforms of an ideal lane that follows the interface timing of the blocks.

    Bit k is centred at the sampler input at FIRST_CENTRE + k UI. The clk0 edges sample the even
    bits and the retimer launches D0(n) 1.25 DCO cycles after its clk0 edge. clk2g rises a
    quarter cycle after that launch plus a divider delay, and the demux outputs change 20 ps
    after each rising edge.
    """
    count = len(sent)
    stop = FIRST_CENTRE + (count + (stop_bits if stop_bits is not None else 12)) * UI
    t = np.arange(0.0, stop, STEP)
    edges = FIRST_CENTRE + clock_shift + PERIOD * np.arange(-6, count // 2 + 12)
    named = {name: square(t, edges + offset * PERIOD, PERIOD / 2)
             for name, offset in (("clk0", 0), ("clk90", 0.25), ("clk180", 0.5))}

    def bit(index):
        return sent[index] if 0 <= index < count else 0

    def edge_sample(index):
        # the clock is early and late by turns, every other DCO cycle
        return bit(index) if (index // 2) % 2 else bit(index + 1)

    # words read on clk2g: capture at every other clk270 edge plus the divider delay
    captures = edges[1::2] + 0.75 * PERIOD + 15e-12
    changes = captures + 20e-12
    words = []
    for capture in captures:
        launch = capture - 0.5 * PERIOD
        cycle = int(round((launch - 1.25 * PERIOD - FIRST_CENTRE - clock_shift) / PERIOD))
        words.append({half: (2 * (cycle - back), 2 * (cycle - back) + 1)
                      for half, back in (("even", 0), ("odd", 1))})
    named["clk2g"] = square(t, captures, PERIOD)
    for half in ("even", "odd"):
        source = {"even": "odd", "odd": "even"}[half] if swap_halves else half
        data = [[bit(word[source][0]) for word in words], [bit(word[source][1]) for word in words]]
        edge = [[edge_sample(word[source][0]) for word in words],
                [edge_sample(word[source][1]) for word in words]]
        if swap_edges:
            edge = edge[::-1]
        if flip is not None and flip[0] == half:
            data[0][flip[1]] ^= 1
        named[f"dm_d0_{half}"] = held(t, changes, data[0])
        named[f"dm_d180_{half}"] = held(t, changes, data[1])
        named[f"dm_e90_{half}"] = held(t, changes, edge[0])
        named[f"dm_e270_{half}"] = held(t, changes, edge[1])

    # sampler input: 200 mV a side with 30 ps linear edges on the bit boundaries
    levels = np.array([0.2 if bit(index) else -0.2 for index in range(-40, count + 40)])
    boundaries = FIRST_CENTRE + (np.arange(-40, count + 40) - 0.5) * UI
    difference = np.interp(t, np.ravel(np.column_stack([boundaries - 15e-12, boundaries + 15e-12])),
                           np.ravel(np.column_stack([np.roll(levels, 1), levels])))
    named["la_p"] = 0.45 + difference / 2
    named["la_n"] = 0.45 - difference / 2

    # one up and one dn pulse a lane in every 8 cycles
    for name, offset in (("up_a", 0.1), ("dn_a", 0.3), ("up_b", 0.5), ("dn_b", 0.7)):
        named[name] = square(t, edges[::8] + offset * PERIOD, PERIOD)
    named["vdda"] = np.full_like(t, -1e-3)
    for name, value in SETTLED.items():
        named[name] = np.full_like(t, value)
    centres = FIRST_CENTRE - LATENCY + np.arange(count) * UI
    return t, named, centres


def evaluate(t, named, centres, sent, settled=SETTLED, latency=LATENCY):
    return lane.evaluate(t, named, centres, sent, latency, settled, VDD)


@pytest.fixture(scope="module")
def sent():
    return prbs.prbs7(lane.LANE_BITS)


@pytest.fixture(scope="module")
def clean(sent):
    return synthetic_lane(sent)


# WHOLE LANE

def test_clean_lane_has_no_error(clean, sent):
    figures, failures, eye = evaluate(*clean, sent)
    assert failures == []
    assert figures["errors"] == 0
    assert figures["edge_errors"] == 0
    assert figures["bits"] == 127
    assert figures["align_runner_up"] >= 60
    assert figures["eye_mv"] == pytest.approx(400, abs=1)
    assert figures["eye_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["latency_ps"] == pytest.approx(LATENCY * 1e12, abs=2)
    assert figures["pj_per_bit"] == pytest.approx(0.7e-3 / 8e9 * 1e12, rel=1e-3)
    assert "logic_pj_per_bit" not in figures
    assert figures["start_phase_ui"] == pytest.approx(0, abs=0.01)
    assert all(figures[f"{name}_pulses"] > 0 for name in ("up_a", "dn_a", "up_b", "dn_b"))
    assert len(eye["bit_times"]) == len(eye["bits"]) == 127


@pytest.mark.parametrize("half, word", [("even", 20), ("odd", 30)])
def test_one_wrong_bit_is_one_error(sent, half, word):
    figures, failures, _ = evaluate(*synthetic_lane(sent, flip=(half, word)), sent)
    assert figures["errors"] == 1


def test_swapped_demux_halves_are_refused(sent):
    with pytest.raises(lane.LaneError):
        evaluate(*synthetic_lane(sent, swap_halves=True), sent)


def test_swapped_edge_streams_are_counted(sent):
    figures, _, _ = evaluate(*synthetic_lane(sent, swap_edges=True), sent)
    assert figures["errors"] == 0
    assert figures["edge_errors"] > 10


def test_run_that_stops_early_is_refused(sent):
    with pytest.raises(lane.LaneError):
        evaluate(*synthetic_lane(sent, stop_bits=2), sent)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_sampling_phase_off_centre_fails(sent, shift):
    figures, failures, _ = evaluate(*synthetic_lane(sent, clock_shift=shift * UI), sent)
    assert figures["start_phase_ui"] == pytest.approx(shift, abs=0.01)
    assert any("sampling phase" in failure for failure in failures)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_sampling_phase_held_against_the_model(sent, shift):
    data = synthetic_lane(sent, clock_shift=shift * UI)
    _, failures, _ = lane.evaluate(*data, sent, LATENCY, SETTLED, VDD, shift)
    assert not any("sampling phase" in failure for failure in failures)
    _, failures, _ = lane.evaluate(*data, sent, LATENCY, SETTLED, VDD, -shift)
    assert any("sampling phase" in failure for failure in failures)


def test_eye_error_against_the_lane():
    assert lane.eye_error_pct(500.0, 400.0) == pytest.approx(20.0)
    assert lane.eye_error_pct(400.0, 500.0) == pytest.approx(25.0)
    assert lane.eye_error_pct(300.0, 300.0) == 0.0


@pytest.mark.parametrize("lane_mv, model_mv", [(0.0, 100.0), (-5.0, 100.0),
                                               (float("nan"), 100.0), (100.0, None)])
def test_eye_error_refuses_a_closed_or_missing_eye(lane_mv, model_mv):
    with pytest.raises(lane.LaneError):
        lane.eye_error_pct(lane_mv, model_mv)


@pytest.mark.parametrize("error", [0.08, -0.08])
def test_wrong_latency_shows_as_sampling_phase(clean, sent, error):
    figures, failures, _ = evaluate(*clean, sent, latency=LATENCY + error * UI)
    assert figures["start_phase_ui"] == pytest.approx(-error, abs=0.01)
    assert figures["errors"] == 0
    assert any("sampling phase" in failure for failure in failures)


@pytest.mark.parametrize("name, offset", [("oc_p", 0.3e-3), ("oc_n", -0.3e-3), ("ref", 0.25e-3)])
def test_start_state_off_settled_fails(clean, sent, name, offset):
    settled = dict(SETTLED, **{name: SETTLED[name] + offset})
    figures, failures, _ = evaluate(*clean, sent, settled=settled)
    assert len(failures) == 1 and name in failures[0]
    assert figures[f"{name}_settled_v"] == pytest.approx(SETTLED[name] + offset)
    assert figures[f"{name}_from_settled_mv"] == pytest.approx(-1e3 * offset, abs=0.01)


def test_start_state_within_limit_passes(clean, sent):
    settled = {name: value + 0.15e-3 for name, value in SETTLED.items()}
    _, failures, _ = evaluate(*clean, sent, settled=settled)
    assert failures == []


def test_missing_probe_raises(clean, sent):
    t, named, centres = clean
    partial = {name: wave for name, wave in named.items() if name != "clk90"}
    with pytest.raises(KeyError):
        evaluate(t, partial, centres, sent)


def test_wrong_bit_count_raises(clean):
    with pytest.raises(lane.LaneError):
        lane.compare({}, {}, [0, 1] * 10)


# START STATE

def test_clock_phase_reads_last_edge_and_period():
    t = np.arange(0, 3e-9, STEP)
    clock = square(t, 0.1e-9 + 0.25e-9 * np.arange(12), 0.125e-9)
    last, period = lane.clock_phase(t, clock, VDD, 2.0e-9)
    assert last == pytest.approx(1.85e-9, abs=1e-12)
    assert period == pytest.approx(0.25e-9, rel=1e-3)


def test_clock_phase_leaves_out_the_first_period():
    t = np.arange(0, 1.3e-9, STEP)
    # a slow first period, then 0.25 ns: four edges before the end, three periods
    clock = square(t, np.array([0.1e-9, 0.4e-9, 0.65e-9, 0.9e-9, 1.15e-9]), 0.125e-9)
    last, period = lane.clock_phase(t, clock, VDD, 1.25e-9, count=3)
    assert last == pytest.approx(1.15e-9, abs=1e-12)
    assert period == pytest.approx(0.25e-9, rel=1e-3)
    # with many edges the first is far behind and the last count periods are taken
    last, period = lane.clock_phase(t, clock, VDD, 1.25e-9, count=2)
    assert period == pytest.approx(0.25e-9, rel=1e-3)
    # one period after the first is too few
    with pytest.raises(lane.LaneError):
        lane.clock_phase(t, clock, VDD, 0.8e-9, count=3)


def test_clock_phase_without_edges_raises():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(lane.LaneError):
        lane.clock_phase(t, np.zeros_like(t), VDD, 0.9e-9)


def test_data_start_puts_an_edge_on_a_bit_centre():
    start = lane.data_start(1.0e-9, 250e-12, 40e-12, 1.0e-9)
    assert start == pytest.approx(1.0225e-9)
    bits = (1.25e-9 - 40e-12 - start) / UI - 0.5
    assert bits == pytest.approx(round(bits))


@pytest.mark.parametrize("t_from", [1.02e-9, 1.03e-9])
def test_data_start_is_the_earliest_after_t_from(t_from):
    start = lane.data_start(1.0e-9, 250e-12, 40e-12, t_from)
    assert t_from <= start < t_from + UI


def test_data_start_rejects_a_bad_period():
    with pytest.raises(lane.LaneError):
        lane.data_start(1.0e-9, 0.0, 40e-12, 1.0e-9)


# DECK PIECES

def test_code_lines_tie_the_code_high():
    lines = lane.code_lines(5, 40).splitlines()
    assert len(lines) == 2 * lane.CODE_UNITS
    assert sum("coarse" in line and "code_high" in line for line in lines) == 5
    assert sum("fine" in line and "code_high" in line for line in lines) == 40


@pytest.mark.parametrize("codes", [(-1, 3), (3, 64), (2.5, 3), (True, 3)])
def test_code_lines_reject_bad_codes(codes):
    with pytest.raises(lane.LaneError):
        lane.code_lines(*codes)


def test_front_end_is_connected_as_in_rx_lane():
    text = (Path(__file__).resolve().parents[1] / "analog" / "rx_lane.sp").read_text()
    lines = set(text.splitlines())
    assert all(line in lines for line in lane.FRONT_END)


def test_lane_instance_refuses_a_supply_named_vdd():
    assert lane.lane_instance("vdda").split()[0] == "xlane"
    assert len(lane.lane_instance("vdda").replace("\n+", " ").split()) == 144
    with pytest.raises(lane.LaneError):
        lane.lane_instance("VDD")


def test_compose_netlist_mixes_views(tmp_path):
    root = Path(__file__).resolve().parents[1]
    path, dco = lane.compose_netlist(root, {"tia", "dco"}, tmp_path / "cells.sp")
    text = path.read_text()
    assert (root / "analog" / "behavioural" / "tia.sp").read_text() in text
    assert (root / "analog" / "s2d.sp").read_text() in text
    assert ".subckt dco_stage" not in text
    assert dco == root / "analog" / "behavioural" / "dco.sp"


def test_compose_netlist_without_a_cell_file_raises(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.compose_netlist(tmp_path, set(), tmp_path / "cells.sp")


def test_behavioural_views():
    assert lane.behavioural_views(None) == frozenset()
    assert lane.behavioural_views("all") == frozenset(lane.VIEWS)
    assert lane.behavioural_views("tia, dco") == {"tia", "dco"}
    with pytest.raises(lane.LaneError):
        lane.behavioural_views("tia,ring")
