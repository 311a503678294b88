import os
import re
import subprocess
from pathlib import Path

import pytest

from orx8 import kitcells
from orx8.kitcells import DFF, INV, KitCellError

SMALL_LIBRARY = """\
* two cells and their parasitic nets
.subckt PM_CELLA%A vss 5 2
r1 5 2 1e-05 $w=1e-08
c1 2 vss 0.01f $X=0.1
+ $Y=0.2
.ends
.subckt CELLA VSS VDD A Y
M0 Y N_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.027
M1 Y N_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_CELLA%A vss A N_g PM_CELLA%A
.ends
.subckt CELLB VSS VDD A Y
r1 A Y 10
.ends
"""


@pytest.fixture(scope="module")
def library_text():
    return kitcells.library_path().read_text()


def subcircuit_names(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


# EXTRACTION

def test_small_library_extracts_cell_with_its_nets():
    text = kitcells.extract(SMALL_LIBRARY, ["CELLA"])
    assert subcircuit_names(text) == ["PM_CELLA%A", "CELLA"]
    assert "NM0 Y N_g VSS VSS nmos_rvt L=2e-08 nfin=2" in text
    assert "NM1 Y N_g VDD VDD pmos_rvt L=2e-08 nfin=2" in text
    assert "r1 5 2 0.001" in text
    assert "$" not in text
    assert "CELLB" not in text


def test_resistor_above_floor_is_kept():
    text = kitcells.extract(SMALL_LIBRARY, ["CELLB"])
    assert "r1 A Y 10" in text


def test_cell_names_ignore_case():
    assert kitcells.extract(SMALL_LIBRARY, ["cella"]) == kitcells.extract(SMALL_LIBRARY, ["CELLA"])


def test_kit_inverter_extracts_with_its_nets(library_text):
    text = kitcells.extract(library_text, [INV])
    assert subcircuit_names(text) == [f"PM_{INV}%A", f"PM_{INV}%Y", INV]
    devices = re.findall(r"^[A-Za-z]\S*", text, re.MULTILINE)
    assert [device for device in devices if device[0] in "mM"] == []
    assert sorted(device for device in devices if device[0] == "N") == ["NM0", "NM1"]
    assert not re.search(r"\bW=", text, re.IGNORECASE)


def test_kit_flop_brings_every_net_it_uses(library_text):
    text = kitcells.extract(library_text, [DFF, INV])
    names = set(subcircuit_names(text))
    used = set(re.findall(r"^x\S*\s.*\s(PM_\S+)$", text, re.MULTILINE))
    assert len(used) == 17
    assert used <= names
    assert {DFF, INV} <= names
    assert len(re.findall(r"^NM\d+ ", text, re.MULTILINE)) == 26
    assert not re.search(r"^M", text, re.MULTILINE)


def test_spice_numbers():
    assert kitcells.spice_number("1k") == pytest.approx(1e3)
    assert kitcells.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert kitcells.spice_number("1meg") == pytest.approx(1e6)
    assert kitcells.spice_number("1e-05") == pytest.approx(1e-5)
    with pytest.raises(KitCellError):
        kitcells.spice_number("ohm")


# BAD INPUT

def test_unknown_cell_raises(library_text):
    with pytest.raises(KitCellError, match="DFFHQNx9"):
        kitcells.extract(library_text, ["DFFHQNx9_ASAP7_75t_R"])


def test_no_cell_raises():
    with pytest.raises(KitCellError):
        kitcells.extract(SMALL_LIBRARY, [])


@pytest.mark.parametrize("garbled", [
    "",
    "* comments only\n",
    SMALL_LIBRARY.replace(".ends\n.subckt CELLB", ".subckt CELLB"),
    SMALL_LIBRARY + ".ends\n",
    SMALL_LIBRARY.rsplit(".ends", 1)[0],
    SMALL_LIBRARY.replace("PM_CELLA%A vss 5 2", "PM_CELLX%A vss 5 2"),
    SMALL_LIBRARY.replace(" nfin=2 $X", " $X"),
    SMALL_LIBRARY.replace("M1 Y N_g VDD VDD pmos_rvt", "M1 Y N_g VDD"),
    SMALL_LIBRARY.replace("r1 5 2 1e-05", "r1 5 2 short"),
    "+ continued\n" + SMALL_LIBRARY,
    SMALL_LIBRARY + SMALL_LIBRARY,
])
def test_garbled_library_raises(garbled):
    with pytest.raises(KitCellError):
        kitcells.extract(garbled, ["CELLA"])


def test_missing_library_raises(tmp_path):
    with pytest.raises(KitCellError):
        kitcells.write(tmp_path / "run", library=tmp_path / "absent.sp")


def test_missing_kit_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitCellError):
        kitcells.library_path()


