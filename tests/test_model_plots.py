import importlib.util
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import budget, params

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_margin = load("plot_margin")
plot_jtol = load("plot_jtol")


def v_bathtub(centre=0.05, slope=50.0, floor=-20.0):
    """log10 BER rising linearly from floor either side of centre, so each crossing is exact."""
    phases = np.linspace(-0.5, 0.5, 201)
    ber = 10 ** np.minimum(floor + slope * np.abs(phases - centre), -0.5)
    return budget.BerCurve(phases, ber, {})


# PHASE MARGIN

def test_phase_margin_of_a_known_bathtub():
    margin = plot_margin.phase_margin(v_bathtub())
    assert margin["left_ui"] == pytest.approx(-0.11, abs=1e-9)
    assert margin["right_ui"] == pytest.approx(0.21, abs=1e-9)
    assert margin["width_ui"] == pytest.approx(0.32, abs=1e-9)
    assert not margin["open_left"] and not margin["open_right"]
    assert plot_margin.phase_margin(v_bathtub(), 1e-15)["width_ui"] == pytest.approx(0.2, abs=1e-9)


def test_phase_margin_closed_and_open_ends():
    closed = plot_margin.phase_margin(v_bathtub(floor=-11.0))
    assert closed["width_ui"] == 0.0 and closed["left_ui"] is None
    wide = plot_margin.phase_margin(v_bathtub(centre=0.4, slope=20.0))
    assert wide["open_right"] and not wide["open_left"]
    assert wide["right_ui"] == 0.5
    assert wide["left_ui"] == pytest.approx(0.0, abs=1e-9)


def test_phase_margin_agrees_with_the_sampled_opening():
    loaded = params.load(ROOT / "tests" / "cases" / "model_params_tt.json")
    curve = budget.ber_curve(loaded, noise_in_arms=2.5e-6, random_ui=0.01, offset_v=0.03)
    margin = plot_margin.phase_margin(curve)
    step = curve.phases[1] - curve.phases[0]
    assert margin["width_ui"] == pytest.approx(curve.opening(), abs=2 * step)
    assert margin["left_ui"] < margin["best_ui"] < margin["right_ui"]


@pytest.mark.parametrize("phases, ber", [
    ([0.0, 0.1, 0.2], [1e-3, math.nan, 1e-3]),
    ([0.0, 0.2, 0.1], [1e-3, 1e-20, 1e-3]),
    ([0.0, 0.1, 0.2], [1e-3, 0.0, 1e-3]),
    ([0.0, 0.1, 0.2], [1e-3, 1e-20, 2.0]),
    ([0.0, 0.1, 0.2], [1e-3, 1e-20]),
    ([0.0, 0.1], [1e-3, 1e-20]),
])
def test_phase_margin_refuses_a_garbled_bathtub(phases, ber):
    with pytest.raises(ValueError):
        plot_margin.phase_margin(SimpleNamespace(phases=phases, ber=ber))


# AMPLITUDE SEARCH

def search(threshold, **settings):
    finder = plot_jtol.AmplitudeSearch(**settings)
    while (amplitude := finder.next()) is not None:
        finder.record(amplitude, amplitude <= threshold)
    return finder.result()


@pytest.mark.parametrize("hint", [None, 0.2, 0.73, 3.0])
def test_search_brackets_a_known_tolerance(hint):
    found = search(0.73, hint=hint)
    assert 0.73 / 1.05 <= found["uipp"] <= 0.73 < found["failed_uipp"] <= 0.73 * 1.05
    assert found["resolved"] and not found["at_limit"]
    assert len(found["trials"]) <= plot_jtol.TRIALS


def test_search_ends_at_the_top_and_at_nothing():
    top = search(50.0, hint=1.0)
    assert top["at_limit"] and top["uipp"] == plot_jtol.TOP_UIPP and top["resolved"]
    nothing = search(0.01)
    assert nothing["uipp"] == 0.0 and nothing["resolved"]
    assert nothing["trials"][-1]["uipp"] == plot_jtol.LOW_UIPP
    short = search(0.73, trials=3)
    assert len(short["trials"]) == 3 and not short["resolved"]
    with pytest.raises(ValueError):
        plot_jtol.AmplitudeSearch(low=1.0, top=0.5)


