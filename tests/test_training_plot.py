import importlib.util
import json
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"


def load():
    spec = importlib.util.spec_from_file_location("plot_training", DOC / "plot_training.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_training = load()
TraceError = plot_training.TraceError

HEADER = "time_us,state,coarse,fine,prop_en,locked,dco_hz,error_ppm,data_ppm"
ROWS = """0.0,0,63,32,0,0,2481971621,-379507.1,200.0
2.659243,0,27,32,0,0,4127619240,31904.8,200.0
2.946169,0,29,32,0,0,4003594490,898.6,200.0
3.520186,1,29,32,0,0,4003594490,898.6,200.0
11.842888,1,29,34,0,0,3999434376,-141.4,200.0
18.113405,2,29,34,1,0,3999434376,-141.4,200.0
20.177213,3,29,33,1,1,4001513352,378.3,200.0
21.177213,3,29,34,1,1,3999434376,-141.4,200.0
24.177213,3,29,34,1,1,3999434376,-141.4,200.0
"""


def write(folder, text, name="trace.csv"):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def trace(tmp_path):
    return write(tmp_path, HEADER + "\n" + ROWS)


# READING A TRACE

def test_known_trace(trace):
    rows = plot_training.read_trace(trace)
    assert len(rows) == 9
    assert rows[0]["state"] == 0 and rows[0]["coarse"] == 63
    summary = plot_training.summarise(rows)
    assert summary["entries"] == {"COARSE": 0.0, "FINE": 3.520186, "TRACK": 18.113405,
                                  "LOCKED": 20.177213}
    assert summary["lock_us"] == 20.177213
    assert summary["lock_codes"] == (29, 33)
    assert summary["held_codes"] == (29, 34)
    assert summary["fine_range"] == (33, 34)
    assert summary["held_us"] == pytest.approx(4.0)
    assert summary["mean_ppm"] == pytest.approx((378.3 - 3 * 141.4) / 4)


def test_missing_trace(tmp_path):
    with pytest.raises(TraceError, match="no trace file"):
        plot_training.read_trace(tmp_path / "trace.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("time_us,state,coarse\n0,0,63\n", "header"),
    (HEADER + "\n", "fewer than two rows"),
    (HEADER + "\n0.0,0,63,32,0,0,2481971621,-379507.1\n", "fields"),
    (HEADER + "\n0.0,0,63,32,0,0,2481971621,-379507.1,200.0,1\n", "fields"),
    (HEADER + "\n0.0,COARSE,63,32,0,0,2481971621,-379507.1,200.0\n", "not a number"),
    (HEADER + "\n0.0,0,63,32,0,0,nan,-379507.1,200.0\n", "not finite"),
    (HEADER + "\n0.0,0,63.5,32,0,0,2481971621,-379507.1,200.0\n", "whole number"),
    (HEADER + "\n0.0,0,64,32,0,0,2481971621,-379507.1,200.0\n", "out of range"),
    (HEADER + "\n0.0,7,63,32,0,0,2481971621,-379507.1,200.0\n", "out of range"),
    (HEADER + "\n0.0,0,63,32,0,2,2481971621,-379507.1,200.0\n", "out of range"),
    (HEADER + "\n1.0,0,63,32,0,0,2481971621,-379507.1,200.0\n"
     "1.0,0,59,32,0,0,2608664408,-347833.9,200.0\n", "does not increase"),
    (HEADER + "\n" + ROWS[:200], "fields"),
])
def test_garbled_trace(tmp_path, text, message):
    with pytest.raises(TraceError, match=message):
        plot_training.read_trace(write(tmp_path, text))


def test_trace_never_locked(tmp_path):
    lines = [line for line in ROWS.splitlines() if line.split(",")[1] != "3"]
    rows = plot_training.read_trace(write(tmp_path, HEADER + "\n" + "\n".join(lines) + "\n"))
    with pytest.raises(TraceError, match="never reaches LOCKED"):
        plot_training.summarise(rows)


def test_trace_leaves_locked(tmp_path):
    text = HEADER + "\n" + ROWS + "25.0,0,63,32,0,0,2481971621,-379507.1,200.0\n"
    rows = plot_training.read_trace(write(tmp_path, text))
    with pytest.raises(TraceError, match="leaves LOCKED"):
        plot_training.summarise(rows)


# AGREEMENT WITH THE BENCH

def test_bench_figures_agree(trace):
    summary = plot_training.summarise(plot_training.read_trace(trace))
    plot_training.check_against_bench(summary, {"lock_us": 20.178, "coarse": 29, "fine": 33}, "case")


@pytest.mark.parametrize("figures, message", [
    ({"lock_us": 20.4, "coarse": 29, "fine": 33}, "lock at"),
    ({"lock_us": 20.178, "coarse": 29, "fine": 34}, "codes"),
])
def test_bench_figures_disagree(trace, figures, message):
    summary = plot_training.summarise(plot_training.read_trace(trace))
    with pytest.raises(TraceError, match=message):
        plot_training.check_against_bench(summary, figures, "case")


def test_parameter_source_in_one_phrase():
    sets = {corner: f"tb/write_params.py, from: signoff sim signoff/orx8.toml blocks --corner {corner} "
                    f"--out build/params/{corner}" for corner in ("tt", "ss", "ff")}
    assert plot_training.parameter_source(sets) == (
        "tb/write_params.py from signoff sim signoff/orx8.toml blocks --corner C "
        "--out build/params/C at each corner C")
    sets["ff"] = "by hand"
    assert plot_training.parameter_source(sets).endswith("ff: by hand")


# PLOT

def test_plot_from_a_run_folder(tmp_path, trace):
    run = tmp_path / "run"
    figures = {}
    for corner in plot_training.CORNERS:
        case = plot_training.case_name(corner)
        path = plot_training.trace_path(run, case)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(trace.read_text())
        figures[case] = {"lock_us": 20.178, "coarse": 29, "fine": 33}
    meta = {"run": "build/training", "command": "python3 doc/plot_training.py --run build/training",
            "commit": "0000000", "cpu_s": 20.0, "figures": figures,
            "parameter_sets": {corner: "by hand" for corner in plot_training.CORNERS}}
    (run / "run.json").write_text(json.dumps(meta))
    output = tmp_path / "trace.png"
    plot_training.main(["--run", str(run), "--plot-only", "--output", str(output)])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 80_000


def test_plot_without_run_record(tmp_path):
    with pytest.raises(SystemExit, match="no run record"):
        plot_training.main(["--run", str(tmp_path), "--plot-only", "--output", str(tmp_path / "a.png")])
