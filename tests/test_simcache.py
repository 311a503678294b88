import json
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from orx8 import dco, simcache, spice

ROOT = Path(__file__).resolve().parents[1]

# Writes each wrdata file with the deck's text in it, prints STUB_LOG and exits with STUB_EXIT,
# and adds a line to the counter file for every simulation.
STUB = textwrap.dedent("""\
    #!{python}
    import os, pathlib, sys, time
    if sys.argv[1] == "-v":
        print("ngspice stub 1")
        sys.exit(0)
    deck = pathlib.Path(sys.argv[-1])
    text = deck.read_text()
    with open(os.environ["STUB_COUNTER"], "a") as counter:
        counter.write(deck.name + "\\n")
    time.sleep(float(os.environ.get("STUB_SLEEP", "0")))
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "wrdata":
            pathlib.Path(words[1]).write_text("time v\\n0 " + str(len(text)) + "\\n" + text)
    print(os.environ.get("STUB_LOG", "stub run of " + deck.name))
    sys.exit(int(os.environ.get("STUB_EXIT", "0")))
    """)

CELLS = """* The cells of bench model
.subckt amp in out vdd vss
Rload out vdd 1k
Xcore in out vss core
.ends amp
.subckt core a b c
R1 a b 2k
.ends core
.subckt spare a b
R1 a b 3k
.ends spare
"""


