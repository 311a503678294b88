import shutil
from pathlib import Path

import pytest

from orx8 import common_mode

CASES = Path(__file__).resolve().parent / "cases"


def test_read_trip_point():
    log = "common_mode_v = 3.7920689828e-01\nsupply_v = 7.0000000000e-01\n"
    assert common_mode.read_trip_point(log) == pytest.approx(0.3792069)


@pytest.mark.parametrize("log", [
    "supply_v = 0.7\n",
    "common_mode_v = garbled\nsupply_v = 0.7\n",
    "common_mode_v = nan\nsupply_v = 0.7\n",
    "common_mode_v = 0.38\n",
    "common_mode_v = 0.75\nsupply_v = 0.7\n",
    "common_mode_v = 0\nsupply_v = 0.7\n",
])
def test_read_trip_point_rejects_missing_garbled_or_outside(log):
    with pytest.raises(common_mode.CommonModeError):
        common_mode.read_trip_point(log)


def test_replica_deck_reads_the_la_node(tmp_path):
    lines = common_mode.replica_deck(tmp_path / "deck.sp", "h.spice", "n.spice").read_text()
    assert "Xla inp inn outp outn vdd 0 la" in lines.splitlines()
    assert "let common_mode_v = v(xla.cmref)" in lines.splitlines()


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


@needs_ngspice
def test_divider_known_answer(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    found = common_mode.sampler_common_mode(header, CASES / "common_mode_divider.sp", tmp_path)
    assert found == pytest.approx(0.175, rel=1e-6)


@needs_ngspice
def test_la_without_a_replica_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(common_mode.CommonModeError):
        common_mode.sampler_common_mode(header, CASES / "common_mode_no_replica.sp", tmp_path)


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(common_mode.CommonModeError):
        common_mode.sampler_common_mode(header, tmp_path / "absent.sp", tmp_path)
