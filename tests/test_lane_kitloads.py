import re

import numpy as np
import pytest

from orx8 import kitcells, lane, spice, waves

CELL = """
.subckt PM_CELL%A vss 5 2 3
c1 1 vss 1f
c2 3 vss 2f
r1 5 1 1.5
r2 1 2 2.0
r3 3 4 1.0
c3 4 vss 0.5f
.ends
.subckt CELL VSS VDD A Y
NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_CELL%A vss A N_M0_g N_M1_g PM_CELL%A
cc_1 N_M0_g Y 0.1f
.ends
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            found[tuple(sorted(fields[1:3]))] = float(fields[3])
    return found


def test_resistors_join_the_nodes_they_connect():
    text = lane.capacitance_only(CELL, ["CELL"])
    devices = [line.split() for line in text.splitlines() if line.startswith("NM")]
    assert devices[0][1:5] == ["y", "a", "vss", "vss"]
    assert devices[1][1:5] == ["y", "n_m1_g", "vdd", "vdd"]
    assert capacitors(text) == pytest.approx({("a", "vss"): 1e-15, ("n_m1_g", "vss"): 2.5e-15,
                                              ("a", "y"): 0.1e-15})


def test_ports_keep_their_names():
    text = lane.capacitance_only(CELL, ["CELL"])
    assert text.splitlines()[0] == ".subckt CELL VSS VDD A Y"
    assert text.rstrip().endswith(".ends CELL")


def test_resistor_between_ports_raises():
    shorted = CELL.replace("r3 3 4 1.0", "r3 3 5 1.0").replace(
        "x_PM_CELL%A vss A N_M0_g N_M1_g", "x_PM_CELL%A vss A N_M0_g Y")
    with pytest.raises(lane.LaneError):
        lane.capacitance_only(shorted, ["CELL"])


@pytest.mark.parametrize("broken", [
    CELL.replace(".ends\n.subckt CELL", ".subckt CELL"),            # net without .ends
    CELL.replace("x_PM_CELL%A vss A N_M0_g N_M1_g", "x_PM_CELL%A vss A N_M0_g"),  # node missing
    CELL.replace("c3 4 vss 0.5f", "c3 6 vss 0.5f"),                 # node that reaches no port
    CELL.replace("cc_1 N_M0_g Y 0.1f", "cc_1 N_M0_g Y tenf"),       # garbled value
    CELL.replace("cc_1 N_M0_g Y 0.1f", "L1 N_M0_g Y 1n"),           # element a cell cannot hold
])
def test_garbled_netlist_raises(broken):
    with pytest.raises(lane.LaneError):
        lane.capacitance_only(broken, ["CELL"])


def test_unknown_cell_raises():
    with pytest.raises(lane.LaneError):
        lane.capacitance_only(CELL, ["NAND9"])


def test_kit_flop_keeps_its_capacitance(tmp_path):
    path = kitcells.write(tmp_path, [lane.KIT_DFF])
    full = path.read_text()
    reduced = lane.capacitance_only(full, [lane.KIT_DFF])
    pattern = re.compile(r"^c\S*\s+\S+\s+\S+\s+([0-9.e+-]+)(f?)\s*$", re.IGNORECASE | re.MULTILINE)
    total_full = sum(float(value) * (1e-15 if unit else 1.0)
                     for value, unit in pattern.findall(full))
    total_reduced = sum(capacitors(reduced).values())
    devices = len(re.findall(r"^N", reduced, re.MULTILINE))
    assert devices == len(re.findall(r"^N", full, re.MULTILINE)) == 24
    # only capacitors whose two ends merge into one node are dropped
    assert 0.9 * total_full < total_reduced <= total_full * (1 + 1e-9)


def test_kit_flop_captures_on_the_rising_edge(tmp_path):
    path = kitcells.write(tmp_path / "kit", [lane.KIT_DFF])
    (tmp_path / "flop.sp").write_text(lane.capacitance_only(path.read_text(), [lane.KIT_DFF]))
    deck = tmp_path / "capture.sp"
    deck.write_text(f"""* reduced kit flop
.include {kitcells.library_path().parents[1] / 'models' / 'ngspice' / '7nm_TT.pm'}
.include flop.sp
Vdd vdd 0 0.7
Vclk clk 0 pulse(0 0.7 100p 15p 15p 235p 500p)
Vd d 0 pwl(0 0 300p 0 315p 0.7 800p 0.7 815p 0)
x1 0 vdd clk d qn {lane.KIT_DFF}
Cload qn 0 1f
.option noopiter
.control
set wr_singlescale
set wr_vecnames
tran 1p 1.5n 0 1p
wrdata capture.txt v(qn) v(clk)
.endc
.end
""")
    spice.run(deck, tmp_path, expect=["capture.txt"])
    data = waves.read_wrdata(tmp_path / "capture.txt", ["v(qn)", "v(clk)"])
    qn = np.interp([0.55e-9, 0.95e-9, 1.45e-9], data["time"], data["v(qn)"])
    # D rises before the edge at 600 ps and falls after the one at 600 ps, before 1.1 ns
    assert qn[0] > 0.6 and qn[1] < 0.1 and qn[2] > 0.6
