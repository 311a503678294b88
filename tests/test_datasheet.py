import importlib.util
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"


def load():
    spec = importlib.util.spec_from_file_location("gen_datasheet", DOC / "gen_datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gen = load()


def write_run(folder, name, figures):
    lines = [",".join(gen.COLUMNS)]
    lines += [f"{row},tt,{value},,schematic" for row, value in figures.items()]
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def runs(tmp_path):
    write_run(tmp_path, "dco_tt", {"dco.f_max_ghz": 5.25, "dco.f_min_ghz": 3.0})
    write_run(tmp_path, "dco_wire2_tt", {"dco.f_max_ghz": 4.2, "dco.f_min_ghz": 3.3})
    write_run(tmp_path, "dco_ss", {"dco.f_max_ghz": 4.0})
    return gen.load_runs(tmp_path)


# WIRE CHANGE

def test_wire_change_is_double_against_single_in_percent(runs):
    assert gen.wire_change(runs, "dco", "dco.f_max_ghz", "tt") == pytest.approx(-20.0)
    assert gen.wire_change(runs, "dco", "dco.f_min_ghz", "tt") == pytest.approx(10.0)


def test_wire_change_without_both_runs_is_none(runs):
    assert gen.wire_change(runs, "dco", "dco.f_max_ghz", "ss") is None
    assert gen.wire_change(runs, "dco", "dco.fine_step_mhz", "tt") is None


def test_wire_table_names_missing_runs(runs):
    text = "\n".join(gen.wire_section(runs, lambda runs: []))
    assert "5.250" in text and "4.200" in text
    assert gen.NOT_RECORDED in text


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "dco_tt.csv").write_text("row,where,value\nx,tt,1\n")
    with pytest.raises(gen.RecordError):
        gen.load_runs(tmp_path)
    (tmp_path / "dco_tt.csv").write_text(",".join(gen.COLUMNS) + "\nx,tt,fast,,schematic\n")
    with pytest.raises(gen.RecordError):
        gen.load_runs(tmp_path)


# RECORDS

RUN_OUTPUT = """dco tt: f_min_ghz=2.45, f_max_ghz=6.49
dco tt wire_scale=2: f_min_ghz=2.46, f_max_ghz=5.38
row dco_low, met on the schematic: 2.45 GHz (at most 3.6) at tt
Not a sign-off. Schematic of dco_stage, dco_coarse; runs in build/runs/dco_tt/spec
"""
RUN_VALUES = """row,where,value,unit,netlist
dco_low,tt,2.45,GHz,schematic
dco_low_wire_x2,tt wire_scale=2,2.46,GHz,schematic
"""


