import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)
ModelBenchError = model_bench.ModelBenchError


def run(ppm=200, locked=True, lock_s=20e-6, stopped_s=22e-6, fmax_hz=4.3e9, codes=(36, 32), **more):
    result = {"ppm": ppm, "locked": locked, "stopped_s": stopped_s, "fmax_hz": fmax_hz,
              "codes": list(codes), **more}
    if locked:
        result.update(lock_s=lock_s, phase_ui=-0.08)
    return result


def linear_law(coarse, fine):
    return 4.2e9 - 40e6 * (coarse - 30) - 2e6 * fine


def interpolating_table(points):
    """A table that interpolates in fine between the points of the same coarse code."""
    def frequency(coarse, fine):
        mine = sorted((p[1], p[2]) for p in points if p[0] == coarse)
        return float(np.interp(fine, [p[0] for p in mine], [p[1] for p in mine]))
    return frequency


def parameter_set(points):
    """A small valid parameter set; only the DCO part matters to the table."""
    frequency = np.logspace(4, 11, 57)
    transimpedance = 1e4 / (1 + 1j * frequency / 7e9)
    line = np.linspace(-0.9, 0.9, 31)
    return {
        "corner": "tt", "source": "test", "vdd": 0.7,
        "frontend": {"ac": {"freq_hz": frequency.tolist(), "re_ohm": transimpedance.real.tolist(),
                            "im_ohm": transimpedance.imag.tolist()},
                     "limit": {"v_linear": line.tolist(),
                               "v_out": (0.3 * np.tanh(line / 0.3)).tolist()},
                     "noise_in_arms": 1e-6, "low_corner_hz": 1.4e5, "powerup_s": 7.8e-6,
                     "power_w": 2e-3},
        "sampler": {"offset_sigma_v": 5e-3, "offset_mean_v": 0.0, "seeds": 8, "power_w": 6e-5},
        "la_residual_v": 1e-3,
        "dco": {"points": [list(point) for point in points],
                "prop": {"up_a_hz": 1.1e7, "dn_a_hz": 1.1e7, "up_b_hz": 1.1e7, "dn_b_hz": 1.1e7},
                "prop_delay_cycles": 1, "power_w": 3e-4},
    }


# LEAVE-ONE-OUT TABLE ERROR

@pytest.mark.parametrize("offset", [3e6, -3e6])
def test_leave_one_out_finds_an_error_of_either_sign(offset):
    points = [[36, fine, linear_law(36, fine)] for fine in (31, 32, 33)]
    points[1][2] += offset
    seen = []

    def make(others):
        seen.extend((p[0], p[1]) for p in others)
        return interpolating_table(others)

    error = model_bench.leave_one_out(points, (36, 32), make)
    assert error == pytest.approx(offset, abs=1.0)
    assert (36, 32) not in seen


def test_leave_one_out_drops_every_point_at_the_codes():
    points = [[36, 31, linear_law(36, 31)], [36, 32, linear_law(36, 32) + 2e6],
              [36, 32, linear_law(36, 32) + 4e6], [36, 33, linear_law(36, 33)]]
    error = model_bench.leave_one_out(points, (36, 32), interpolating_table)
    assert error == pytest.approx(3e6, abs=1.0)


def test_leave_one_out_with_the_model_table():
    """Points on a period law: a point on the law reads near zero, one 4 MHz off reads 4 MHz."""
    def law(coarse, fine):
        return 1 / (160e-12 + 2e-12 * coarse + 0.09e-12 * fine)

    codes = [(coarse, 32) for coarse in range(63, 20, -4)] + [(35, 0), (35, 63), (36, 0), (36, 63)]
    codes += [(36, 31), (36, 32), (36, 33)]
    points = [[c, f, law(c, f)] for c, f in codes]
    make = model_bench.table_maker(parameter_set(points))
    assert abs(model_bench.leave_one_out(points, (36, 32), make)) < 0.3e6
    points[-2][2] += 4e6
    assert model_bench.leave_one_out(points, (36, 32), make) == pytest.approx(4e6, abs=0.3e6)


