import math
from pathlib import Path

import numpy as np
import pytest

from orx8.prbs import prbs7
from orx8.spice import run
from orx8.stimulus import photocurrent_pwl, pwl_instance
from orx8.waves import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(a)", "v(b)", "i(V1)"]


@pytest.fixture(scope="module")
def rc_waves(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rc")
    run(CASES / "measure_rc.sp", workdir, expect=["rc_waves.txt"])
    return read_wrdata(workdir / "rc_waves.txt", NAMES)


# NGSPICE FILE

def test_columns_and_time(rc_waves):
    assert set(rc_waves) == set(NAMES) | {"time"}
    assert rc_waves["time"][0] == 0
    assert rc_waves["time"][-1] == pytest.approx(5e-9, rel=1e-9)
    assert all(rc_waves[name].size == rc_waves["time"].size for name in NAMES)


def test_rc_charging_curve(rc_waves):
    time = rc_waves["time"]
    # the 10 ps ramp starting at 1 ns delays the exponential by 5 ps
    expected = 1 - math.exp(-(1.5e-9 - 1.005e-9) / 1e-9)
    assert np.interp(1.5e-9, time, rc_waves["v(b)"]) == pytest.approx(expected, rel=0.01)
    assert np.interp(1.5e-9, time, rc_waves["v(a)"]) == pytest.approx(1.0, rel=1e-9)


def test_source_current_sign(rc_waves):
    # a source that delivers current is reported negative
    index = np.searchsorted(rc_waves["time"], 1.5e-9)
    resistor_current = (rc_waves["v(a)"][index] - rc_waves["v(b)"][index]) / 1e3
    assert resistor_current > 1e-4
    assert rc_waves["i(V1)"][index] == pytest.approx(-resistor_current, rel=1e-6)


def test_names_ignore_case(tmp_path):
    path = tmp_path / "copy.txt"
    path.write_text(" time v(a) V(B)\n 0 0 0\n 1e-12 1 2\n")
    waves = read_wrdata(path, ["V(A)", "v(b)"])
    assert list(waves["V(A)"]) == [0, 1]
    assert list(waves["v(b)"]) == [0, 2]


def test_photocurrent_through_a_resistor(tmp_path):
    bits = prbs7(16)
    centres = photocurrent_pwl(bits, 125e-12, 100e-12, 42e-6, 50e-6, 20e-12, tmp_path / "photo.pwl")
    deck = tmp_path / "photo.sp"
    deck.write_text("photocurrent into 1 kohm\n"
                    + pwl_instance("Ipd", "0", "pad", tmp_path / "photo.pwl")
                    + "R1 pad 0 1k\n"
                    + ".tran 0.5p 2.2n\n"
                    + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
                    + "wrdata photo_waves.txt v(pad)\n.endc\n.end\n")
    run(deck, tmp_path, expect=["photo_waves.txt"])
    waves = read_wrdata(tmp_path / "photo_waves.txt", ["v(pad)"])
    expected = [1e3 * (42e-6 + 25e-6 if bit else 42e-6 - 25e-6) for bit in bits]
    assert np.allclose(np.interp(centres, waves["time"], waves["v(pad)"]), expected, rtol=1e-6, atol=0)
    assert np.interp(50e-12, waves["time"], waves["v(pad)"]) == pytest.approx(42e-3, rel=1e-6)


# BAD FILES

def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_missing_name_raises():
    with pytest.raises(ValueError, match="v\\(c\\)"):
        read_wrdata(CASES / "measure_wrdata_good.txt", ["v(a)", "v(c)"])


@pytest.mark.parametrize("name", [
    "measure_wrdata_short_line.txt",
    "measure_wrdata_text.txt",
    "measure_wrdata_repeated_time.txt",
    "measure_wrdata_nan.txt",
    "measure_wrdata_header_only.txt",
    "measure_wrdata_two_scales.txt",
    "measure_wrdata_no_header.txt",
])
def test_garbled_file_raises(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_good_case_file_reads():
    waves = read_wrdata(CASES / "measure_wrdata_good.txt", ["v(a)", "v(b)"])
    assert list(waves["v(b)"]) == [0, 1e-4, 1e-3]


def test_names_must_be_a_list():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "measure_wrdata_good.txt", "v(a)")
    with pytest.raises(ValueError):
        read_wrdata(CASES / "measure_wrdata_good.txt", [])