def test_a_record_keeps_the_rows_of_its_own_wire_load(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    (tmp_path / "run.out").write_text(RUN_OUTPUT)
    (tmp_path / "values.csv").write_text(RUN_VALUES)
    gen.record(tmp_path / "run.out", tmp_path / "values.csv", records / "dco_tt.csv")
    gen.record(tmp_path / "run.out", tmp_path / "values.csv", records / "dco_wire2_tt.csv")
    runs = gen.load_runs(records)
    assert sorted(runs) == ["dco_tt", "dco_wire2_tt"]
    assert runs["dco_tt"].values == {"dco_low": 2.45, "dco.f_min_ghz": 2.45, "dco.f_max_ghz": 6.49}
    assert runs["dco_wire2_tt"].values == {"dco_low_wire_x2": 2.46, "dco.f_min_ghz": 2.46,
                                           "dco.f_max_ghz": 5.38}


STEP_OUTPUT = """dco tt max_step=1e-12: f_min_ghz=2.44, f_max_ghz=6.45
dco tt max_step=1e-12 wire_scale=2: f_min_ghz=2.47, f_max_ghz=5.35
Not a sign-off. Schematic of dco_stage, dco_coarse; runs in build/runs/dco_step1p_tt/spec
"""
STEP_VALUES = """row,where,value,unit,netlist
dco_low,tt max_step=1e-12,2.44,GHz,schematic
dco_low_wire_x2,tt max_step=1e-12 wire_scale=2,2.47,GHz,schematic
"""


def test_a_reference_step_record_keeps_its_own_rows(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    (tmp_path / "run.out").write_text(STEP_OUTPUT)
    (tmp_path / "values.csv").write_text(STEP_VALUES)
    gen.record(tmp_path / "run.out", tmp_path / "values.csv", records / "dco_step1p_tt.csv")
    gen.record(tmp_path / "run.out", tmp_path / "values.csv", records / "dco_wire2_step1p_tt.csv")
    runs = gen.load_runs(records)
    assert runs["dco_step1p_tt"].values == {"dco_low": 2.44, "dco.f_min_ghz": 2.44,
                                            "dco.f_max_ghz": 6.45}
    assert runs["dco_wire2_step1p_tt"].values == {"dco_low_wire_x2": 2.47, "dco.f_min_ghz": 2.47,
                                                  "dco.f_max_ghz": 5.35}


def test_a_plain_record_from_a_reference_step_run_fails(tmp_path):
    (tmp_path / "run.out").write_text(STEP_OUTPUT)
    (tmp_path / "values.csv").write_text(STEP_VALUES)
    with pytest.raises(gen.RecordError):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "dco_tt.csv")


def test_a_record_from_another_run_fails(tmp_path):
    (tmp_path / "run.out").write_text(RUN_OUTPUT.replace("dco tt:", "dco ss:"))
    (tmp_path / "values.csv").write_text(RUN_VALUES)
    with pytest.raises(gen.RecordError):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "dco_tt.csv")
    (tmp_path / "run.out").write_text("nothing printed\n")
    with pytest.raises(gen.RecordError):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "dco_wire2_tt.csv")


# README TABLE

LIMITS = """
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 20
unit = "dB"
corners = ["tt", "ss"]
about = "transistors: gain at 100 MHz, loaded by the next stage"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 5
unit = "mV"
corners = ["tt"]

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
"""
OWN_ROWS = """
[[spec]]
name = "gain_wire_x2"
figure = "amp.gain_db"
min = 20
unit = "dB"
corners = ["tt"]
at = { wire_scale = 2 }

[[spec]]
name = "settled"
figure = "amp.unsettled"
max = 0
unit = "samples"
"""


def write_config(folder):
    (folder / "chip.limits.toml").write_text(LIMITS)
    config = folder / "chip.toml"
    config.write_text(f'include = "{folder / "chip.limits.toml"}"\n' + OWN_ROWS)
    return config


def write_record(folder, name, rows):
    lines = [",".join(gen.COLUMNS)]
    lines += [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in rows]
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def table_rows(tmp_path, records, pending=None):
    config = write_config(tmp_path)
    folder = tmp_path / "runs"
    folder.mkdir(exist_ok=True)
    for name, rows in records.items():
        write_record(folder, name, rows)
    lines = gen.readme_rows(config, gen.load_runs(folder), pending or {})
    return {(line[0], line[2]): line for line in lines}


def test_a_row_at_two_corners_takes_each_from_its_own_record(tmp_path):
    rows = table_rows(tmp_path, {"amp_tt": [("gain", "tt", 25.0, "dB")],
                                 "amp_ss": [("gain", "ss", 21.5, "dB")]})
    assert rows["gain", "tt"][3:] == ["25 dB", "at least 20 dB", "met", "`amp_tt`", "schematic",
                                      "25 %"]
    assert rows["gain", "ss"][3:] == ["21.50 dB", "at least 20 dB", "met", "`amp_ss`",
                                      "schematic", "7.50 %"]
    assert ("gain", "ff") not in rows
    assert rows["gain", "tt"][1] == "Gain at 100 MHz, loaded by the next stage"