@pytest.mark.parametrize("folder", [".", "analog", "benches/kit", "build"])
def test_write_refuses_source_folders(folder):
    with pytest.raises(KitCellError):
        kitcells.write(kitcells.REPOSITORY / folder)


def test_write_creates_run_file(tmp_path):
    library = tmp_path / "small.sp"
    library.write_text(SMALL_LIBRARY)
    path = kitcells.write(tmp_path / "run", ["CELLA"], library)
    assert path == (tmp_path / "run" / kitcells.OUTPUT_NAME).resolve()
    assert subcircuit_names(path.read_text()) == ["PM_CELLA%A", "CELLA"]


# FLOP IN NGSPICE

PERIOD = 400e-12
FIRST_RISE = 100e-12
BITS = [1, 0, 1, 1, 0]


def flop_deck(cells):
    """D holds each bit around a rising edge of CLK and the opposite bit around the falling edge."""
    vdd = 0.7
    points = ["0 0"]
    for index, bit in enumerate(BITS):
        rise = FIRST_RISE + index * PERIOD
        for start, level in ((rise - 60e-12, bit), (rise + 80e-12, 1 - bit)):
            points.append(f"{start:.4g} {points[-1].split()[1]}")
            points.append(f"{start + 15e-12:.4g} {level * vdd:g}")
    measures = []
    for index, bit in enumerate(BITS):
        rise = FIRST_RISE + index * PERIOD
        measures.append(f"meas tran qn_high_{index} find v(qn) at={rise + 150e-12:.4g}")
        measures.append(f"meas tran qn_low_{index} find v(qn) at={rise + 380e-12:.4g}")
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    return "\n".join([
        "kit flop capture",
        f".include {models}",
        ".temp 25",
        f".include {cells}",
        f"vsupply vddl 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {vdd} {FIRST_RISE - 7.5e-12:.4g} 15p 15p {PERIOD / 2 - 15e-12:.4g} {PERIOD:.4g})",
        "rclock clock_source clk 200",
        f"vdata data_source 0 pwl({' '.join(points)})",
        "rdata data_source d 200",
        f"xflop 0 vddl clk d qn {DFF}",
        f"xload 0 vddl qn load {INV}",
        f".tran 0.5p {FIRST_RISE + len(BITS) * PERIOD:.4g}",
        ".control",
        "run",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def test_kit_flop_captures_on_rising_edge(tmp_path):
    cells = kitcells.write(tmp_path, [DFF, INV])
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (tmp_path / "flop.sp").write_text(flop_deck(cells))
    run = subprocess.run(["ngspice", "-b", "flop.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "aborted" not in log and "failed" not in log, log
    values = dict(re.findall(r"^(qn_\w+)\s*=\s*(\S+)", log, re.MULTILINE))
    assert len(values) == 2 * len(BITS), log
    for index, bit in enumerate(BITS):
        for moment in ("high", "low"):
            level = float(values[f"qn_{moment}_{index}"])
            expected = 0.7 * (1 - bit)
            assert abs(level - expected) < 0.05, (index, moment, level)