def test_sweep_of_a_first_order_loop():
    """A loop whose error is the jitter through a first-order high-pass, in a 0.5 UI bathtub."""
    phases = np.linspace(-0.5, 0.5, 10001)
    curve = budget.BerCurve(phases, np.where(np.abs(phases) <= 0.25, 1e-15, 1e-3), {})
    corner_hz = 6e6
    bits = np.arange(8000)

    def run(uipp, hz):
        ratio = hz / corner_hz
        error = uipp / 2 * ratio / math.sqrt(1 + ratio ** 2)
        return curve.estimate(error * np.sin(2 * np.pi * bits / 800)) <= 1e-12

    plan = plot_jtol.Sweep((64e6, 8e6, 2e6))
    while (step := plan.next()) is not None:
        plan.record(step[1], run(step[1], step[0]))
    points = plan.points
    assert plan.done
    for point in points:
        expected = 0.5 * math.sqrt(1 + (corner_hz / point["hz"]) ** 2)
        assert expected / 1.06 <= point["uipp"] <= expected
    assert [point["hz"] for point in points] == [64e6, 8e6, 2e6]
    assert points[1]["trials"][0]["uipp"] == points[0]["uipp"]
    with pytest.raises(ValueError):
        plot_jtol.Sweep((4e6, -1e6))


# SWEEP FILES AND SETTINGS

def finished(tmp_path, **changes):
    point = {"hz": 4e6, "uipp": 1.9, "failed_uipp": 2.0, "at_limit": False, "resolved": True,
             "trials": []}
    job = {"ppm": 200, "seed": 1, "noise_in_arms": 2.5e-6, "rj_ui": 0.01, "offset_v": 0.03,
           "record_s": 1e-6, "top_uipp": 10.0}
    result = {"corner": "tt", "trainings": [{"locked": True}], "complete": True, "job": job,
              "points": [point, {**point, "hz": 8e6, "uipp": 1.1}]}
    for key, value in changes.items():
        if key in point:
            point[key] = value
        else:
            result[key] = value
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(result))
    return path


def test_read_sweep_takes_a_finished_sweep(tmp_path):
    result = plot_jtol.read_sweep(finished(tmp_path), "tt")
    assert plot_jtol.at_frequency(result, 4e6) == (1.9, False)
    with pytest.raises(plot_jtol.SweepError):
        plot_jtol.at_frequency(result, 2e6)


@pytest.mark.parametrize("changes", [
    {"complete": False}, {"corner": "ss"}, {"trainings": [{"locked": False}]}, {"points": []},
    {"uipp": None}, {"uipp": math.nan}, {"hz": True}, {"hz": -4e6}, {"at_limit": "no"},
    {"job": {"ppm": 200}},
])
def test_read_sweep_refuses_a_garbled_or_unfinished_sweep(tmp_path, changes):
    with pytest.raises(plot_jtol.SweepError):
        plot_jtol.read_sweep(finished(tmp_path, **changes), "tt")


def test_read_sweep_refuses_a_missing_or_broken_file(tmp_path):
    with pytest.raises(plot_jtol.SweepError):
        plot_jtol.read_sweep(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"points": [')
    with pytest.raises(plot_jtol.SweepError):
        plot_jtol.read_sweep(broken)


def test_job_follows_the_model_bench_and_the_spec(tmp_path):
    bench = plot_jtol.model_bench()
    job = plot_jtol.make_job("ss", tmp_path, bench)
    assert job["ppm"] == 200 and job["seed"] == bench.SEED
    assert (job["noise_in_arms"], job["rj_ui"]) == (2.5e-6, 0.01)
    assert job["offset_v"] == pytest.approx(0.03)
    assert job["ber_limit"] == 1e-12 and bench.JITTER_HZ in job["frequencies_hz"]
    assert job["params"].endswith("model_params_ss.json")
    assert plot_jtol.spec_row()["min"] == 0.3
    empty = tmp_path / "limits.toml"
    empty.write_text('[[spec]]\nname = "sensitivity"\nmax = 30\n')
    with pytest.raises(plot_jtol.SweepError):
        plot_jtol.spec_row(path=empty)