def test_a_row_without_corners_stands_at_every_corner(tmp_path):
    rows = table_rows(tmp_path, {"amp_ss": [("settled", "ss", 0, "samples")]})
    assert [rows["settled", corner][5] for corner in gen.CORNERS] == ["not run", "met", "not run"]


@pytest.mark.parametrize("row, value, verdict", [("gain", 20, "met"), ("gain", 19.9, "unmet"),
                                                 ("offset", 5, "met"), ("offset", 5.1, "unmet")])
def test_min_and_max_rows_are_judged_both_ways(tmp_path, row, value, verdict):
    rows = table_rows(tmp_path, {"amp_tt": [(row, "tt", value, "")]})
    assert rows[row, "tt"][5] == verdict


def test_a_row_at_doubled_wire_loads_takes_only_its_own_condition(tmp_path):
    rows = table_rows(tmp_path, {"amp_tt": [("gain_wire_x2", "tt", 30, "dB")]})
    assert rows["gain_wire_x2", "tt, wire_scale=2"][3:6] == ["not run", "at least 20 dB (own row)",
                                                             "not run"]
    rows = table_rows(tmp_path, {"amp_wire2_tt": [("gain_wire_x2", "tt wire_scale=2.0", 30, "dB")]})
    assert rows["gain_wire_x2", "tt, wire_scale=2"][5:7] == ["met", "`amp_wire2_tt`"]


def test_a_missing_record_is_not_run_with_its_pending_reason(tmp_path):
    pending = {"chip:spec:slack": "the flow is not built", "chip:spec:off*": "offset trim to come"}
    rows = table_rows(tmp_path, {"amp_tt": [("gain", "tt", 25, "dB")]}, pending)
    assert rows["slack", "tt"][3:] == ["not run (the flow is not built)", "at least 0 ns", "open",
                                       "", "routed logic", ""]
    assert rows["offset", "tt"][5] == "open"
    assert rows["gain", "ss"][3] == "not run" and rows["gain", "ss"][5] == "not run"


def test_an_unmet_row_on_the_pending_list_is_open(tmp_path):
    rows = table_rows(tmp_path, {"amp_tt": [("offset", "tt", 9, "mV")]},
                      {"chip:spec:offset": "offset trim to come"})
    assert rows["offset", "tt"][3] == "9 mV" and rows["offset", "tt"][5] == "open"


@pytest.mark.parametrize("text", ["row,where,value\ngain,tt,25\n",
                                  ",".join(gen.COLUMNS) + "\ngain,tt,high,dB,schematic\n",
                                  ",".join(gen.COLUMNS) + "\ngain,tt,25,dB\n",
                                  ",".join(gen.COLUMNS) + "\ngain,tt wire_scale,25,dB,schematic\n"])
def test_a_garbled_record_fails_the_table(tmp_path, text):
    write_config(tmp_path)
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "amp_tt.csv").write_text(text)
    (tmp_path / "README.md").write_text("<!-- rows begin -->\n<!-- rows end -->\n")
    with pytest.raises(gen.RecordError):
        gen.readme(tmp_path / "chip.toml", tmp_path / "runs", tmp_path / "pending",
                   tmp_path / "README.md")


def test_two_records_of_one_row_and_condition_fail(tmp_path):
    with pytest.raises(gen.RecordError):
        table_rows(tmp_path, {"amp_tt": [("gain", "tt", 25, "dB")],
                              "amp2_tt": [("gain", "tt", 26, "dB")]})


def test_the_table_goes_between_the_markers_only(tmp_path):
    write_config(tmp_path)
    (tmp_path / "runs").mkdir()
    write_record(tmp_path / "runs", "amp_tt", [("gain", "tt", 25, "dB")])
    readme = tmp_path / "README.md"
    readme.write_text("## Results\n\nBefore.\n\n<!-- rows begin -->\nold\n<!-- rows end -->\n\n"
                      "After.\n")
    gen.readme(tmp_path / "chip.toml", tmp_path / "runs", tmp_path / "pending", readme)
    text = readme.read_text()
    assert text.startswith("## Results\n\nBefore.\n\n<!-- rows begin -->\n")
    assert text.endswith("<!-- rows end -->\n\nAfter.\n")
    assert "old" not in text and "| gain | Gain at 100 MHz" in text
    readme.write_text("no markers\n")
    with pytest.raises(gen.RecordError):
        gen.readme(tmp_path / "chip.toml", tmp_path / "runs", tmp_path / "pending", readme)


