import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import params as model_params
from model.frontend import FrontEnd
from orx8 import blocks, lane, measure
from orx8 import frontend_linear as linear
from orx8.frontend_linear import FrontEndLinearError
from orx8.prbs import prbs7

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 250e-12
STEP = 0.25e-12


def square(t, first_rise, period=PERIOD, ramp=20e-12, vdd=VDD, duty=0.5):
    """A clock with linear ramps of ramp (0-100 %), high for duty of a period from first_rise."""
    phase = np.mod(t - first_rise, period)
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - duty * period) / ramp, 0, 1)
    value = vdd * (rising - falling)
    return np.where(t < first_rise, 0.0, value)


def clocks(shift=None, ramp=20e-12):
    t = np.arange(0, 6 * PERIOD, STEP)
    found = {}
    for name, share in linear.CLOCKS.items():
        start = 30e-12 + share * PERIOD + (shift or {}).get(name, 0.0)
        found[name] = square(t, start, ramp=ramp)
    return t, found


# CLOCK TIMING

def test_clock_timing_known_answer():
    t, waves = clocks()
    timing = linear.clock_timing(t, waves, VDD, PERIOD, PERIOD)
    assert timing["period"] == pytest.approx(PERIOD, rel=1e-4)
    # 50 % of a 20 ps ramp is 10 ps after its start
    assert timing["last_edge"] == pytest.approx(30e-12 + 5 * PERIOD + 10e-12, abs=0.1e-12)
    assert timing["rise"] == pytest.approx(12e-12, rel=1e-3)
    assert timing["phase_error"] < 1e-3


def test_clock_rise_catches_a_factor_of_two():
    t, waves = clocks(ramp=40e-12)
    assert linear.clock_timing(t, waves, VDD, PERIOD, PERIOD)["rise"] == pytest.approx(24e-12,
                                                                                       rel=1e-3)


@pytest.mark.parametrize("late", ["clk90", "clk270"])
def test_clock_timing_finds_a_late_phase(late):
    t, waves = clocks({late: 10e-12})
    assert linear.clock_timing(t, waves, VDD, PERIOD, PERIOD)["phase_error"] == \
        pytest.approx(10e-12 / PERIOD, rel=1e-2)


def test_swapped_quadrature_clocks_are_far_off():
    t, waves = clocks()
    waves["clk90"], waves["clk270"] = waves["clk270"], waves["clk90"]
    assert linear.clock_timing(t, waves, VDD, PERIOD, PERIOD)["phase_error"] == \
        pytest.approx(0.5, abs=1e-3)


def test_clock_timing_needs_every_clock():
    t, waves = clocks()
    del waves["clk180"]
    with pytest.raises(FrontEndLinearError):
        linear.clock_timing(t, waves, VDD, PERIOD, PERIOD)


def test_clock_timing_needs_edges_after_the_start():
    t, waves = clocks()
    with pytest.raises(FrontEndLinearError):
        linear.clock_timing(t, waves, VDD, 5.5 * PERIOD, PERIOD)


def test_clock_timing_refuses_a_garbled_waveform():
    t, waves = clocks()
    waves["clk0"] = waves["clk0"].copy()
    waves["clk0"][10] = math.nan
    with pytest.raises(ValueError):
        linear.clock_timing(t, waves, VDD, PERIOD, PERIOD)


# CLOCK DRIVERS

def test_clock_lines_place_the_quarter_phases():
    lines = linear.clock_lines(PERIOD, 100e-12)
    starts = {line.split()[0][1:-6]: float(line.split()[5])
              for line in lines if line.startswith("V") and "_ideal" in line}
    assert starts == pytest.approx({"clk0": 100e-12, "clk90": 162.5e-12, "clk180": 225e-12,
                                    "clk270": 287.5e-12})


@pytest.mark.parametrize("period, delay", [(0.0, 1e-10), (-PERIOD, 0.0), (PERIOD, -1e-12),
                                           (math.nan, 0.0)])
