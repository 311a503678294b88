import re
from pathlib import Path

import pytest

from orx8 import blocks, dco, spice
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


# RING DECK RETRY

OP_FAILURE = ("ngspice exited with 1 on points.sp: Error: The operating point could not be "
              "simulated successfully.")


def fake_ngspice(monkeypatch, failures):
    """spice.run that fails with the given messages in turn, writes a log and records the decks."""
    decks = []

    def run(deck, workdir, expect=()):
        decks.append(Path(deck).read_text())
        (Path(workdir) / (Path(deck).stem + ".log")).write_text(f"log {len(decks)}")
        if failures:
            raise spice.SimulationError(failures.pop(0))
        return "done"

    monkeypatch.setattr(spice, "run", run)
    return decks


def ring_text():
    return "title\nXdco a b dco\n" + dco.NO_OP_ITERATION + "\n.ic v(xdco.ph1p)=0.4\n.end\n"


def test_run_deck_passes_through_on_the_first_try(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [])
    assert dco.run_deck(tmp_path / "points.sp", ring_text(), tmp_path, ["points.txt"]) == "done"
    assert len(decks) == 1 and dco.NO_OP_ITERATION in decks[0]


def test_run_deck_retries_without_noopiter_and_keeps_the_first_log(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [OP_FAILURE])
    assert dco.run_deck(tmp_path / "points.sp", ring_text(), tmp_path, ["points.txt"]) == "done"
    assert len(decks) == 2
    assert dco.NO_OP_ITERATION in decks[0] and dco.NO_OP_ITERATION not in decks[1]
    assert decks[1] == ring_text().replace(dco.NO_OP_ITERATION + "\n", "")
    assert (tmp_path / "points_gmin_stepping.log").read_text() == "log 1"
    assert (tmp_path / "points.log").read_text() == "log 2"


def test_run_deck_tries_klu_third_and_keeps_both_logs(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [OP_FAILURE, OP_FAILURE])
    assert dco.run_deck(tmp_path / "points.sp", ring_text(), tmp_path, ["points.txt"]) == "done"
    assert len(decks) == 3
    assert decks[2] == ring_text().replace(dco.NO_OP_ITERATION + "\n",
                                           dco.NO_OP_ITERATION + " klu\n")
    assert "klu" not in decks[0] and "klu" not in decks[1]
    assert (tmp_path / "points_gmin_stepping.log").read_text() == "log 1"
    assert (tmp_path / "points_plain_newton.log").read_text() == "log 2"
    assert (tmp_path / "points.log").read_text() == "log 3"


def test_run_deck_retries_after_singular_matrices(tmp_path, monkeypatch):
    singular = ("ngspice log of points.sp shows: Warning: singular matrix:  check node "
                "xdco.xprop_b0.up_bar")
    decks = fake_ngspice(monkeypatch, [singular])
    assert dco.run_deck(tmp_path / "points.sp", ring_text(), tmp_path, ["points.txt"]) == "done"
    assert len(decks) == 2


def test_run_deck_fails_when_every_try_fails(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [OP_FAILURE, OP_FAILURE, OP_FAILURE])
    with pytest.raises(spice.SimulationError):
        dco.run_deck(tmp_path / "points.sp", ring_text(), tmp_path, ["points.txt"])
    assert len(decks) == 3


@pytest.mark.parametrize("message", ["ngspice log of points.sp shows: timestep too small",
                                     "points.sp wrote no points.txt"])
def test_run_deck_does_not_retry_other_failures(tmp_path, monkeypatch, message):
    decks = fake_ngspice(monkeypatch, [message])
    with pytest.raises(spice.SimulationError, match=message.split(":")[0]):
        dco.run_deck(tmp_path / "points.sp", ring_text(), tmp_path, ["points.txt"])
    assert len(decks) == 1


def test_run_deck_without_noopiter_is_not_retried(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [OP_FAILURE])
    text = ring_text().replace(dco.NO_OP_ITERATION + "\n", "")
    with pytest.raises(spice.SimulationError):
        dco.run_deck(tmp_path / "points.sp", text, tmp_path, ["points.txt"])
    assert len(decks) == 1