def test_the_readme_table_is_current(tmp_path, monkeypatch):
    root = DOC.parent
    monkeypatch.chdir(root)
    readme = tmp_path / "README.md"
    readme.write_text((root / "README.md").read_text())
    gen.readme("signoff/orx8.toml", "doc/runs", "signoff/pending", readme)
    assert readme.read_text() == (root / "README.md").read_text(), "run make readme-table"


# TIME STEP PAIRS

def test_tolerances_catch_a_factor_of_two_either_way():
    assert gen.within(gen.WITHIN_1_PERCENT, 100.9, 100.0)
    assert not gen.within(gen.WITHIN_1_PERCENT, 101.1, 100.0)
    assert not gen.within(gen.WITHIN_1_PERCENT, 98.9, 100.0)
    assert gen.within(gen.HALF_MHZ_IN_GHZ, 4.0004, 4.0)
    assert not gen.within(gen.HALF_MHZ_IN_GHZ, 4.0, 4.0006)
    assert not gen.within(gen.SAME, 1, 0) and gen.within(gen.SAME, 0, 0)
    assert gen.within(gen.SHOWN, 2, 1) is None


def test_step_rows_pair_each_corner_and_judge_the_worst(tmp_path):
    for corner, own, base in (("tt", 100.5, 100.0), ("ss", 90.0, 92.0), ("ff", 80.0, 80.0)):
        write_run(tmp_path, f"lane_{corner}", {"lane.eye_mv": own})
        write_run(tmp_path, f"lane_step1p_{corner}", {"lane.eye_mv": base})
    runs = gen.load_runs(tmp_path)
    rows, used = gen.step_rows(runs, "lane", [("lane.eye_mv", gen.WITHIN_1_PERCENT)])
    assert rows == [["eye_mv", "1 %", "100.5, 100", "90, 92", "80, 80", "misses"]]
    assert len(used) == 6
    write_run(tmp_path, "lane_ss", {"lane.eye_mv": 92.5})
    rows, _ = gen.step_rows(gen.load_runs(tmp_path), "lane", [("lane.eye_mv", gen.WITHIN_1_PERCENT)])
    assert rows[0][-1] == "holds"


def test_step_rows_without_a_reference_say_so(tmp_path):
    write_run(tmp_path, "lane_tt", {"lane.eye_mv": 100.0})
    rows, _ = gen.step_rows(gen.load_runs(tmp_path), "lane", [("lane.eye_mv", gen.SAME)])
    assert rows[0][2] == gen.NOT_RECORDED and rows[0][-1] == gen.NOT_RECORDED


# LONG FIGURE LISTS

CUT_OUTPUT = """lane tt: errors=0, eye_mv=1150.6 and 2 more
Not a sign-off. Schematic of tia, s2d; runs in build/runs/lane_tt/spec
"""
CUT_VALUES = """row,where,value,unit,netlist
prbs7,tt,0.0,errors,schematic
"""


def write_cut_run(tmp_path, log):
    (tmp_path / "run.out").write_text(CUT_OUTPUT)
    (tmp_path / "values.csv").write_text(CUT_VALUES)
    folder = tmp_path / "lane" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)


def test_a_cut_figure_line_takes_the_bench_log(tmp_path):
    write_cut_run(tmp_path, "lane: main run done\nerrors = 0\neye_mv = 1150.62\n"
                            "cpu_s = 510.052\nmax_step_ps = 1.5\n")
    gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "lane_tt.csv")
    values = gen.load_runs(tmp_path)["lane_tt"].values
    assert values["lane.eye_mv"] == 1150.62 and values["lane.max_step_ps"] == 1.5
    assert values["lane.cpu_s"] == 510.052 and values["prbs7"] == 0


