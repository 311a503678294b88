import json
import math
import time

import numpy as np
import pytest

from model import budget, cdr, dco, frontend, params, sampler
from orx8 import measure
from orx8.prbs import prbs7, prbs31

UNIT = 125e-12
GAIN = 3e4  # ohm
SWING = 0.5  # V, tanh limit
LOW_CORNER = 1.4e5


# SYNTHETIC PARAMETER SETS

def period_law(coarse, fine):
    """Inside the table's fitted family, so the fit alone must reproduce it."""
    return 160e-12 + 2e-12 * coarse + 0.01e-12 * coarse ** 2 + fine * (0.09e-12 + 0.001e-12 * coarse)


def transfer(freq, bandwidth=8e9, poles=2, low_corner=LOW_CORNER, delay=20e-12):
    s = 2j * np.pi * freq
    omega = 2 * np.pi * bandwidth
    if poles == 2:
        fast = omega ** 2 / (s ** 2 + 2 * 0.7 * omega * s + omega ** 2)
    else:
        fast = omega / (s + omega)
    return GAIN * fast * s / (s + 2 * np.pi * low_corner) * np.exp(-s * delay)


def synthetic(limit="tanh", prop_hz=1.1e7, powerup_s=0.0, **shape):
    freq = np.logspace(4, 11, 141)
    z = transfer(freq, **shape)
    linear = np.linspace(-3, 3, 601)
    out = SWING * np.tanh(linear / SWING) if limit == "tanh" else linear
    points = [[c, 32, 1 / period_law(c, 32)] for c in range(63, 20, -4)]
    points += [[c, f, 1 / period_law(c, f)] for c in (33, 34) for f in (0, 32, 63)]
    return {
        "corner": "tt",
        "source": "synthetic, built in the test",
        "vdd": 0.7,
        "frontend": {"ac": {"freq_hz": freq.tolist(), "re_ohm": z.real.tolist(),
                            "im_ohm": z.imag.tolist()},
                     "limit": {"v_linear": linear.tolist(), "v_out": out.tolist()},
                     "noise_in_arms": 1.0e-6, "low_corner_hz": shape.get("low_corner", LOW_CORNER),
                     "powerup_s": powerup_s, "power_w": 2.0e-3},
        "sampler": {"offset_sigma_v": 5e-3, "offset_mean_v": 0.0, "seeds": 8, "power_w": 6e-5},
        "la_residual_v": 0.0,
        "la_offset": {"mean_v": -1e-3, "sigma_v": 2e-3, "seeds": list(range(1000, 1012))},
        "decision_noise": {"in_arms": math.hypot(2.0e-6, 1.0e-7), "la_in_arms": 2.0e-6,
                           "sampler_in_arms": 1.0e-7, "sampler_vrms": 3e-3,
                           "integration_s": 8e-12, "transimpedance_ohm": GAIN, "band_hz": 40e9},
        "dco": {"points": points,
                "prop": {"up_a_hz": prop_hz, "dn_a_hz": prop_hz, "up_b_hz": prop_hz, "dn_b_hz": prop_hz},
                "prop_delay_cycles": 1, "power_w": 3e-4},
    }


@pytest.fixture(scope="module")
def typical():
    loaded = params.load(synthetic())
    return loaded, frontend.FrontEnd(loaded)


def matched_lane(loaded, front, phase_ui=0.0, ppm=0.0, coarse=34, fine=32, **options):
    """A lane whose data rate equals twice the DCO frequency, plus ppm."""
    lane = cdr.Lane(loaded, frontend=front, phase_ui=phase_ui, **options)
    lane.ppm = (2 * lane.dco_hz(coarse, fine) / 8e9 - 1) * 1e6 + ppm
    return lane


def word_bits(word):
    return [(word >> index) & 1 for index in range(16)]


# PARAMETER SET

def test_load_accepts_file_and_dict(tmp_path):
    tree = synthetic()
    path = tmp_path / "params.json"
    path.write_text(json.dumps(tree))
    loaded = params.load(path)
    assert loaded.corner == "tt"
    assert params.load(tree).dco.prop_hz[("a", "up")] == 1.1e7
    assert loaded.frontend.transimpedance.size == 141


