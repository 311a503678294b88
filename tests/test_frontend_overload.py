import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


overload = load("frontend_overload", "benches/frontend_overload.py")
plot_range = load("plot_range", "doc/plot_range.py")

LINE = ("frontend_overload tt: overload_eye_mv=1151.1, overload_eye_ui=0.98541, light_scale=3, "
        "latency_ps=53.5, cpu_s=39.8\n")


# LIGHT SCALE

def test_light_scale_defaults_to_ten_times_the_bench():
    assert overload.light_scale(None) == 10.0
    assert overload.light_scale("") == 10.0


def test_light_scale_reads_a_multiple():
    assert overload.light_scale("2.5") == 2.5
    assert overload.light_scale("1") == 1.0


@pytest.mark.parametrize("text", ["abc", "0", "-1", "30", "nan"])
def test_light_scale_rejects_a_bad_value(text):
    with pytest.raises(overload.FrontEndLinearError):
        overload.light_scale(text)


# RANGE SWEEP RECORD

def test_range_run_reads_its_figures():
    values = plot_range.read_run("other line\n" + LINE, 3)
    assert values == {"overload_eye_mv": 1151.1, "overload_eye_ui": 0.98541}


def test_range_run_at_another_scale_fails():
    with pytest.raises(plot_range.RangeError):
        plot_range.read_run(LINE, 4)


def test_range_run_without_a_figure_fails():
    with pytest.raises(plot_range.RangeError):
        plot_range.read_run(LINE.replace("overload_eye_ui=0.98541, ", ""), 3)


def test_range_run_without_its_line_fails():
    with pytest.raises(plot_range.RangeError):
        plot_range.read_run("frontend_overload ss: overload_eye_mv=1\n", 3)


def test_model_sensitivity_is_read_from_the_record(tmp_path):
    record = tmp_path / "model_tt.csv"
    record.write_text("row,where,value,unit,netlist\nsensitivity,tt,17.4,uA pp,schematic\n"
                      "model.sensitivity_uapp,tt,17.374,,schematic\n")
    assert plot_range.model_sensitivity(record) == pytest.approx(17.374)
    record.write_text("row,where,value,unit,netlist\nsensitivity,tt,17.4,uA pp,schematic\n")
    with pytest.raises(plot_range.RangeError):
        plot_range.model_sensitivity(record)