def test_clock_lines_refuse_bad_timing(period, delay):
    with pytest.raises(FrontEndLinearError):
        linear.clock_lines(period, delay)


def test_each_sampler_has_its_own_clock():
    lines = [line for line in linear.sampler_lines() if line.startswith("xsampler")]
    assert [line.split()[3] for line in lines] == list(linear.CLOCKS)
    assert [line.split()[4] for line in lines] == ["d0", "e90", "d180", "e270"]


# START STATE

SETTLED = {"oc_p": 0.4516, "oc_n": 0.4515, "ref": 0.3142}


def test_settle_failures_none_within_the_limit():
    near = {name: value + 0.19e-3 for name, value in SETTLED.items()}
    assert linear.settle_failures(near, SETTLED) == []


@pytest.mark.parametrize("name", ["oc_p", "ref"])
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_failures_name_the_node_in_either_direction(name, sign):
    at_first = dict(SETTLED)
    at_first[name] += sign * 0.25e-3
    failures = linear.settle_failures(at_first, SETTLED)
    assert len(failures) == 1 and failures[0].startswith(name)
    assert f"{sign * 0.25:.2f} mV" in failures[0]


@pytest.mark.parametrize("garbled", [{"oc_p": 0.45, "oc_n": 0.45},
                                     {"oc_p": math.nan, "oc_n": 0.45, "ref": 0.31},
                                     {"oc_p": "0.45", "oc_n": 0.45, "ref": 0.31}])
def test_settle_failures_refuse_garbled_values(garbled):
    with pytest.raises(FrontEndLinearError):
        linear.settle_failures(garbled, SETTLED)


# MODEL PARAMETERS

def measured_like(case):
    front = json.loads((CASES / case).read_text())["frontend"]
    ac = front["ac"]
    small = {"frequency": np.array(ac["freq_hz"]),
             "transfer": np.array(ac["re_ohm"]) + 1j * np.array(ac["im_ohm"]),
             "noise_in_arms": front["noise_in_arms"], "low_corner_hz": front["low_corner_hz"],
             "power_w": {block: front["power_w"] / 4 for block in blocks.FRONT_BLOCKS}}
    curve = {"v_linear": np.array(front["limit"]["v_linear"]),
             "v_out": np.array(front["limit"]["v_out"])}
    return small, curve


@pytest.mark.parametrize("case", ["model_params_tt.json", "model_params_ss.json"])
def test_front_end_alone_gives_the_parameter_sets_eye(case):
    small, curve = measured_like(case)
    alone = FrontEnd(linear.FrontEndOnly(linear.front_end_params(small, curve)))
    whole = FrontEnd(model_params.load(CASES / case))
    bits = np.array(prbs7(160))
    for i_pp in (5e-6, 50e-6):
        assert alone.eye(bits, i_pp, first=33) == pytest.approx(whole.eye(bits, i_pp, first=33))
    assert math.isnan(alone.powerup_s)


def test_front_end_params_keep_the_measurements():
    small, curve = measured_like("model_params_tt.json")
    front = linear.front_end_params(small, curve)
    assert front.transimpedance == pytest.approx(small["transfer"])
    assert front.low_corner_hz == small["low_corner_hz"]
    assert front.power_w == pytest.approx(sum(small["power_w"].values()))


@pytest.mark.parametrize("garble", ["reversed", "nan", "short", "missing"])
def test_front_end_params_refuse_garbled_measurements(garble):
    small, curve = measured_like("model_params_tt.json")
    if garble == "reversed":
        small["frequency"] = small["frequency"][::-1]
    elif garble == "nan":
        small["transfer"] = small["transfer"].copy()
        small["transfer"][3] = math.nan
    elif garble == "short":
        small["transfer"] = small["transfer"][:-1]
    else:
        del small["low_corner_hz"]
    with pytest.raises(FrontEndLinearError):
        linear.front_end_params(small, curve)


# OPENING AT THE CLOCK EDGES

UI = 125e-12