@pytest.mark.parametrize("section, key", [
    ("frontend", "noise_in_arms"), ("frontend", "low_corner_hz"), ("sampler", "offset_sigma_v"),
    ("dco", "prop_delay_cycles"), (None, "la_residual_v"), (None, "vdd")])
def test_missing_key_is_named(section, key):
    tree = synthetic()
    del (tree[section] if section else tree)[key]
    with pytest.raises(ValueError, match=key):
        params.load(tree)


def test_decision_noise_and_la_offset_load():
    loaded = params.load(synthetic())
    assert loaded.decision_noise.in_arms == pytest.approx(2.0025e-6, rel=1e-4)
    assert loaded.decision_noise.transimpedance_ohm == GAIN
    assert loaded.la_offset.mean_v == -1e-3 and loaded.la_offset.seeds[-1] == 1011


def test_sets_without_decision_noise_or_la_offset_still_load():
    tree = synthetic()
    del tree["decision_noise"], tree["la_offset"]
    loaded = params.load(tree)
    assert loaded.decision_noise is None and loaded.la_offset is None


@pytest.mark.parametrize("section, key, value, named", [
    ("decision_noise", "in_arms", 2.1e-6, "added in power"),
    ("decision_noise", "in_arms", 2.1e-6 / 2, "added in power"),
    ("decision_noise", "sampler_in_arms", 2e-7, "added in power"),
    ("decision_noise", "sampler_vrms", 6e-3, "sampler_vrms over the transimpedance"),
    ("decision_noise", "la_in_arms", float("nan"), "la_in_arms"),
    ("decision_noise", "integration_s", 0.0, "integration_s"),
    ("la_offset", "sigma_v", -1e-3, "sigma_v"),
    ("la_offset", "mean_v", "1e-3", "mean_v"),
    ("la_offset", "seeds", [1000], "seeds"),
    ("la_offset", "seeds", [1000, 1000], "repeats"),
    ("la_offset", "seeds", [1000, 1.5], "seeds"),
    ("la_offset", "seeds", 12, "seeds"),
])
def test_garbled_decision_noise_or_la_offset_raises(section, key, value, named):
    tree = synthetic()
    tree[section][key] = value
    with pytest.raises(ValueError, match=named):
        params.load(tree)


@pytest.mark.parametrize("section, key", [("decision_noise", "band_hz"), ("la_offset", "seeds")])
def test_missing_key_in_a_new_section_is_named(section, key):
    tree = synthetic()
    del tree[section][key]
    with pytest.raises(ValueError, match=key):
        params.load(tree)


def test_missing_prop_step_is_named():
    tree = synthetic()
    del tree["dco"]["prop"]["dn_b_hz"]
    with pytest.raises(ValueError, match="dn_b_hz"):
        params.load(tree)


@pytest.mark.parametrize("path, value, named", [
    (("frontend", "ac", "re_ohm", 5), float("nan"), "re_ohm"),
    (("frontend", "ac", "im_ohm", 0), float("inf"), "im_ohm"),
    (("frontend", "noise_in_arms"), float("nan"), "noise_in_arms"),
    (("dco", "prop", "up_a_hz"), float("nan"), "up_a_hz"),
    (("dco", "points", 0, 2), float("nan"), r"dco.points\[0\] frequency"),
    (("frontend", "low_corner_hz"), -1.4e5, "low_corner_hz"),
    (("frontend", "powerup_s"), -1e-6, "powerup_s"),
    (("sampler", "offset_sigma_v"), -1e-3, "offset_sigma_v"),
    (("dco", "points", 0, 0), 64, r"dco.points\[0\] coarse"),
    (("dco", "points", 0, 1), 2.5, r"dco.points\[0\] fine"),
])
def test_bad_value_raises(path, value, named):
    tree = synthetic()
    node = tree
    for step in path[:-1]:
        node = node[step]
    node[path[-1]] = value
    with pytest.raises(ValueError, match=named):
        params.load(tree)


