import math

import pytest

from orx8 import lane, spice

CORNERS = ("tt", "ss", "ff")


def loads(corner):
    """Net and capacitance in F of each logic load line."""
    found = {}
    for line in lane.logic_loads(corner).splitlines():
        name, net, ground, value = line.split()
        assert name == f"Clogic_{net}" and ground == "0" and value.endswith("f")
        assert net not in found
        found[net] = float(value[:-1]) * 1e-15
    return found


def test_typical_loads_are_the_liberty_pins():
    found = loads("tt")
    assert found["clk2g"] == pytest.approx(0.619928e-15)
    assert found["clk500"] == found["clk125"] == pytest.approx(0.474736e-15)
    assert all(found[net] == pytest.approx(0.558822e-15) for net in lane.DEMUX_OUTPUTS)
    # one inverter input, eight flop inputs and two flop clocks
    assert sum(found.values()) == pytest.approx(6.040024e-15, rel=1e-6)


def test_every_logic_input_is_loaded_once_and_by_nothing_else():
    nets = ["clk2g", *lane.DEMUX_OUTPUTS, "clk500", "clk125"]
    for corner in CORNERS:
        text = lane.logic_loads(corner)
        assert sorted(loads(corner)) == sorted(nets)
        assert all(line.startswith("C") for line in text.splitlines())
        assert all(net in lane.lane_instance("vdda").split() for net in nets)


def test_corners_take_their_own_library():
    typical, slow, fast = (loads(corner) for corner in CORNERS)
    for net in typical:
        assert slow[net] < typical[net] < fast[net]
    assert slow["dm_d0_even"] == pytest.approx(0.524726e-15)
    assert fast["clk125"] == pytest.approx(0.52201e-15)


@pytest.mark.parametrize("corner", ["", "TT", "nokit", None])
def test_corner_without_a_library_fails(corner):
    with pytest.raises(lane.LaneError, match="Liberty"):
        lane.logic_loads(corner)


def test_simulator_reads_the_loads_in_femtofarads(tmp_path):
    # 1 Mohm into the clk2g load: the step reaches 1 - 1/e at one time constant, 620 ps
    deck = tmp_path / "load.sp"
    deck.write_text("\n".join([
        "* clk2g load charged through 1 Mohm",
        "Vstep source 0 pwl(0 0 1p 1)",
        "Rdrive source clk2g 1meg",
        *(line for line in lane.logic_loads("tt").splitlines() if " clk2g " in line),
        ".control",
        "tran 1p 3n",
        f"meas tran rise_tau when v(clk2g)={1 - math.exp(-1):.6f} rise=1",
        ".endc",
        ".end",
        "",
    ]))
    log = spice.run(deck, tmp_path)
    assert spice.meas(log, "rise_tau") == pytest.approx(1e6 * 0.619928e-15, rel=0.02)