def nrz(bits, high=0.15, low=-0.1):
    """Bits as levels held over their UI, bit k from k UI, sampled every ps."""
    t = np.arange(0, len(bits) * UI, 1e-12)
    level = np.where(np.asarray(bits)[np.minimum((t // UI).astype(int), len(bits) - 1)] == 1,
                     high, low)
    return t, level


def test_opening_at_edges_known_answer():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t, v = nrz(bits)
    v = v.copy()
    v[(t > 5.3 * UI) & (t < 5.7 * UI)] += 0.02  # a high 0 at bit 5
    edges = (np.arange(len(bits)) + 0.5) * UI + 3e-12
    opening = linear.opening_at_edges(t, v, edges, 0.5 * UI, bits, 2)
    assert opening == pytest.approx(0.15 - (-0.08))


def test_opening_at_edges_counts_only_bits_from_first():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t, v = nrz(bits)
    v = v.copy()
    v[t < 2 * UI] = 0.0  # the bits before first are closed
    edges = (np.arange(len(bits)) + 0.5) * UI
    assert linear.opening_at_edges(t, v, edges, 0.5 * UI, bits, 2) == pytest.approx(0.25)
    assert linear.opening_at_edges(t, v, edges, 0.5 * UI, bits, 0) == pytest.approx(0.0)


def test_opening_at_edges_is_negative_for_inverted_data():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t, v = nrz(bits)
    edges = (np.arange(len(bits)) + 0.5) * UI
    inverted = [1 - bit for bit in bits]
    assert linear.opening_at_edges(t, v, edges, 0.5 * UI, inverted, 0) == pytest.approx(-0.25)


def test_opening_at_edges_refuses_edges_between_bits():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t, v = nrz(bits)
    edges = (np.arange(len(bits)) + 0.5) * UI + 0.4 * UI
    with pytest.raises(FrontEndLinearError):
        linear.opening_at_edges(t, v, edges[:-1], 0.5 * UI, bits, 0)


@pytest.mark.parametrize("garble", ["nan_edge", "one_value", "nan_wave"])
def test_opening_at_edges_refuses_garbled_input(garble):
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t, v = nrz(bits)
    edges = (np.arange(len(bits)) + 0.5) * UI
    if garble == "nan_edge":
        edges[3] = math.nan
    elif garble == "one_value":
        bits = [1] * len(bits)
    else:
        v = v.copy()
        v[100] = math.nan
    with pytest.raises((FrontEndLinearError, ValueError)):
        linear.opening_at_edges(t, v, edges, 0.5 * UI, bits, 0)


# DATA CLOCK EDGES

def short_clocks(first_rise, count=8):
    """The four clocks high for a fifth of a period, so no falling edge lands near a rising one."""
    t = np.arange(0, (count + 1) * PERIOD, STEP)
    return t, {name: square(t, first_rise + share * PERIOD, duty=0.2)
               for name, share in linear.CLOCKS.items()}


def test_data_clock_edges_are_the_data_clocks_mid_rise():
    t, waves = short_clocks(40e-12)
    edges = linear.data_clock_edges(t, waves, VDD)
    # 50 % of a 20 ps ramp is 10 ps after its start
    expected = 40e-12 + 10e-12 + np.arange(18) * PERIOD / 2
    assert edges == pytest.approx(expected, abs=0.05e-12)


def test_data_clock_edges_do_not_read_the_edge_clocks():
    t, waves = short_clocks(40e-12)
    expected = linear.data_clock_edges(t, waves, VDD)
    waves["clk90"] = np.full(t.size, math.nan)
    del waves["clk270"]
    assert linear.data_clock_edges(t, waves, VDD) == pytest.approx(expected)


def test_data_clock_edges_need_both_data_clocks():
    t, waves = short_clocks(40e-12)
    del waves["clk180"]
    with pytest.raises(FrontEndLinearError):
        linear.data_clock_edges(t, waves, VDD)


def sampled_bits(bits, first_centre, high=0.15, low=-0.1, boundary=0.0):
    """Bits centred at first_centre + k UI, held at their level but for boundary in the
    outer quarters, where the edge samplers decide."""
    t = np.arange(0, first_centre + (len(bits) + 1) * UI, 0.5e-12)
    position = (t - first_centre) / UI
    index = np.clip(np.round(position).astype(int), 0, len(bits) - 1)
    v = np.where(np.asarray(bits)[index] == 1, high, low)
    return t, np.where(np.abs(position - np.round(position)) > 0.25, boundary, v)


@pytest.mark.parametrize("first_rise", [40e-12, 40e-12 + 0.6 * UI])
def test_opening_from_the_data_clocks_known_answer(first_rise):
    bits = list(prbs7(16))
    t, waves = short_clocks(first_rise)
    edges = linear.data_clock_edges(t, waves, VDD)
    first_centre = edges[0] - 0.1 * UI
    v_t, v = sampled_bits(bits, first_centre)
    assert linear.opening_at_edges(v_t, v, edges[edges <= v_t[-1]], first_centre, bits, 2) == \
        pytest.approx(0.25)
    index, phase = linear.edge_places(edges, first_centre, len(bits), 2)
    assert list(index) == list(range(2, 16))
    assert phase == pytest.approx(np.full(14, 0.1), abs=1e-3)


@pytest.mark.parametrize("swap", [("clk0", "clk90"), ("clk180", "clk270"), ("clk0", "clk270")])
def test_edge_samplers_instants_fail(swap):
    bits = list(prbs7(16))
    t, waves = short_clocks(40e-12)
    first_centre = linear.data_clock_edges(t, waves, VDD)[0]
    waves[swap[0]], waves[swap[1]] = waves[swap[1]], waves[swap[0]]
    edges = linear.data_clock_edges(t, waves, VDD)
    v_t, v = sampled_bits(bits, first_centre)
    with pytest.raises(FrontEndLinearError, match="quarter UI"):
        linear.opening_at_edges(v_t, v, edges[edges <= v_t[-1]], first_centre, bits, 2)


def test_falling_edges_of_the_data_clocks_fail():
    bits = list(prbs7(16))
    t, waves = short_clocks(40e-12)
    first_centre = linear.data_clock_edges(t, waves, VDD)[0]
    falling = np.sort(np.concatenate([measure.crossings(t, waves[name], VDD / 2, "fall")
                                      for name in linear.DATA_CLOCKS]))
    with pytest.raises(FrontEndLinearError, match="quarter UI"):
        linear.edge_places(falling, first_centre, len(bits), 2)


def test_edge_places_need_an_edge_on_every_compared_bit():
    edges = (np.arange(16) + 0.05) * UI
    linear.edge_places(edges, 0.0, 16, 2)
    with pytest.raises(FrontEndLinearError):
        linear.edge_places(np.delete(edges, 7), 0.0, 16, 2)
    with pytest.raises(FrontEndLinearError):
        linear.edge_places(edges[:-1], 0.0, 16, 2)
    with pytest.raises(FrontEndLinearError):
        linear.edge_places(np.append(edges, 7.1 * UI), 0.0, 16, 2)


# MODEL AT THE SAME PHASE

def flat_front_end(ohm, low_corner_hz=1.0):
    """A model front end of flat transimpedance, linear to 2 V."""
    frequency = np.logspace(5, 12, 141)
    small = {"frequency": frequency, "transfer": np.full(frequency.size, ohm, complex),
             "noise_in_arms": 1e-6, "low_corner_hz": low_corner_hz,
             "power_w": {block: 1e-4 for block in blocks.FRONT_BLOCKS}}
    curve = {"v_linear": np.linspace(-2, 2, 41), "v_out": np.linspace(-2, 2, 41)}
    return FrontEnd(linear.FrontEndOnly(linear.front_end_params(small, curve)))


@pytest.mark.parametrize("ohm", [20e3, 40e3, -20e3])
def test_model_opening_known_answer(ohm):
    frontend = flat_front_end(ohm)
    sent = np.array(prbs7(64))
    index = np.arange(8, 64)
    opening = linear.model_opening(frontend, sent, index, np.zeros(index.size), 5e-6)
    # the input's 50 ps edges end 37 ps from the bit centre, so the centres see the full level
    assert opening == pytest.approx(ohm * 5e-6, rel=2e-3)


def test_model_opening_half_a_unit_interval_late_is_closed():
    frontend = flat_front_end(20e3)
    sent = np.array(prbs7(64))
    index = np.arange(8, 64)
    late = np.full(index.size, 0.5 * frontend.unit_interval)
    assert linear.model_opening(frontend, sent, index, late, 5e-6) < 0.01 * 0.1


def test_model_opening_reads_each_bit_at_its_own_delay():
    frontend = flat_front_end(20e3)
    sent = np.array(prbs7(64))
    index = np.arange(8, 64)
    # 0.45 UI late, the odd bits sit on the edge towards the next bit
    delays = np.where(index % 2 == 0, 0.0, 0.45) * frontend.unit_interval
    values = frontend.waveform(sent, (index + 0.5) * frontend.unit_interval + delays, 5e-6)
    expected = values[sent[index] == 1].min() - values[sent[index] == 0].max()
    assert expected < 0.9 * 0.1
    assert linear.model_opening(frontend, sent, index, delays, 5e-6) == pytest.approx(expected)


@pytest.mark.parametrize("garble", ["nan", "short", "off_end", "float_index"])
def test_model_opening_refuses_garbled_delays(garble):
    frontend = flat_front_end(20e3)
    sent = np.array(prbs7(64))
    index = np.arange(8, 64)
    delays = np.zeros(index.size)
    if garble == "nan":
        delays[4] = math.nan
    elif garble == "short":
        delays = delays[:-1]
    elif garble == "off_end":
        index = index + 1
    else:
        index = index + 0.5
    with pytest.raises(FrontEndLinearError):
        linear.model_opening(frontend, sent, index, delays, 5e-6)


# ROW AGAINST A WRONG GAIN

EDGE_CASE = "frontend_linear_edges_tt.json"


def agreement_row():
    config = tomllib.loads((CASES.parents[1] / "signoff" / "orx8.toml").read_text())
    row, = [row for row in config["spec"] if row["name"] == "model_agreement_linear"]
    return row


def edge_error_pct(scale):
    """The row's figure on the case's transistor openings, the model's transimpedance scaled."""
    case = json.loads((CASES / EDGE_CASE).read_text())
    small, curve = measured_like(EDGE_CASE)
    small["transfer"] = small["transfer"] * scale
    frontend = FrontEnd(linear.FrontEndOnly(linear.front_end_params(small, curve)))
    sent = np.array(prbs7(case["bits"]))
    index = np.arange(case["first"], case["bits"])
    model = linear.model_opening(frontend, sent, index, np.array(case["delay_ps"]) * 1e-12,
                                 case["i_pp_a"])
    return lane.eye_error_pct(case["edge_eye_mv"], model * 1e3), model * 1e3


def test_the_case_holds_its_runs_openings():
    case = json.loads((CASES / EDGE_CASE).read_text())
    index = np.arange(case["first"], case["bits"])
    bits = np.array(prbs7(case["bits"]))[index]
    assert linear.opening(case["vdiff_mv"], bits) == pytest.approx(case["edge_eye_mv"], abs=0.01)
    _, model = edge_error_pct(1.0)
    assert model == pytest.approx(case["edge_eye_mv_model"], abs=0.01)


def test_the_row_takes_the_edge_figure():
    row = agreement_row()
    assert row["figure"] == "frontend_linear.edge_eye_error_pct" and row["max"] == 5


def test_the_measured_model_meets_the_row():
    assert edge_error_pct(1.0)[0] < agreement_row()["max"]


@pytest.mark.parametrize("scale", [1.25, 0.75])
def test_a_wrong_transimpedance_fails_the_row(scale):
    assert edge_error_pct(scale)[0] > agreement_row()["max"]