def test_empty_or_garbled_tables_raise(tmp_path):
    tree = synthetic()
    for key in ("freq_hz", "re_ohm", "im_ohm"):
        tree["frontend"]["ac"][key] = []
    with pytest.raises(ValueError, match="frontend.ac"):
        params.load(tree)
    tree = synthetic()
    tree["frontend"]["ac"]["re_ohm"] = tree["frontend"]["ac"]["re_ohm"][:-1]
    with pytest.raises(ValueError, match="lengths differ"):
        params.load(tree)
    tree = synthetic()
    tree["frontend"]["limit"]["v_out"] = tree["frontend"]["limit"]["v_out"][::-1]
    with pytest.raises(ValueError, match="rise"):
        params.load(tree)
    tree = synthetic()
    tree["dco"]["points"] = []
    with pytest.raises(ValueError, match="dco.points"):
        params.load(tree)
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt",')
    with pytest.raises(ValueError, match="not JSON"):
        params.load(path)


def test_negative_prop_step_is_a_measurement():
    loaded = params.load(synthetic(prop_hz=-1.1e7))
    assert loaded.dco.prop_hz[("b", "dn")] == -1.1e7


# DCO TABLE

def test_table_returns_measured_points_exactly():
    tree = synthetic()
    # a ring that strays from the law by up to 1 % at the measured codes
    stray = np.random.default_rng(3).uniform(-0.01, 0.01, len(tree["dco"]["points"]))
    tree["dco"]["points"] = [[c, f, hz * (1 + e)] for (c, f, hz), e in zip(tree["dco"]["points"], stray)]
    table = dco.Table(params.load(tree))
    for coarse, fine, hz in tree["dco"]["points"]:
        assert table.frequency(coarse, fine) == pytest.approx(hz, rel=1e-12)


def test_table_fits_the_law_between_points():
    table = dco.Table(params.load(synthetic()))
    for coarse, fine in [(0, 0), (10, 63), (35, 17), (62, 5), (48, 40)]:
        assert table.period(coarse, fine) == pytest.approx(period_law(coarse, fine), rel=1e-9)
    # fewer ring load, faster ring: code 0 is the fastest
    assert table.frequency(0, 0) > table.frequency(0, 63) > table.frequency(1, 63)


def test_correction_interpolates_between_neighbours():
    tree = synthetic()
    points = tree["dco"]["points"]
    index = next(i for i, (c, f, _) in enumerate(points) if (c, f) == (43, 32))
    points[index][2] *= 1.01
    table = dco.Table(params.load(tree))
    residual = {c: 1 / hz - table.law_period(c, f) for c, f, hz in points if f == 32}
    assert residual[43] != pytest.approx(0, abs=1e-15)
    # halfway to each neighbour the correction is the mean of the two
    for neighbour in (39, 47):
        middle = (43 + neighbour) / 2
        expected = table.law_period(middle, 32) + 0.5 * (residual[43] + residual[neighbour])
        assert table.period(middle, 32) == pytest.approx(expected, rel=1e-12)


def test_add_points_and_scale():
    table = dco.Table(params.load(synthetic()))
    before = table.frequency(50, 10)
    table.add_points([[50, 10, before * 1.002], [43, 32, 4.0e9]])
    assert table.frequency(50, 10) == pytest.approx(before * 1.002, rel=1e-12)
    assert table.frequency(43, 32) == pytest.approx(4.0e9, rel=1e-12)
    table.add_points([[43, 32, 4.1e9]])  # a repeated code replaces the older point
    assert table.frequency(43, 32) == pytest.approx(4.1e9, rel=1e-12)
    table.scale = 1.01
    assert table.frequency(43, 32) == pytest.approx(4.141e9, rel=1e-12)
    with pytest.raises(ValueError):
        table.add_points([[70, 0, 4e9]])
    with pytest.raises(ValueError):
        table.frequency(64, 0)


