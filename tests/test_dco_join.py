import random
import re

import pytest

from orx8 import dco, lane

CELLS = "".join((dco.ROOT / "analog" / f"dco_{bank}.sp").read_text() for bank in ("coarse", "fine"))
GROUP = re.compile(r"^x(coarse|fine)_(ph\dp)_(\d+)_(\d+) \S+ \S+ (\S+) vdd vss dco_\w+_x(\d+)$",
                   re.MULTILINE)
JOIN = re.compile(r"^Rjoin_(\w+) (\w+) (\w+) 1m$", re.MULTILINE)


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    return path


def schedule(pairs):
    return [dco.Point(coarse, fine) for coarse, fine in pairs]


def groups(text):
    """(bank, stage, first, last) -> (gate, unit count) of the joined instances."""
    return {(bank, stage, int(first), int(last)): (gate, int(count))
            for bank, stage, first, last, gate, count in GROUP.findall(text)}


def members(text):
    """Gate node -> every code node joined to it, itself included."""
    found = {gate: [gate] for gate, _ in groups(text).values()}
    for name, node, gate in JOIN.findall(text):
        assert name == node
        found[gate].append(node)
    return found


def word(points, node):
    bank, index = re.fullmatch(r"(coarse|fine)(\d+)", node).groups()
    return tuple(int(int(index) < getattr(point, bank)) for point in points)


def test_known_groups(cells):
    text = dco.joined_dco(cells, schedule([(10, 5), (20, 5)]))
    found = groups(text)
    # coarse: on at both, on at the second only, off; fine: on, off; each on four stages
    assert len(found) == 12 + 8
    assert found[("coarse", "ph0p", 0, 8)] == ("coarse0", 3)
    assert found[("coarse", "ph2p", 2, 6)] == ("coarse2", 2)
    assert found[("coarse", "ph2p", 10, 18)] == ("coarse10", 3)
    assert found[("coarse", "ph3p", 23, 59)] == ("coarse23", 10)
    assert found[("fine", "ph0p", 0, 4)] == ("fine0", 2)
    assert found[("fine", "ph1p", 5, 61)] == ("fine5", 15)
    for bank in ("coarse", "fine"):
        assert sum(count for (name, *_), (_, count) in found.items() if name == bank) == 63
    assert "Rjoin_coarse14 coarse14 coarse10 1m" in text
    assert "Rjoin_coarse20 coarse20" not in text
    assert "dco_coarse_x3" in text and "dco_fine_x15" in text
    assert not re.search(r"^x(coarse|fine)\d", text, re.MULTILINE)


def test_a_unit_that_differs_at_one_point_stays_apart(cells):
    points = schedule([(10, 32), (10, 32), (11, 32), (10, 32)])
    text = dco.joined_dco(cells, points)
    found = groups(text)
    assert found[("coarse", "ph2p", 10, 10)] == ("coarse10", 1)
    assert found[("coarse", "ph2p", 14, 62)] == ("coarse14", 13)
    assert not re.search(r"^Rjoin_\w+ \w+ coarse10 1m$|^Rjoin_coarse10 ", text, re.MULTILINE)


@pytest.mark.parametrize("seed", range(5))
def test_joined_units_share_their_word_and_groups_differ(cells, seed):
    generator = random.Random(seed)
    points = schedule([(generator.randint(0, 63), generator.randint(0, 63))
                       for _ in range(generator.randint(2, 12))])
    text = dco.joined_dco(cells, points)
    joined = members(text)
    assert sorted(node for nodes in joined.values() for node in nodes) == sorted(
        [f"coarse{index}" for index in range(63)] + [f"fine{index}" for index in range(63)])
    for (bank, stage, _, _), (gate, count) in groups(text).items():
        assert count == len(joined[gate])
        assert {word(points, node) for node in joined[gate]} == {word(points, gate)}
        assert all(int(node[len(bank):]) % 4 == int(stage[2]) for node in joined[gate])
    words = {}
    for (bank, stage, _, _), (gate, _) in groups(text).items():
        key = (bank, stage, word(points, gate))
        assert key not in words
        words[key] = gate


@pytest.mark.parametrize("coarse, fine", [(29, 5), (0, 63), (63, 0), (41, 23)])
def test_one_point_gives_the_static_join(cells, coarse, fine):
    joined = dco.joined_dco(cells, schedule([(coarse, fine)]))
    static = lane.static_banks(dco.DCO_NETLIST.read_text(), CELLS, coarse, fine)

    def labels_dropped(text):
        return re.sub(r"^(x(?:coarse|fine)_ph\dp)_\w+ ", r"\1 ", text, flags=re.MULTILINE)

    assert joined != static
    assert labels_dropped(joined) == labels_dropped(static)


def test_units_that_do_not_add_up_fail(cells, tmp_path, monkeypatch):
    text = dco.DCO_NETLIST.read_text()
    short = tmp_path / "dco_short.sp"
    short.write_text(text.replace("xfine62 ph2p ph2n fine62 vdd vss dco_fine\n", ""))
    monkeypatch.setattr(dco, "DCO_NETLIST", short)
    with pytest.raises(lane.LaneError, match="125 bank units"):
        dco.joined_dco(cells, schedule([(10, 5), (20, 5)]))
    words = dco.code_words(schedule([(10, 5)]))
    with pytest.raises(lane.LaneError):
        lane.join_banks(text, CELLS, {**words, "fine": words["fine"][:62]}, dco.group_label)
    with pytest.raises(lane.LaneError):
        lane.join_banks(text, CELLS, {**words, "fine": [(1, 0)] + words["fine"][1:]},
                        dco.group_label)