@pytest.fixture
def stub(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(STUB.format(python=sys.executable))
    script.chmod(0o755)
    pdk = tmp_path / "pdk"
    osdi = pdk / spice.OSDI_MODEL
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"osdi")
    counter = tmp_path / "count.txt"
    counter.write_text("")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("STUB_COUNTER", str(counter))
    monkeypatch.setattr(simcache, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(simcache, "_version", None)
    monkeypatch.setattr(simcache, "counts", {"reused": 0, "run": 0, "uncacheable": 0})
    return counter


def runs(counter):
    return len(counter.read_text().splitlines())


def write_deck(folder, cells, name="deck.sp", extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(f"stub deck\n.include {cells}\nXa in out vdd 0 amp\n{extra}"
                    ".control\nwrdata out.txt v(out)\n.endc\n.end\n")
    return deck


def netlist(folder, text=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def entries():
    return sorted((simcache.CACHE / "entries").glob("*/*/manifest.json"))


# HITS AND MISSES

def test_same_deck_twice_runs_once_with_the_same_log_and_files(tmp_path, stub):
    cells = netlist(tmp_path / "spec")
    first = spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a", expect=["out.txt"],
                      cache=True)
    second = spice.run(write_deck(tmp_path / "b", cells), tmp_path / "b", expect=["out.txt"],
                       cache=True)
    assert runs(stub) == 1
    assert second == first
    assert (tmp_path / "b" / "deck.log").read_text() == first
    assert (tmp_path / "b" / "out.txt").read_bytes() == (tmp_path / "a" / "out.txt").read_bytes()
    assert simcache.counts == {"reused": 1, "run": 1, "uncacheable": 0}
    assert simcache.summary("model") == "model: 1 decks reused from build/simcache, 1 run"


def test_change_in_a_reachable_subcircuit_is_a_miss(tmp_path, stub):
    spice.run(write_deck(tmp_path / "a", netlist(tmp_path / "x")), tmp_path / "a", cache=True)
    changed = netlist(tmp_path / "y", CELLS.replace("R1 a b 2k", "R1 a b 2.1k"))
    spice.run(write_deck(tmp_path / "b", changed), tmp_path / "b", cache=True)
    assert runs(stub) == 2


def test_change_in_an_unreachable_subcircuit_is_a_hit(tmp_path, stub):
    spice.run(write_deck(tmp_path / "a", netlist(tmp_path / "x")), tmp_path / "a", cache=True)
    changed = netlist(tmp_path / "y", CELLS.replace("R1 a b 3k", "R1 a b 30k"))
    spice.run(write_deck(tmp_path / "b", changed), tmp_path / "b", cache=True)
    assert runs(stub) == 1


def test_same_contents_under_another_path_and_first_comment_are_a_hit(tmp_path, stub):
    spice.run(write_deck(tmp_path / "a", netlist(tmp_path / "spec" / "model" / "tt")),
              tmp_path / "a", cache=True)
    lane = netlist(tmp_path / "spec" / "lane" / "tt",
                   CELLS.replace("bench model", "bench lane"))
    spice.run(write_deck(tmp_path / "b", lane), tmp_path / "b", cache=True)
    assert runs(stub) == 1


def test_nested_include_is_hashed_by_contents(tmp_path, stub):
    inner = netlist(tmp_path / "x")
    outer = tmp_path / "x" / "header.spice"
    outer.write_text(f".include {inner}\n.param vdd=0.7\n")
    spice.run(write_deck(tmp_path / "a", outer), tmp_path / "a", cache=True)
    inner.write_text(CELLS.replace("Rload out vdd 1k", "Rload out vdd 2k"))
    spice.run(write_deck(tmp_path / "b", outer), tmp_path / "b", cache=True)
    assert runs(stub) == 2


@pytest.mark.parametrize("where", ["deck", "netlist"])
def test_changed_data_file_is_a_miss(tmp_path, stub, where):
    table = tmp_path / "data" / "table.txt"
    table.parent.mkdir()
    table.write_text("0 0\n1n 0.7\n")
    source = f"Vpwl in 0 pwl file={table}\n"
    cells = netlist(tmp_path / "x", CELLS + (source if where == "netlist" else ""))
    extra = source if where == "deck" else ""
    spice.run(write_deck(tmp_path / "a", cells, extra=extra), tmp_path / "a", cache=True)
    spice.run(write_deck(tmp_path / "b", cells, extra=extra), tmp_path / "b", cache=True)
    table.write_text("0 0\n1n 0.8\n")
    spice.run(write_deck(tmp_path / "c", cells, extra=extra), tmp_path / "c", cache=True)
    assert runs(stub) == 2


def test_stale_output_in_the_workdir_does_not_change_the_key(tmp_path, stub):
    cells = netlist(tmp_path / "x")
    spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a", cache=True)
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "out.txt").write_text("left by an earlier run\n")
    spice.run(write_deck(tmp_path / "b", cells), tmp_path / "b", cache=True)
    assert runs(stub) == 1
    assert (tmp_path / "b" / "out.txt").read_text() == (tmp_path / "a" / "out.txt").read_text()


def test_output_outside_the_workdir_is_not_cached(tmp_path, stub):
    deck = tmp_path / "a" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text(f"stub\n.control\nwrdata {tmp_path}/elsewhere.txt v(a)\n.endc\n.end\n")
    spice.run(deck, tmp_path / "a", cache=True)
    spice.run(deck, tmp_path / "a", cache=True)
    assert runs(stub) == 2
    assert entries() == []
    assert simcache.counts["uncacheable"] == 2


def test_expected_outputs_enter_the_key(tmp_path, stub):
    cells = netlist(tmp_path / "x")
    spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a", cache=True)
    spice.run(write_deck(tmp_path / "b", cells), tmp_path / "b", expect=["out.txt"], cache=True)
    assert runs(stub) == 2


# ENTRIES

def test_entry_holds_a_manifest_of_every_new_file(tmp_path, stub):
    cells = netlist(tmp_path / "x")
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "old.txt").write_text("there before\n")
    spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a", expect=["out.txt"], cache=True)
    [manifest] = entries()
    listed = json.loads(manifest.read_text())
    assert sorted(listed["files"]) == ["out.txt"]
    assert listed["log"] == simcache.file_sha(manifest.parent / "log")


@pytest.mark.parametrize("damage", ["changed", "missing", "manifest"])
def test_corrupt_entry_reruns_and_is_rewritten(tmp_path, stub, damage):
    cells = netlist(tmp_path / "x")
    first = spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a", expect=["out.txt"],
                      cache=True)
    [manifest] = entries()
    stored = manifest.parent / "files" / "out.txt"
    if damage == "changed":
        stored.write_text(stored.read_text().replace("0", "1", 1))
    elif damage == "missing":
        stored.unlink()
    else:
        manifest.write_text("{")
    second = spice.run(write_deck(tmp_path / "b", cells), tmp_path / "b", expect=["out.txt"],
                       cache=True)
    assert runs(stub) == 2
    assert second == first
    assert (tmp_path / "b" / "out.txt").read_bytes() == (tmp_path / "a" / "out.txt").read_bytes()
    spice.run(write_deck(tmp_path / "c", cells), tmp_path / "c", expect=["out.txt"], cache=True)
    assert runs(stub) == 2


@pytest.mark.parametrize("variable, value", [("STUB_EXIT", "1"),
                                             ("STUB_LOG", "Error: unknown subckt")])