def test_prop_step_signs():
    table = dco.Table(params.load(synthetic()))
    assert table.prop_step("a", "up") == 1.1e7
    assert table.prop_step("b", "dn") == -1.1e7
    swapped = dco.Table(params.load(synthetic(prop_hz=-1.1e7)))
    assert swapped.prop_step("a", "up") == -1.1e7
    assert swapped.prop_step("a", "dn") == 1.1e7


def test_thermometer_code():
    assert dco.thermometer_code(0) == 0
    assert dco.thermometer_code(0b111) == 3
    assert dco.thermometer_code((1 << 63) - 1) == 63
    for bad in (0b101, 1 << 63, -1, 2.0):
        with pytest.raises(ValueError):
            dco.thermometer_code(bad)


# FRONT END

def test_pulse_area_is_dc_transimpedance_times_charge(typical):
    _, front = typical
    step = front.time[1] - front.time[0]
    assert front.transimpedance == pytest.approx(GAIN, rel=1e-3)
    assert np.sum(front.pulse) * step == pytest.approx(GAIN * 1.0 * UNIT, rel=1e-3)
    assert np.max(front.pulse) > 0.9 * GAIN


def first_order_step(time, tau, ramp):
    """Response of exp(-t/tau)/tau to a 0-to-1 ramp that starts at 0 and lasts ramp."""
    def integral(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))
    return (integral(time) - integral(time - ramp)) / ramp


def test_eye_of_a_single_pole(tmp_path):
    tau = UNIT / 3
    loaded = params.load(synthetic(limit="linear", bandwidth=1 / (2 * np.pi * tau), poles=1,
                                   low_corner=1e3, delay=0.0))
    front = frontend.FrontEnd(loaded)
    bits = np.array(prbs7(160))
    ramp = 30e-12 / 0.6
    time = np.arange(0, 162 * UNIT, UNIT / 64)
    reference = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = index * UNIT - ramp / 2
        pulse = first_order_step(time - start, tau, ramp) - first_order_step(time - start - UNIT, tau, ramp)
        reference += (2 * bit - 1) * 25e-6 * GAIN * pulse
    model = front.linear_waveform(bits, time, 50e-6)
    assert np.max(np.abs(model - reference)) < 0.01 * np.max(reference)

    centres = (np.arange(33, 160) + 0.5) * UNIT + front.latency
    expected = measure.eye(time, reference, centres, bits[33:], UNIT)
    found = front.eye(bits, 50e-6, first=33, linear=True)
    assert found["height"] == pytest.approx(expected["height"], rel=0.01)
    assert found["width"] == pytest.approx(expected["width"], abs=0.01)
    # a run of ones reaches 1 - 2 exp(-3) of the swing at the end of its first bit
    assert 0.80 * 1.5 < found["height"] < 0.92 * 1.5


def test_limiting_curve_follows_the_linear_response(typical):
    _, front = typical
    bits = np.array(prbs7(64))
    times = np.linspace(10 * UNIT, 50 * UNIT, 333)
    linear = front.linear_waveform(bits, times, 50e-6)
    assert np.allclose(front.waveform(bits, times, 50e-6), SWING * np.tanh(linear / SWING), atol=2e-4)
    assert front.to_linear(0.02) == pytest.approx(SWING * np.arctanh(0.02 / SWING), rel=1e-3)
    eye = front.eye(bits, 50e-6, first=16)
    assert 0.9 < eye["height"] < 1.0 and eye["width"] > 0.9


def test_low_corner_droops_a_long_run(typical):
    _, front = typical
    bits = np.array([0, 1] * 200 + [1] * 40)
    centres = (np.arange(bits.size) + 0.5) * UNIT + front.latency
    values = front.linear_waveform(bits, centres, 50e-6)
    alpha = 1 - np.exp(-2 * np.pi * LOW_CORNER * UNIT)
    run = values[400 + 5:400 + 35]
    assert run[-1] / run[0] == pytest.approx((1 - alpha) ** 29, rel=2e-4)
    assert run[-1] < run[0]


