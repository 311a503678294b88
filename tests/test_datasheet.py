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


def test_a_record_from_another_run_fails(tmp_path):
    (tmp_path / "run.out").write_text(RUN_OUTPUT.replace("dco tt:", "dco ss:"))
    (tmp_path / "values.csv").write_text(RUN_VALUES)
    with pytest.raises(gen.RecordError):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "dco_tt.csv")
    (tmp_path / "run.out").write_text("nothing printed\n")
    with pytest.raises(gen.RecordError):
        gen.record(tmp_path / "run.out", tmp_path / "values.csv", tmp_path / "dco_wire2_tt.csv")