def test_every_unit_keeps_its_code_source(cells):
    points = schedule([(10, 5), (20, 5)])
    points[0].start, points[1].start = 0.0, 1e-9
    lines = dco.bench_lines(points, cells)
    for bank in ("coarse", "fine"):
        for index in range(63):
            assert f"Rsrc_{bank}{index} src_{bank}{index} {bank}{index} 1k" in lines
            assert sum(line.startswith(f"Vsrc_{bank}{index} ") for line in lines) == 1
    source = next(line for line in lines if line.startswith("Vsrc_coarse14 "))
    assert "1.000000e-09 {0} 1.010000e-09 {vdd}" in source
    assert lines.count("xdco " + " ".join(
        ["clk0", "clk90", "clk180", "clk270", *(f"coarse{i}" for i in range(63)),
         *(f"fine{i}" for i in range(63)), *dco.LANE_PORTS, "iring", "vdda", "0"]) + " dco") == 1


def test_shared_sources_give_each_group_its_parallel_resistance(cells):
    points = schedule([(10, 5), (20, 5), (12, 40)])
    for index, point in enumerate(points):
        point.start = index * 1e-9
    lines = dco.bench_lines(points, cells, shared_sources=True)
    joined = members(dco.joined_dco(cells, points))
    sources = [line for line in lines if line.startswith("Vsrc_")]
    assert len(sources) == len(joined) + len(dco.LANE_PORTS)
    for gate, nodes in joined.items():
        resistor = next(line for line in lines if line.startswith(f"Rsrc_{gate} "))
        value = resistor.split()[-1]
        ohms = 1e3 if value == "1k" else float(value)
        # the gate sees its units' 1 kohm resistors in parallel, as with one source a unit
        assert ohms == pytest.approx(1e3 / len(nodes), rel=1e-9)
        for node in nodes[1:]:
            assert not any(line.startswith((f"Vsrc_{node} ", f"Rsrc_{node} ")) for line in lines)
        own = next(line for line in lines if line.startswith(f"Vsrc_{gate} "))
        separate = next(line for line in dco.bench_lines(points, cells) if line.startswith(f"Vsrc_{gate} "))
        assert own == separate
    # some groups hold several units
    assert any(len(nodes) > 1 for nodes in joined.values())


def test_shared_sources_leave_the_default_deck_alone(cells):
    points = schedule([(10, 5), (20, 5)])
    points[0].start, points[1].start = 0.0, 1e-9
    assert dco.bench_lines(points, cells) == dco.bench_lines(points, cells, shared_sources=False)
    assert sum(line.startswith("Vsrc_") for line in dco.bench_lines(points, cells)) == 130


# STATE FROM ONE JOINED RUN INTO ANOTHER

def test_state_moves_onto_other_groups(cells):
    # from groups 0_8 (on) and 12_60 (off) on ph0p onto 0_4 and 8_60
    old = dco.joined_dco(cells, schedule([(10, 0)]))
    new = dco.joined_dco(cells, schedule([(5, 0)]))
    assert "xcoarse_ph0p_0_8 " in old and "xcoarse_ph0p_0_4 " in new
    state = {"xdco.ph0p": 0.3}
    for bank, stage, first, last in groups(old):
        state[f"xdco.x{bank}_{stage}_{first}_{last}.plate_p"] = 0.01 * first
    moved = dco.moved_state(state, new)
    assert moved["xdco.ph0p"] == 0.3
    assert moved["xdco.xcoarse_ph0p_0_4.plate_p"] == pytest.approx(0.0)
    # units 8, 12 ... 60: one from the on group at 0 V, thirteen from the off group at 0.12 V
    assert moved["xdco.xcoarse_ph0p_8_60.plate_p"] == pytest.approx(0.12 * 13 / 14)
    assert not any("_0_8." in node or "_12_60." in node for node in moved)


def test_state_that_lacks_units_or_is_not_joined_fails(cells):
    new = dco.joined_dco(cells, schedule([(5, 0)]))
    with pytest.raises(dco.DcoError, match="unit"):
        dco.moved_state({"xdco.xcoarse_ph0p_0_8.plate_p": 0.0}, new)
    with pytest.raises(dco.DcoError, match="unit"):
        dco.moved_state({"xdco.ph0p": 0.3}, new)
    assert dco.moved_state({"xdco.ph0p": 0.3}, "") == {"xdco.ph0p": 0.3}
    with pytest.raises(dco.DcoError, match="not of a joined unit"):
        dco.moved_state({"xdco.xcoarse4.plate_p": 0.0}, new)
    with pytest.raises(dco.DcoError):
        dco.moved_state({"xdco.xcoarse_ph0p_1_8.plate_p": 0.0}, new)
    with pytest.raises(dco.DcoError, match="two joined units"):
        dco.moved_state({"xdco.xcoarse_ph0p_0_8.plate_p": 0.0,
                         "xdco.xcoarse_ph0p_8_60.plate_p": 0.1}, new)