def test_grid_matches_the_waveform(typical):
    _, front = typical
    bits = np.array(prbs31(300))
    grid, _, _ = front.grid(front.levels(bits, 50e-6), phases=8)
    rows = np.arange(20, 280)
    # inside the bit only, because the tail steps at its boundaries
    phases = np.arange(1, 8) / 8
    times = (rows[:, None] + phases[None, :] + front.shift) * UNIT
    expected = front.linear_waveform(bits, times.ravel(), 50e-6).reshape(times.shape)
    assert np.allclose(grid[rows, 1:8], expected, atol=1e-6 * GAIN * 25e-6)


def test_lane_lookup_matches_the_grid(typical):
    loaded, front = typical
    lane = cdr.Lane(loaded, frontend=front, data_source="prbs31")
    bits = np.array(prbs31(600))
    grid, _, _ = front.grid(front.levels(bits, 50e-6), phases=cdr.LOOKUP)
    for position in (100.5, 233.25, 400.0, 512.99):
        row, column = int(position), round((position % 1) * cdr.LOOKUP)
        assert lane.sampler_input(position) == pytest.approx(grid[row, column], abs=1e-9)


# SAMPLER

def test_sampler_decision_with_offset_and_noise():
    quiet = sampler.Sampler(offset=-0.01)
    assert quiet.decide([0.009, 0.011, -0.5]).tolist() == [0, 1, 0]
    noisy = sampler.Sampler(offset=0.0, noise_rms=0.01, rng=5)
    share = noisy.decide(np.full(20000, 0.01)).mean()
    assert share == pytest.approx(0.8413, abs=0.01)  # one sigma above the threshold
    again = sampler.Sampler(offset=0.0, noise_rms=0.01, rng=5).decide(np.full(20000, 0.01))
    assert share == again.mean()


# LANE

def test_step_bit_order_against_prbs(typical):
    loaded, front = typical
    for phase, edge_shift in ((-0.2, 0), (0.2, 1)):
        lane = matched_lane(loaded, front, phase_ui=phase, noise_in_arms=0.0, offsets_v=[0.0] * 4)
        sent = prbs7(16 * 40 + 1)
        for word in range(40):
            data, edge = lane.step(34, 32, 0)
            assert lane.word_bits == list(range(16 * word, 16 * word + 16))
            assert word_bits(data) == sent[16 * word:16 * word + 16]
            # an early clock takes the edge sample in the bit before the crossing, a late one after
            shifted = 16 * word + edge_shift
            assert word_bits(edge) == sent[shifted:shifted + 16]
        # a late clock asks for up (raise the frequency), an early one for dn
        late, early = lane.decisions["up_a"] + lane.decisions["up_b"], lane.decisions["dn_a"] + lane.decisions["dn_b"]
        assert (late > 100 and early == 0) if phase > 0 else (early > 100 and late == 0)


def test_planted_errors_flip_exactly_those_bits(typical):
    loaded, front = typical
    lane = matched_lane(loaded, front, data_source="prbs31")
    planted = [100, 257, 258, 1000]
    lane.plant_errors(planted)
    received = []
    for _ in range(80):
        received += word_bits(lane.step(34, 32, 0)[0])
    clean = np.array(prbs31(len(received)))
    assert np.flatnonzero(np.array(received) != clean).tolist() == planted
    with pytest.raises(ValueError):
        lane.plant_errors([50])


def test_data_rate_offset_moves_the_phase(typical):
    loaded, front = typical
    for ppm in (1000.0, -1000.0):
        lane = matched_lane(loaded, front, ppm=ppm)
        for _ in range(50):
            lane.step(34, 32, 0)
        phase = np.unwrap(lane.phase_errors() * 2 * np.pi) / (2 * np.pi)
        slope = np.polyfit(np.arange(phase.size), phase, 1)[0]
        # data faster than the clock: each sample lands later in its bit
        assert slope == pytest.approx(8e9 * ppm * 1e-6 / (2 * lane.dco_hz(34, 32)), rel=1e-3)
        assert lane.decisions["up_a"] + lane.decisions["dn_a"] > 0


