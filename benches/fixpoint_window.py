#!/usr/bin/env python3
import csv
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from orx8 import lane, spice  # noqa: E402

CORNER = "tt"
# Two whole-period windows after preambles of different length, so at different PRBS7 phases.
# A 160-bit window from bit 8 holds 6 more zeros than ones and one from bit 75 holds 10 more
# ones, and the Jacobian's 32-bit windows hold 8 more zeros and 8 more ones.
PREAMBLES = (8, 75)
HEADER = """* tt
.include {models}
.option seed=1
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_cap=1.5e-16
.param clock_wire_cap=1e-15
.param wire_scale=1.0
"""


class WindowError(RuntimeError):
    pass


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def search(module, folder, header, netlist, preamble):
    os.environ.update({"SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": "0.7",
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_DIR": str(folder)})
    bench = module.Bench()
    voltages = bench.settled()
    idle = {name: voltages[node] for name, node in lane.SETTLED_NODES.items()}
    return bench.fixed_point(idle, preamble)


def main(out, record):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WindowError("PDK_ROOT is not set")
    models = Path(root) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    if not models.is_file():
        raise WindowError(f"no ASAP7 models at {models}")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(HEADER.format(models=models))
    netlist = lane.compose_netlist(ROOT, frozenset(), out / "cells.spice")[0]

    module = lane_bench()
    found = {bits: search(module, out / f"preamble_{bits}", header, netlist, bits)
             for bits in PREAMBLES}

    rows = []
    for bits, result in found.items():
        for name, value in result["state"].items():
            rows.append((f"{name}_preamble{bits}_v", value))
        rows += [(f"iterations_preamble{bits}", result["iterations"]),
                 (f"cpu_s_preamble{bits}", result["cpu_s"])]
    first, second = (found[bits]["state"] for bits in PREAMBLES)
    apart = {name: 1e3 * (second[name] - first[name]) for name in first}
    rows += [(f"{name}_apart_mv", value) for name, value in apart.items()]
    worst = max(abs(value) for value in apart.values())
    rows += [("largest_apart_mv", worst), ("limit_mv", 1e3 * lane.SETTLE_LIMIT)]

    with open(record, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for name, value in rows:
            writer.writerow([f"fixpoint_window.{name}", CORNER, f"{value:.6g}", "", "schematic"])
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    if worst > 1e3 * lane.SETTLE_LIMIT:
        raise WindowError(f"the two windows set the fixed point {worst:.3f} mV apart, more than "
                          f"{1e3 * lane.SETTLE_LIMIT:g} mV")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: fixpoint_window.py RUN_FOLDER RECORD_CSV", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (WindowError, lane.LaneError, spice.SimulationError, ValueError, OSError) as error:
        print(f"fixpoint_window: {error}", file=sys.stderr)
        sys.exit(1)