def test_a_cut_line_with_another_runs_log_fails(tmp_path):
    write_cut_run(tmp_path, "errors = 0\neye_mv = 987.5\ncpu_s = 1\nmax_step_ps = 1\n")
    with pytest.raises(gen.RecordError, match="not the printed run"):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "lane_tt.csv")


def test_a_cut_line_with_a_short_log_fails(tmp_path):
    write_cut_run(tmp_path, "errors = 0\neye_mv = 1150.62\ncpu_s = 1\n")
    with pytest.raises(gen.RecordError, match="its log holds 3"):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "lane_tt.csv")
    (tmp_path / "lane" / "tt" / "command.log").unlink()
    with pytest.raises(gen.RecordError, match="no bench log"):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "lane_tt.csv")


def test_a_record_without_the_rows_present_figure_does_not_judge_it(tmp_path):
    rows = table_rows(tmp_path, {"amp_tt": [("offset", "tt", 1, "mV"),
                                            ("amp.offset_mv", "tt", 1, "")],
                                 "amp_ss": [("gain", "ss", 25, "dB"), ("amp.gain_v", "ss", 18, "")]})
    assert rows["offset", "tt"][5] == "met"
    assert rows["gain", "ss"][3:6] == ["not run (`amp_ss` predates amp.gain_db)",
                                       "at least 20 dB", "not run"]


# CORNERS AND CROSSINGS

def test_crossing_table_takes_each_column_from_its_own_record(tmp_path):
    write_run(tmp_path, "frontend_tt", {"frontend.bw_ghz": 7.5})
    write_run(tmp_path, "frontend_ss", {"frontend.bw_ghz": 5.5})
    (tmp_path / "crossed").mkdir()
    write_run(tmp_path / "crossed", "frontend_ss_cold", {"frontend.bw_ghz": 6.5})
    runs = gen.load_runs(tmp_path)
    crossed = gen.crossed_runs(tmp_path)
    assert sorted(crossed) == ["crossed/frontend_ss_cold"]
    text = "\n".join(gen.crossing_table(runs, crossed, [("BW", "frontend", "frontend.bw_ghz")],
                                        [], "T"))
    row = next(line for line in text.splitlines() if line.startswith("BW"))
    cells = row.split("  ")
    assert [cell.strip() for cell in cells if cell.strip()][:5] == ["BW", "7.50", "5.50",
                                                                   gen.NOT_RECORDED, "6.50"]
    assert row.count(gen.NOT_RECORDED) == 4
    assert "``crossed/frontend_ss_cold``" in text


def test_a_garbled_crossed_record_fails(tmp_path):
    (tmp_path / "crossed").mkdir()
    (tmp_path / "crossed" / "frontend_ss_cold.csv").write_text("row,where\nbw,ss\n")
    with pytest.raises(gen.RecordError):
        gen.crossed_runs(tmp_path)


@pytest.mark.parametrize("row, value, margin", [("gain", 25, "25 %"), ("gain", 19, "-5 %"),
                                                ("offset", 4, "20 %"), ("offset", 6, "-20 %"),
                                                ("settled", 0, "")])
def test_the_margin_is_taken_in_the_passing_direction(tmp_path, row, value, margin):
    rows = table_rows(tmp_path, {"amp_tt": [(row, "tt", value, "")]})
    assert rows[row, "tt"][8] == margin


def test_a_window_takes_the_margin_of_its_nearer_side():
    window = {"min": 8, "max": 16}
    assert gen.margin_text(window, 14) == "12.5 %"
    assert gen.margin_text(window, 9) == "12.5 %"
    assert gen.margin_text(window, 15) == "6.25 %"
    assert gen.margin_text(window, 10) == "25 %"