def test_prop_sign_holds_or_runs_away(typical):
    loaded, front = typical
    swapped = params.load(synthetic(prop_hz=-1.1e7))
    late = {}
    for name, chosen in (("right", loaded), ("swapped", swapped)):
        lane = matched_lane(chosen, front, phase_ui=0.3, ppm=300.0)
        for _ in range(1500):
            lane.step(34, 32, 1)
        late[name] = np.abs(lane.phase_errors()[-8000:])
    assert late["right"].max() < 0.1
    assert late["swapped"].mean() > 0.35  # held at the crossing, where every bit is a guess


def test_prop_steps_land_a_cycle_after_their_edge(typical):
    _, front = typical
    tree = synthetic()
    tree["dco"]["prop"].update(up_a_hz=1.0e7, up_b_hz=1.6e7)
    loaded = params.load(tree)
    lane = matched_lane(loaded, front, phase_ui=0.2, noise_in_arms=0.0, offsets_v=[0.0] * 4)
    frequency = lane.dco_hz(34, 32)
    for _ in range(2):
        lane.step(34, 32, 1)

    # A late clock makes every transition an up. The load from the edge sample at quarter q
    # holds for the four quarters from q + 4, and lane a owns the edges at E90.
    sent = prbs7(40)
    rate = 8e9 * (1 + 1e-6 * lane.ppm)
    quarter = 0.25 / frequency * rate
    moved = np.zeros(64)
    for bit in range(31):
        if sent[bit] != sent[bit + 1]:
            edge = 2 * bit + 1
            step = 1.0e7 if edge % 4 == 1 else 1.6e7
            moved[edge + 4:edge + 8] += 0.25 / (frequency + step) * rate - quarter
    expected = 0.7 + np.arange(0, 64, 2) * quarter + np.cumsum(np.concatenate(([0], moved)))[0:64:2]
    assert np.allclose(lane.phase_errors(), expected - np.floor(expected) - 0.5, atol=1e-9)
    assert lane.decisions["dn_a"] == lane.decisions["dn_b"] == 0


def test_prop_en_low_leaves_the_frequency(typical):
    loaded, front = typical
    lane = matched_lane(loaded, front, phase_ui=0.1)
    for _ in range(200):
        lane.step(34, 32, 0)
    assert np.ptp(lane.phase_errors()) < 1e-9
    assert lane.word_seconds == pytest.approx(8 / lane.dco_hz(34, 32), rel=1e-12)


def test_hold_keeps_phase_and_stream(typical):
    loaded, front = typical
    lane = matched_lane(loaded, front, phase_ui=0.15, ppm=50.0)
    lane.step(34, 32, 0)
    phase, last = lane.phase_ui, lane.word_bits[-1]
    lane.hold(1e-3)
    assert lane.time > 1e-3
    assert lane.phase_ui == pytest.approx(phase, abs=1e-9)
    lane.step(34, 32, 0)
    assert lane.word_bits[0] == last + 1


def test_sampler_settings_apply_at_the_next_word(typical):
    loaded, front = typical
    lane = matched_lane(loaded, front)
    lane.step(34, 32, 0)
    for one in lane.samplers:
        one.offset = 10.0
    assert lane.step(34, 32, 0) == (0xFFFF, 0xFFFF)
    for one in lane.samplers:
        one.offset, one.noise_rms = 0.0, 100.0
    words = [lane.step(34, 32, 0)[0] for _ in range(50)]
    clean = prbs7(16 * 52)[32:]
    errors = sum(a != b for a, b in zip(sum((word_bits(w) for w in words), []), clean))
    assert 0.4 < errors / len(clean) < 0.6


def test_sinusoidal_jitter_amplitude_is_peak_to_peak(typical):
    loaded, front = typical
    lane = matched_lane(loaded, front)
    lane.set_sinusoidal_jitter(0.4, 8e9 / 2000)
    for _ in range(300):
        lane.step(34, 32, 0)
    record = lane.phase_errors()
    assert record.max() == pytest.approx(0.2, abs=0.002)
    assert record.min() == pytest.approx(-0.2, abs=0.002)