def test_leave_one_out_needs_the_point_and_others():
    points = [[36, 31, 4.0e9], [36, 33, 3.99e9]]
    with pytest.raises(ModelBenchError):
        model_bench.leave_one_out(points, (36, 32), interpolating_table)
    with pytest.raises(ModelBenchError):
        model_bench.leave_one_out([[36, 32, 4.0e9]], (36, 32), interpolating_table)


@pytest.mark.parametrize("errors", [[-3e6, 2e6], [2e6, -3e6]])
def test_worst_error_is_the_largest_magnitude(errors):
    assert model_bench.worst_error(errors) == pytest.approx(3e6)


def test_neighbours_stay_in_range():
    assert model_bench.neighbours([(36, 32)]) == [(36, 31), (36, 32), (36, 33)]
    assert model_bench.neighbours([(20, 0), (20, 1)]) == [(20, 0), (20, 1), (20, 2)]
    assert model_bench.neighbours([(20, 63)]) == [(20, 62), (20, 63)]


# TRAINING FIGURES

@pytest.mark.parametrize("order", [1, -1])
def test_lock_time_is_the_later_run(order):
    runs = [run(lock_s=20e-6), run(ppm=-200, lock_s=25e-6)][::order]
    assert model_bench.lock_time(runs) == pytest.approx(25e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_that_gave_up_early_still_reads_the_limit(order):
    # CAL_FAIL at 30 us must not read as a lock time under 50 us
    runs = [run(lock_s=20e-6), run(ppm=-200, locked=False, stopped_s=30e-6)][::order]
    assert model_bench.lock_time(runs) == model_bench.GIVE_UP_S


@pytest.mark.parametrize("order", [1, -1])
def test_highest_frequency_over_every_pass(order):
    passes = [[run(fmax_hz=4.3e9), run(fmax_hz=4.1e9)], [run(fmax_hz=4.5e9), run(fmax_hz=4.2e9)]]
    assert model_bench.highest_frequency(passes[::order]) == pytest.approx(4.5e9)


def sweep(*items):
    return [{"uipp": uipp, "locked": locked, "ber": ber} for uipp, locked, ber in items]


def test_jitter_tolerance_stops_at_the_first_failure():
    items = sweep((0.1, True, 1e-20), (0.2, True, 1e-13), (0.3, True, 1e-9), (0.4, True, 1e-20))
    assert model_bench.jitter_tolerance(items) == pytest.approx(0.2)
    assert model_bench.jitter_tolerance(items[::-1]) == pytest.approx(0.2)


def test_jitter_tolerance_counts_a_lost_lock_and_the_midpoint():
    items = sweep((0.1, True, 1e-20), (0.2, True, 1e-20), (0.3, False, 1.0), (0.25, True, 1e-14))
    assert model_bench.jitter_tolerance(items) == pytest.approx(0.25)
    assert model_bench.jitter_tolerance(sweep((0.1, True, 2e-12))) == 0.0


@pytest.mark.parametrize("item", [
    {"uipp": 0.1, "locked": True},
    {"uipp": 0.1, "locked": True, "ber": math.nan},
    {"uipp": -0.1, "locked": True, "ber": 0.0},
    {"uipp": 0.1, "locked": "yes", "ber": 0.0},
])
def test_jitter_tolerance_refuses_a_garbled_entry(item):
    with pytest.raises(ModelBenchError):
        model_bench.jitter_tolerance(sweep((0.05, True, 1e-20)) + [item])


def test_given_up_figures():
    passes = [[run(), run(ppm=-200, locked=False, stopped_s=120e-6, fmax_hz=4.4e9)]]
    figures = model_bench.training_figures(passes)
    assert figures["lock_us"] == pytest.approx(model_bench.GIVE_UP_S * 1e6)
    assert figures["jtol_4mhz_uipp"] == 0.0
    assert figures["sensitivity_uapp"] == model_bench.SENSITIVITY_CEILING_UAPP
    assert figures["search_fmax_ghz"] == pytest.approx(4.4)


def test_locked_figures_take_the_sweep():
    last = [run(sweep=sweep((0.1, True, 1e-20), (0.2, True, 1e-9))), run(ppm=-200, lock_s=24e-6)]
    figures = model_bench.training_figures([[run(), run()], last])
    assert figures["lock_us"] == pytest.approx(24.0)
    assert figures["jtol_4mhz_uipp"] == pytest.approx(0.1)
    assert "sensitivity_uapp" not in figures


def test_lane_pass_without_a_sweep_gives_no_jitter_figure():
    last = [run(), run(ppm=-200, lock_s=26e-6)]
    figures = model_bench.training_figures([[run(), run()], last], swept=False)
    assert figures["lock_us"] == pytest.approx(26.0)
    assert "jtol_4mhz_uipp" not in figures
    failed = [run(), run(ppm=-200, locked=False, stopped_s=120e-6)]
    assert model_bench.training_figures([failed], swept=False)["jtol_4mhz_uipp"] == 0.0


# TRAINING RESULT FILE

def write(tmp_path, content):
    path = tmp_path / "runs.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_read_runs_accepts_a_good_file(tmp_path):
    runs = [run(), run(ppm=-200, locked=False, stopped_s=2e-4)]
    assert model_bench.read_runs(write(tmp_path, {"runs": runs}), 2) == runs


@pytest.mark.parametrize("change", [
    lambda runs: runs[0].pop("fmax_hz"),
    lambda runs: runs[0].pop("lock_s"),
    lambda runs: runs[1].update(codes=[36, 64]),
    lambda runs: runs[1].update(codes=[36]),
    lambda runs: runs[0].update(locked="yes"),
    lambda runs: runs[0].update(stopped_s=math.nan),
    lambda runs: runs[0].update(lock_s=1.0),
    lambda runs: runs[0].pop("phase_ui"),
    lambda runs: runs[0].update(phase_ui=math.nan),
    lambda runs: runs.pop(),
])
def test_read_runs_refuses_a_garbled_run(tmp_path, change):
    runs = [run(), run(ppm=-200)]
    change(runs)
    with pytest.raises(ModelBenchError):
        model_bench.read_runs(write(tmp_path, {"runs": runs}), 2)


def test_read_runs_takes_a_pass_cut_short_by_a_failure(tmp_path):
    failed = [run(locked=False, stopped_s=1e-4)]
    assert model_bench.read_runs(write(tmp_path, {"runs": failed}), 2) == failed
    with pytest.raises(ModelBenchError):
        model_bench.read_runs(write(tmp_path, {"runs": [run()]}), 2)
    with pytest.raises(ModelBenchError):
        model_bench.read_runs(write(tmp_path, {"runs": []}), 2)


def test_read_runs_refuses_a_missing_or_broken_file(tmp_path):
    with pytest.raises(ModelBenchError):
        model_bench.read_runs(tmp_path / "absent.json", 2)
    with pytest.raises(ModelBenchError):
        model_bench.read_runs(write(tmp_path, '{"runs": [{"ppm": 200,'), 2)
    with pytest.raises(ModelBenchError):
        model_bench.read_runs(write(tmp_path, "[]"), 2)


# ASSUMPTIONS

def test_jitter_tolerance_keeps_the_specification_assumptions():
    assert model_bench.ASSUMED == {"noise_in_arms": 2.5e-6, "rj_ui": 0.01,
                                   "sampler_offset_v": 20e-3, "la_offset_v": 10e-3}


def test_both_noise_figures_are_printed():
    for name in ("noise_model_uarms", "decision_noise_model_uarms", "sensitivity_uapp",
                 "sensitivity_6ghz_uapp", "la_residual_model_mv"):
        assert name in model_bench.FIGURES


# EXIT OF THE BENCH

def test_a_reversed_proportional_sign_ends_the_run_without_figures(monkeypatch, capsys):
    def reversed_sign(argv):
        raise model_bench.blocks.ProportionalSignError("the phase detector moves the ring "
                                                       "against its decisions (up_a -12.8 MHz)")

    monkeypatch.setattr(model_bench, "main", reversed_sign)
    assert model_bench.run(["model.py", "model"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("model not trained: the phase detector moves the ring")
    figures = [line.split(" = ")[0] for line in out.splitlines() if " = " in line]
    assert figures == ["cpu_s"]


def test_any_other_failure_of_the_run_exits_non_zero(monkeypatch, capsys):
    def missing_step(argv):
        raise model_bench.blocks.BlocksError("no proportional step for up_a_hz")

    monkeypatch.setattr(model_bench, "main", missing_step)
    assert model_bench.run(["model.py", "model"]) == 1
    assert "no proportional step" in capsys.readouterr().err
