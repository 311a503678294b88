import re

import pytest

from orx8 import blocks
from orx8.blocks import BlocksError


# LIMITING DECK START

def front_end_voltages():
    return {"s2d_p": 0.3262, "s2d_n": 0.3261, "la_p": 0.4271, "la_n": 0.4270,
            "xla.oc_p": 0.4270, "xla.oc_n": 0.4269, "xla.st1p": 0.3214, "xla.st1n": 0.3215,
            "xla.bias": 0.2550, "xtia.out": 0.3500, "xs2d.mid": 0.3000}


def nodesets(text):
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 1
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", lines[0]))


def test_limiting_deck_starts_from_the_front_end_operating_point(tmp_path):
    voltages = front_end_voltages()
    deck = blocks.limiting_deck(tmp_path / "limiting.sp", "header.spice", "cells.spice", voltages)
    seeded = nodesets(deck.read_text())
    assert set(seeded) == {"la_p", "la_n", "xla.st1p", "xla.st1n", "xla.bias"}
    assert float(seeded["xla.st1n"]) == pytest.approx(0.3215)
    assert float(seeded["la_p"]) == pytest.approx(0.4271)


def test_limiting_deck_holds_the_filter_nodes_and_does_not_seed_them(tmp_path):
    deck = blocks.limiting_deck(tmp_path / "limiting.sp", "h", "n", front_end_voltages())
    text = deck.read_text()
    assert "Vhold_xla_oc_p xla.oc_p 0 0.427" in text
    assert "Vhold_xla_oc_n xla.oc_n 0 0.4269" in text
    assert "xla.oc_p" not in nodesets(text)


def test_limiting_deck_without_the_stage_nodes_fails(tmp_path):
    voltages = {name: value for name, value in front_end_voltages().items()
                if not name.startswith("xla.st")}
    with pytest.raises(BlocksError):
        blocks.limiting_deck(tmp_path / "limiting.sp", "h", "n", voltages)