def test_samplers_see_nothing_before_power_up():
    loaded = params.load(synthetic(powerup_s=100e-9))
    lane = cdr.Lane(loaded)
    words = []
    while not lane.powered:
        words.append(lane.step(34, 32, 1))
    assert words and all(word == (0, 0) for word in words)
    assert sum(lane.decisions.values()) == 0
    after = [lane.step(34, 32, 1)[0] for _ in range(4)]
    assert any(after)
    assert len(words) == math.ceil(100e-9 * lane.dco_hz(34, 32) / 8)


def test_source_switch_and_seeded_stream(typical):
    loaded, front = typical
    runs = []
    for _ in range(2):
        lane = matched_lane(loaded, front, data_source="random", seed=9)
        runs.append([lane.step(34, 32, 0)[0] for _ in range(20)])
    assert runs[0] == runs[1]
    lane = matched_lane(loaded, front)
    for _ in range(4):
        lane.step(34, 32, 0)
    lane.source = "random"
    bits = []
    for _ in range(20):
        bits += word_bits(lane.step(34, 32, 0)[0])
    sent = prbs7(64 + len(bits))[64:]
    assert sum(a != b for a, b in zip(bits[8:], sent[8:])) > 100
    with pytest.raises(ValueError):
        lane.source = "prbs15"


def test_step_cost(typical):
    loaded, front = typical
    lane = matched_lane(loaded, front, data_source="prbs31")
    lane.set_random_jitter(0.01)
    lane.set_sinusoidal_jitter(0.2, 4e6)
    words = 2000
    start = time.process_time()
    for _ in range(words):
        lane.step(34, 32, 1)
    spent = time.process_time() - start
    print(f"step: {1e6 * spent / words:.1f} us of CPU a word over {words} words")
    assert len(lane.phase_errors()) == 16 * words


# BUDGET

def test_ber_rises_with_noise(typical):
    loaded, front = typical
    values = [budget.ber_curve(loaded, front, noise_in_arms=noise, offset_v=0.0).at(0.3)
              for noise in (1e-6, 2e-6, 4e-6)]
    assert values[0] < values[1] < values[2]
    curve = budget.ber_curve(loaded, front, noise_in_arms=2.5e-6, random_ui=0.01)
    assert curve.at(0.0) < 1e-15 and curve.at(0.49) > 1e-3
    assert 0.3 < curve.opening() < 0.8
    assert curve.assumptions["random_jitter_ui"] == 0.01


def test_ber_offset_and_random_jitter_hurt(typical):
    loaded, front = typical
    plain = budget.ber_curve(loaded, front, noise_in_arms=2.5e-6, offset_v=0.0)
    offset = budget.ber_curve(loaded, front, noise_in_arms=2.5e-6, offset_v=0.06)
    jitter = budget.ber_curve(loaded, front, noise_in_arms=2.5e-6, offset_v=0.0, random_ui=0.03)
    assert offset.at(0.25) > plain.at(0.25)
    assert jitter.at(0.35) > plain.at(0.35)


def test_jitter_tolerance_of_a_known_record():
    phases = np.linspace(-0.5, 0.5, 10001)
    curve = budget.BerCurve(phases, np.where(np.abs(phases) <= 0.25, 1e-15, 1e-3), {"noise_in_arms": 0})
    bits = np.arange(20000)

    def run(amplitude):
        return amplitude / 2 * np.sin(2 * np.pi * bits / 2000)

    found = budget.jitter_tolerance(run, curve, high=2.0, resolution=0.002)
    assert found["amplitude_uipp"] == pytest.approx(0.5, abs=0.003)
    assert not found["at_limit"]
    assert budget.jitter_tolerance(run, curve, high=0.3)["at_limit"]
    with pytest.raises(ValueError):
        curve.estimate([])