def test_failed_run_is_not_stored(tmp_path, stub, monkeypatch, variable, value):
    cells = netlist(tmp_path / "x")
    monkeypatch.setenv(variable, value)
    with pytest.raises(spice.SimulationError):
        spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a", cache=True)
    assert entries() == []
    monkeypatch.delenv(variable)
    spice.run(write_deck(tmp_path / "b", cells), tmp_path / "b", cache=True)
    assert runs(stub) == 2


def test_missing_expected_output_is_not_stored(tmp_path, stub):
    cells = netlist(tmp_path / "x")
    with pytest.raises(spice.SimulationError, match="wrote no"):
        spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a", expect=["absent.txt"],
                  cache=True)
    assert entries() == []


def test_deck_that_does_not_opt_in_is_never_stored(tmp_path, stub):
    cells = netlist(tmp_path / "x")
    spice.run(write_deck(tmp_path / "a", cells), tmp_path / "a")
    spice.run(write_deck(tmp_path / "b", cells), tmp_path / "b")
    assert runs(stub) == 2
    assert not simcache.CACHE.exists()


def test_two_processes_on_one_key_simulate_once(tmp_path, stub, monkeypatch):
    cells = netlist(tmp_path / "x")
    monkeypatch.setenv("STUB_SLEEP", "1")
    script = textwrap.dedent(f"""\
        import sys
        from pathlib import Path
        sys.path.insert(0, {str(ROOT)!r})
        from orx8 import simcache, spice
        simcache.CACHE = Path({str(simcache.CACHE)!r})
        print(spice.run(sys.argv[1], Path(sys.argv[1]).parent, expect=["out.txt"], cache=True))
        """)
    decks = [write_deck(tmp_path / name, cells) for name in ("a", "b")]
    workers = [subprocess.Popen([sys.executable, "-c", script, str(deck)], stdout=subprocess.PIPE,
                                text=True) for deck in decks]
    logs = [worker.communicate()[0] for worker in workers]
    assert [worker.returncode for worker in workers] == [0, 0]
    assert runs(stub) == 1
    assert logs[0] == logs[1]
    assert (tmp_path / "b" / "out.txt").read_bytes() == (tmp_path / "a" / "out.txt").read_bytes()


# DCO DECKS

def test_ring_deck_retry_passes_the_cache_on(tmp_path, stub, monkeypatch):
    cells = netlist(tmp_path / "x")
    text = (f"ring\n.include {cells}\nXa in out vdd 0 amp\n{dco.NO_OP_ITERATION}\n"
            ".control\nwrdata points.txt v(out)\n.endc\n.end\n")
    calls = []
    real = spice.run

    def first_fails(deck, workdir, expect=(), cache=False):
        calls.append(cache)
        if len(calls) == 1:
            (Path(workdir) / (Path(deck).stem + ".log")).write_text("gmin log")
            raise spice.SimulationError("no convergence in operating point")
        return real(deck, workdir, expect=expect, cache=cache)

    monkeypatch.setattr(spice, "run", first_fails)
    for name in ("r", "s"):
        (tmp_path / name).mkdir()
    dco.run_deck(tmp_path / "r" / "points.sp", text, tmp_path / "r", ["points.txt"], cache=True)
    assert calls == [True, True]
    assert (tmp_path / "r" / "points_gmin_stepping.log").read_text() == "gmin log"
    calls.clear()
    dco.run_deck(tmp_path / "s" / "points.sp", text, tmp_path / "s", ["points.txt"], cache=True)
    assert simcache.counts["reused"] == 1
    assert runs(stub) == 1


def test_same_data_contents_under_another_path_are_a_hit(tmp_path, stub):
    cells = netlist(tmp_path / "x")
    for name in ("a", "b"):
        table = tmp_path / f"data_{name}" / "table.txt"
        table.parent.mkdir()
        table.write_text("0 0\n1n 0.7\n")
        spice.run(write_deck(tmp_path / name, cells, extra=f"Vpwl in 0 pwl file={table}\n"),
                  tmp_path / name, cache=True)
    assert runs(stub) == 1


def test_netlist_with_fewer_unreached_cells_is_a_hit(tmp_path, stub):
    spice.run(write_deck(tmp_path / "a", netlist(tmp_path / "x")), tmp_path / "a", cache=True)
    fewer = CELLS[:CELLS.index(".subckt spare")]
    spice.run(write_deck(tmp_path / "b", netlist(tmp_path / "y", fewer)), tmp_path / "b",
              cache=True)
    assert runs(stub) == 1
