import re

import pytest

from orx8 import lane

CELLS = """
.subckt dco_coarse outp outn en vdd vss
Cunit_p outp plate_p {0.66f*cap_scale} $ unit
Nswitch plate_p en plate_n vss nmos_lvt nfin=2 l=20n $ switch
Rbleed_p plate_p vss {1meg*res_scale}
.ends dco_coarse
.subckt dco_fine outp outn en vdd vss
Cunit_p outp plate_p {0.063f*cap_scale}
Nswitch plate_p en plate_n vss nmos_lvt nfin=1 l=20n
.ends dco_fine
"""


def parent(units=lane.CODE_UNITS):
    lines = [".subckt dco clk0 vdd vss", "* RING"]
    for bank in ("coarse", "fine"):
        lines += [f"x{bank}{index} ph{index % 4}p ph{index % 4}n {bank}{index} vdd vss dco_{bank}"
                  for index in range(units)]
    return "\n".join(lines + ["xclkbuf_clk0 ph0p clk0 vdd vss clkbuf", ".ends dco"])


def groups(text):
    """(bank, stage node, state) -> (gate node, unit count) of the joined instances."""
    found = {}
    for match in re.finditer(r"^x(coarse|fine)_(ph\dp)_(on|off) \S+ \S+ (\S+) vdd vss "
                             r"dco_\w+_x(\d+)$", text, re.MULTILINE):
        bank, stage, state, gate, count = match.groups()
        found[(bank, stage, state)] = (gate, int(count))
    return found


def test_units_are_joined_by_stage_and_state():
    text = lane.static_banks(parent(), CELLS, 29, 5)
    found = groups(text)
    assert found[("coarse", "ph0p", "on")] == ("coarse0", 8)
    assert found[("coarse", "ph1p", "on")] == ("coarse1", 7)
    assert found[("coarse", "ph1p", "off")] == ("coarse29", 9)
    assert found[("fine", "ph0p", "on")] == ("fine0", 2)
    assert found[("fine", "ph1p", "off")] == ("fine5", 15)
    assert sum(count for _, count in found.values()) == 2 * lane.CODE_UNITS
    assert "Rjoin_coarse4 coarse4 coarse0 1m" in text
    assert "Rjoin_fine5 fine5 fine1" not in text
    assert text.count("Rjoin_") == 2 * lane.CODE_UNITS - len(found)
    assert "xclkbuf_clk0 ph0p clk0" in text
    assert not re.search(r"^xcoarse\d", text, re.MULTILINE)


@pytest.mark.parametrize("coarse, fine", [(0, 63), (63, 0)])
def test_codes_at_the_ends_leave_one_state(coarse, fine):
    found = groups(lane.static_banks(parent(), CELLS, coarse, fine))
    assert {state for bank, _, state in found if bank == "coarse"} == {"on" if coarse else "off"}
    assert {state for bank, _, state in found if bank == "fine"} == {"on" if fine else "off"}


def test_scaled_unit_multiplies_devices_and_capacitors_and_divides_resistors():
    text = lane.scaled_unit(CELLS, "dco_coarse", 3)
    assert text.startswith(".subckt dco_coarse_x3 outp outn en vdd vss")
    assert "Cunit_p outp plate_p {3*(0.66f*cap_scale)}" in text
    assert "Rbleed_p plate_p vss {(1meg*res_scale)/3}" in text
    assert "Nswitch plate_p en plate_n vss nmos_lvt nfin=2 l=20n m=3" in text
    assert "$" not in text


def test_scaled_unit_refuses_what_it_cannot_scale():
    with pytest.raises(lane.LaneError):
        lane.scaled_unit(CELLS.replace("Rbleed_p", "Lbleed_p"), "dco_coarse", 2)
    with pytest.raises(lane.LaneError):
        lane.scaled_unit(CELLS, "dco_prop", 2)
    with pytest.raises(lane.LaneError):
        lane.scaled_unit(CELLS, "dco_coarse", 0)


def test_missing_or_bad_units_fail():
    with pytest.raises(lane.LaneError):
        lane.static_banks(parent(62), CELLS, 29, 24)
    with pytest.raises(lane.LaneError):
        lane.static_banks(parent(), CELLS, 64, 24)
    with pytest.raises(lane.LaneError):
        lane.static_banks(parent().replace("coarse3 vdd", "coarse4 vdd"), CELLS, 29, 24)