def test_sensitivity_of_a_wide_channel():
    loaded = params.load(synthetic(bandwidth=40e9, low_corner=1e3))
    found = budget.sensitivity(loaded, noise_in_arms=1e-6, offset_v=0.0)
    q = budget.q_inverse(1e-12)
    assert found["sensitivity_app"] == pytest.approx(2 * q * 1e-6, rel=0.02)
    offset = budget.sensitivity(loaded, noise_in_arms=1e-6, offset_v=0.03)
    expected = 2 * (q * 1e-6 + SWING * np.arctanh(0.03 / SWING) / GAIN)
    assert offset["sensitivity_app"] == pytest.approx(expected, rel=0.02)
    assert offset["assumptions"]["offset_v"] == 0.03


@pytest.mark.parametrize("sampler_mean, la_mean", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_offset_limits_take_each_mean_and_three_sigma(sampler_mean, la_mean):
    tree = synthetic()
    tree["sampler"].update(offset_mean_v=sampler_mean, offset_sigma_v=5e-3)
    tree["la_offset"].update(mean_v=la_mean, sigma_v=1e-3)
    limits = budget.offset_limits(params.load(tree))
    assert limits["sampler_v"] == pytest.approx(abs(sampler_mean) + 15e-3)
    assert limits["la_v"] == pytest.approx(abs(la_mean) + 3e-3)
    assert limits["total_v"] == pytest.approx(abs(sampler_mean) + abs(la_mean) + 18e-3)


def test_budget_asks_for_decision_noise_and_la_offset():
    for section in ("decision_noise", "la_offset"):
        tree = synthetic()
        del tree[section]
        loaded = params.load(tree)
        with pytest.raises(ValueError, match=section):
            budget.noise_budget(loaded)
        with pytest.raises(ValueError, match=section):
            budget.ber_curve(loaded)
    # given both, a set without them still gives a curve
    assert budget.ber_curve(loaded, noise_in_arms=2.5e-6, offset_v=0.03).at(0.0) < 1e-12


def test_sensitivity_takes_the_decision_noise():
    loaded = params.load(synthetic(bandwidth=40e9, low_corner=1e3))
    found = budget.sensitivity(loaded)
    assert found["assumptions"]["noise_in_arms"] == loaded.decision_noise.in_arms
    assert found["assumptions"]["offset_v"] == pytest.approx(0.015 + 0.007)
    explicit = budget.sensitivity(loaded, noise_in_arms=loaded.decision_noise.in_arms,
                                  offset_v=0.022)
    assert found["sensitivity_app"] == pytest.approx(explicit["sensitivity_app"], rel=1e-9)
    narrow = budget.sensitivity(loaded, noise_in_arms=loaded.frontend.noise_in_arms)
    q = budget.q_inverse(1e-12)
    assert found["sensitivity_app"] - narrow["sensitivity_app"] == pytest.approx(
        2 * q * (loaded.decision_noise.in_arms - loaded.frontend.noise_in_arms), rel=0.03)


def test_power_and_noise_budgets(typical):
    loaded, front = typical
    power = budget.power_budget(loaded)
    assert power["total_w"] == pytest.approx(2.36e-3)
    assert power["pj_per_bit"] == pytest.approx(0.295)
    tree = synthetic()
    tree["power_w"] = {"tia": 1e-3, "la": 0.8e-3}
    assert budget.power_budget(params.load(tree))["rows"] == {"tia": 1e-3, "la": 0.8e-3}
    noise = budget.noise_budget(loaded, front)["rows"]
    assert noise["transimpedance_dbohm"] == pytest.approx(89.54, abs=0.01)
    assert noise["sampler_offset_v"] == pytest.approx(0.015)
    assert noise["la_residual_v"] == pytest.approx(0.007)
    assert noise["noise_6ghz_in_arms"] == 1.0e-6
    assert noise["decision_noise_in_arms"] == pytest.approx(2.0025e-6, rel=1e-4)
    assert noise["noise_out_vrms"] == pytest.approx(0.060075, rel=1e-3)
    q = budget.q_inverse(1e-12)
    assert noise["input_needed_app"] == pytest.approx(
        2 * (q * 2.0025e-6 + noise["offset_in_a"]), rel=1e-4)
