import math
from pathlib import Path

from orx8 import spice

FIGURE = "common_mode_v"


class CommonModeError(RuntimeError):
    pass


def replica_deck(path, header, netlist):
    # The LA's inputs are held, so every loop current flows into the sources and only the
    # replica's trip point is read.
    lines = ["la replica trip point",
             f".include {header}",
             f".include {netlist}",
             "",
             "Vdd vdd 0 {vdd}",
             "Vinp inp 0 {vdd/2}",
             "Vinn inn 0 {vdd/2}",
             "Xla inp inn outp outn vdd 0 la",
             ".control",
             "op",
             f"let {FIGURE} = v(xla.cmref)",
             "let supply_v = v(vdd)",
             f"print {FIGURE} supply_v",
             ".endc",
             ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_trip_point(log):
    try:
        value = spice.meas(log, FIGURE)
        supply = spice.meas(log, "supply_v")
    except spice.SimulationError as error:
        raise CommonModeError(str(error)) from error
    if not (math.isfinite(supply) and supply > 0 and 0 < value < supply):
        raise CommonModeError(f"replica trip point {value!r} V is not inside the supply "
                              f"{supply!r} V")
    return value


def sampler_common_mode(header, netlist, workdir):
    """The common mode that the LA output is held at, at the corner of the header: the trip
    point of the LA's replica of its last stage, from one operating point."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = replica_deck(workdir / "replica_trip.sp", Path(header).resolve(),
                        Path(netlist).resolve())
    try:
        log = spice.run(deck, workdir)
    except spice.SimulationError as error:
        raise CommonModeError(str(error)) from error
    return read_trip_point(log)
