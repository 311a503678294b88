from pathlib import Path

import numpy as np
import pytest

from orx8.stimulus import photocurrent_pwl, pwl_instance

UNIT_INTERVAL = 125e-12
T_START = 200e-12
I_MEAN = 42e-6
I_PP = 50e-6
T_20_80 = 30e-12
BITS = [1, 1, 0, 1, 0, 0, 0, 1]
CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, bits=BITS, **changes):
    arguments = dict(bits=bits, unit_interval=UNIT_INTERVAL, t_start=T_START, i_mean=I_MEAN,
                     i_pp=I_PP, t_20_80=T_20_80, path=tmp_path / "photo.pwl")
    arguments.update(changes)
    centres = photocurrent_pwl(**arguments)
    table = np.loadtxt(arguments["path"])
    return centres, table[:, 0], table[:, 1]


def level_crossing(time, current, level, after):
    index = np.flatnonzero((time[:-1] >= after) & ((current[:-1] - level) * (current[1:] - level) < 0))[0]
    fraction = (level - current[index]) / (current[index + 1] - current[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# LEVELS AND TIMING

def test_bit_centre_times(tmp_path):
    centres, _, _ = write(tmp_path)
    expected = T_START + (np.arange(len(BITS)) + 0.5) * UNIT_INTERVAL
    assert np.allclose(centres, expected, rtol=0, atol=1e-18)


def test_levels_at_bit_centres(tmp_path):
    centres, time, current = write(tmp_path)
    values = np.interp(centres, time, current)
    expected = [I_MEAN + I_PP / 2 if bit else I_MEAN - I_PP / 2 for bit in BITS]
    assert np.allclose(values, expected, rtol=0, atol=1e-12)


def test_mean_before_start(tmp_path):
    _, time, current = write(tmp_path)
    before = np.linspace(0, T_START, 50)
    assert np.allclose(np.interp(before, time, current), I_MEAN, rtol=0, atol=1e-12)
    assert np.interp(T_START + 5e-12, time, current) > I_MEAN


def test_falling_edge_20_80_centred_on_boundary(tmp_path):
    _, time, current = write(tmp_path)
    boundary = T_START + 2 * UNIT_INTERVAL
    low = I_MEAN - I_PP / 2
    t80 = level_crossing(time, current, low + 0.8 * I_PP, boundary - UNIT_INTERVAL / 2)
    t20 = level_crossing(time, current, low + 0.2 * I_PP, boundary - UNIT_INTERVAL / 2)
    assert t20 - t80 == pytest.approx(T_20_80, rel=1e-6)
    assert (t20 + t80) / 2 == pytest.approx(boundary, rel=1e-9)


def test_rising_edge_20_80_centred_on_boundary(tmp_path):
    _, time, current = write(tmp_path)
    boundary = T_START + 3 * UNIT_INTERVAL
    low = I_MEAN - I_PP / 2
    t20 = level_crossing(time, current, low + 0.2 * I_PP, boundary - UNIT_INTERVAL / 2)
    t80 = level_crossing(time, current, low + 0.8 * I_PP, boundary - UNIT_INTERVAL / 2)
    assert t80 - t20 == pytest.approx(T_20_80, rel=1e-6)
    assert (t20 + t80) / 2 == pytest.approx(boundary, rel=1e-9)


def test_last_level_held_to_stop(tmp_path):
    t_stop = T_START + 20 * UNIT_INTERVAL
    _, time, current = write(tmp_path, t_stop=t_stop)
    assert time[-1] == pytest.approx(t_stop, rel=1e-12)
    assert current[-1] == pytest.approx(I_MEAN + I_PP / 2, rel=1e-9)


def test_times_strictly_increase(tmp_path):
    _, time, _ = write(tmp_path, bits=[0, 1] * 20, t_start=0.0)
    assert np.all(np.diff(time) > 0)


# BAD INPUT

@pytest.mark.parametrize("changes", [
    dict(bits=[]),
    dict(bits=[0, 2, 1]),
    dict(unit_interval=0.0),
    dict(unit_interval=float("nan")),
    dict(t_20_80=-1e-12),
    dict(t_20_80=80e-12),  # 0-100 % edge longer than a UI
    dict(i_pp=0.0),
    dict(i_mean=float("inf")),
    dict(t_start=-1e-12),
    dict(t_stop=T_START + 3 * UNIT_INTERVAL),  # ends inside the bits
])
def test_bad_arguments_raise(tmp_path, changes):
    with pytest.raises(ValueError):
        write(tmp_path, **changes)


# SOURCE INSTANCE

def test_instance_carries_every_point(tmp_path):
    write(tmp_path)
    text = pwl_instance("Ipd", "vdda", "pad", tmp_path / "photo.pwl")
    lines = text.splitlines()
    assert lines[0] == "Ipd vdda pad pwl("
    assert lines[-1] == "+ )"
    table = np.loadtxt(tmp_path / "photo.pwl")
    points = np.array([[float(field) for field in line[1:].split()] for line in lines[1:-1]])
    assert np.array_equal(points, table)


@pytest.mark.parametrize("name", ["measure_pwl_short_line.txt", "measure_pwl_backwards.txt",
                                  "measure_pwl_text.txt"])
def test_instance_rejects_garbled_table(name):
    with pytest.raises(ValueError):
        pwl_instance("Ipd", "vdda", "pad", CASES / name)


def test_instance_rejects_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        pwl_instance("Ipd", "vdda", "pad", tmp_path / "absent.pwl")


def test_instance_name_must_be_a_current_source(tmp_path):
    write(tmp_path)
    with pytest.raises(ValueError):
        pwl_instance("Vpd", "vdda", "pad", tmp_path / "photo.pwl")
