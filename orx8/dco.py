import re
import resource
from pathlib import Path

import numpy as np

from orx8 import lane, measure, spice, waves
from orx8 import step as stepping

ROOT = Path(__file__).resolve().parents[1]
DCO_NETLIST = ROOT / "analog" / "dco.sp"
COARSE_UNITS = 63
FINE_UNITS = 63
LANE_PORTS = ("up_a", "dn_a", "up_b", "dn_b")
SOURCE_RESISTANCE = "1k"
CODE_EDGE = 10e-12
LOAD_FINS = 15  # each side of the load inverter, 30 fins of gate a clock
STEP = 1e-12  # the ring decks' maximum step unless a caller passes its own
THRESHOLD = 0.5  # share of the supply for clock crossings
# Ring taps at every 45 degrees: the four clocks and the dummy buffers between them
TAPS = ("v(clk0)", "v(xdco.dummy_ph1p)", "v(clk90)", "v(xdco.dummy_ph3p)",
        "v(clk180)", "v(xdco.dummy_ph1n)", "v(clk270)", "v(xdco.dummy_ph3n)")
TAP_ROOM = 0.2  # tap edges come at most 0.18 of a period apart, the lighter dummies early

# Kick of the balanced ring. It goes on stage 1, whose taps feed only dummy buffers, so the
# coupling capacitors of the four clock buffers start equal. The bank plates and the buffer
# bias settle within 3 ns.
KICK = {"ph1p": 0.4, "ph1n": 0.05}
START = 3e-9
NO_OP_ITERATION = ".option noopiter"
# A joined bank unit's instance is named by its bank, stage and first and last unit.
JOINED_UNIT = re.compile(r"^x(coarse|fine)_(ph\d[pn])_(\d+)_(\d+) ", re.MULTILINE)
JOINED_NODE = re.compile(r"^xdco\.x(coarse|fine)_(ph\d[pn])_(\d+)_(\d+)\.(\S+)$")
# A joined unit's code node tied to its group's first one
JOINED_GATE = re.compile(r"^Rjoin_(\S+) (\S+) (\S+) 1m$", re.MULTILINE)


class DcoError(RuntimeError):
    pass


# FREQUENCY FROM CROSSINGS

def window_frequency(t, v, level, t_from, t_to):
    """Frequency in Hz from every whole period, rise to rise and fall to fall, inside the window."""
    return clocks_frequency(t, [v], level, t_from, t_to)


def clocks_frequency(t, clocks, level, t_from, t_to):
    """Frequency in Hz from every whole period of each clock in clocks, rise to rise and fall to
    fall, inside the window."""
    t_from, t_to = float(t_from), float(t_to)
    if not t_to > t_from:
        raise ValueError(f"empty window {t_from!r} .. {t_to!r}")
    if len(clocks) == 0:
        raise ValueError("no clock waveform")
    periods = []
    for v in clocks:
        for edge in ("rise", "fall"):
            times = measure.crossings(t, v, level, edge)
            times = times[(times >= t_from) & (times <= t_to)]
            periods.extend(np.diff(times))
    if not periods:
        raise ValueError(f"no whole period of the clock between {t_from:.4e} and {t_to:.4e} s")
    return 1.0 / float(np.mean(periods))


# SCHEDULE

class Point:
    """One code setting of a stepped run: the codes, how long they hold and the measured window."""

    def __init__(self, coarse, fine, lanes=(0, 0, 0, 0), periods=1.0, settle=0.3, label="",
                 room=0.6):
        if not 0 <= coarse <= COARSE_UNITS or not 0 <= fine <= FINE_UNITS:
            raise ValueError(f"code out of range: coarse {coarse}, fine {fine}")
        if len(lanes) != len(LANE_PORTS) or any(bit not in (0, 1) for bit in lanes):
            raise ValueError(f"lane bits must be four 0/1 values, got {lanes!r}")
        if periods < 1:
            raise ValueError("a point must hold at least one whole period")
        if not 0 < room < 1:
            raise ValueError(f"the room beyond the whole periods must lie between 0 and 1, got {room!r}")
        self.coarse, self.fine, self.lanes = int(coarse), int(fine), tuple(lanes)
        self.periods, self.settle, self.label = float(periods), float(settle), label
        self.room = float(room)
        self.start = self.measured = self.stop = None


def expected_period(coarse, fine, scale=1.0):
    """Rough period from the typical characterisation, within a few percent at every code."""
    coarse_period = 154.26e-12 + 2.5915e-12 * coarse + 0.02007e-12 * coarse ** 2
    return scale * coarse_period * (1 + 0.00049 * fine)


def anchored_law(anchors):
    """Period estimate bent through measured codes, as a function of coarse and fine code.

    anchors holds (coarse, fine, frequency) of at least two codes. Between neighbouring anchors
    the period is interpolated linearly in the typical law's own period, and beyond them it
    follows the end lines, so the estimate carries whatever corner, crossing and wire load the
    anchors ran at.
    """
    if len(anchors) < 2 or any(len(anchor) != 3 for anchor in anchors):
        raise ValueError("anchors must be at least two (coarse, fine, frequency) triples")
    frequencies = np.array([anchor[2] for anchor in anchors], float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("anchor frequencies must be finite and positive")
    typical = np.array([expected_period(coarse, fine) for coarse, fine, _ in anchors])
    order = np.argsort(typical)
    typical, measured = typical[order], 1.0 / frequencies[order]
    if np.any(np.diff(typical) <= 0):
        raise ValueError("each anchor must be a different code")
    if np.any(np.diff(measured) <= 0):
        raise DcoError("the anchors' period does not grow as units are switched on")

    def period(coarse, fine):
        value = expected_period(coarse, fine)
        index = int(np.clip(np.searchsorted(typical, value) - 1, 0, len(typical) - 2))
        slope = (measured[index + 1] - measured[index]) / (typical[index + 1] - typical[index])
        return float(measured[index] + slope * (value - typical[index]))

    return period


def period_function(scale):
    """The period estimate for a scale of the typical law, or scale itself when it is one."""
    if callable(scale):
        return scale
    return lambda coarse, fine: expected_period(coarse, fine, scale)


def lay_out(points, scale):
    """Give each point its slot: a settling time, then room for its whole periods.

    scale is a factor on the typical law or a period function of coarse and fine code. A window
    of n + 0.6 periods holds at least n whole periods of one clock, rise to rise or fall to fall.
    Read on all eight TAPS, n + TAP_ROOM periods are enough.
    """
    estimate = period_function(scale)
    time = START
    for point in points:
        period = estimate(point.coarse, point.fine)
        point.start = time
        point.measured = time + point.settle * period
        point.stop = point.measured + (point.periods + point.room) * period
        time = point.stop
    return time


def code_source(name, levels, times, resistance=SOURCE_RESISTANCE):
    """A PWL supply-level source for one code bit, with real edges, through the source resistance."""
    pairs = [(0.0, levels[0])]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            pairs += [(time, before), (time + CODE_EDGE, after)]
    text = " ".join(f"{time:.6e} {{{'vdd' if level else 0}}}" for time, level in pairs)
    return [f"Vsrc_{name} src_{name} 0 pwl({text})",
            f"Rsrc_{name} src_{name} {name} {resistance}"]


# JOINED BANK UNITS

def code_words(points):
    """Each bank unit's code at every point of a schedule, as lane.join_banks takes them."""
    return {"coarse": [tuple(int(index < p.coarse) for p in points) for index in range(COARSE_UNITS)],
            "fine": [tuple(int(index < p.fine) for p in points) for index in range(FINE_UNITS)]}


def group_label(word, units):
    return f"{units[0]}_{units[-1]}"


def joined_dco(netlist, points):
    """Scaled bank cells and the dco parent with the units that step together over the schedule
    joined, from the leaf cells in netlist."""
    return lane.join_banks(DCO_NETLIST.read_text(), Path(netlist).read_text(), code_words(points),
                           group_label)


def unit_stages():
    """Stage node of each bank unit, (bank, index) -> outp, from the dco parent."""
    stages = {}
    for line in DCO_NETLIST.read_text().splitlines():
        match = lane.BANK_UNIT.match(line)
        if match:
            stages[(match.group(1), int(match.group(2)))] = match.group(3)
    return stages


def group_units(stages, bank, outp, first, last):
    units = [index for index in range(int(first), int(last) + 1) if stages.get((bank, index)) == outp]
    if not units or units[0] != int(first) or units[-1] != int(last):
        raise DcoError(f"no {bank} units {first} to {last} on {outp}")
    return units


def moved_state(state, network):
    """Node voltages of a joined run with its bank unit nodes moved onto the joined units of
    network, another deck's text.

    Each unit takes its old group's voltages, and each new group the mean over its units,
    which keeps the charge on the plates.
    """
    stages = unit_stages()
    units = {}
    moved = {}
    for node, value in state.items():
        match = JOINED_NODE.match(node)
        if match:
            bank, outp, first, last, inner = match.groups()
            for index in group_units(stages, bank, outp, first, last):
                unit = units.setdefault((bank, index), {})
                if inner in unit:
                    raise DcoError(f"{bank} unit {index} lies in two joined units")
                unit[inner] = value
        elif re.match(r"xdco\.x(coarse|fine)", node):
            raise DcoError(f"bank unit node {node} is not of a joined unit")
        else:
            moved[node] = value
    for match in JOINED_UNIT.finditer(network):
        bank, outp, first, last = match.groups()
        members = group_units(stages, bank, outp, first, last)
        missing = [index for index in members if (bank, index) not in units]
        if missing:
            raise DcoError(f"the state holds no {bank} unit {missing[0]}")
        for inner in units[(bank, members[0])]:
            values = [units[(bank, index)].get(inner) for index in members]
            if None in values:
                raise DcoError(f"the state lacks node {inner} of some {bank} units")
            moved[f"xdco.x{bank}_{outp}_{first}_{last}.{inner}"] = float(np.mean(values))
    return moved


# DECK

def bench_lines(points, netlist, shared_sources=False):
    """Sources, loads and the dco for a laid-out schedule, its bank units joined where they
    step together, from the leaf cells in netlist.

    With shared_sources, a joined group's code comes from one source through its units' source
    resistors in parallel, in place of one source and resistor a unit.
    """
    times = [point.start for point in points]
    times[0] = 0.0
    network = joined_dco(netlist, points)
    heads = {}
    if shared_sources:
        heads = {match.group(2): match.group(3) for match in JOINED_GATE.finditer(network)}
    lines = ["Vdda vdda 0 {vdd}", "Vload vload 0 {vdd}", iring_sink(netlist)]
    for bank, units in (("coarse", COARSE_UNITS), ("fine", FINE_UNITS)):
        for index in range(units):
            name = f"{bank}{index}"
            if name in heads:
                continue
            members = 1 + list(heads.values()).count(name)
            resistance = SOURCE_RESISTANCE if members == 1 else f"{1e3 / members:.12g}"
            levels = [int(index < getattr(p, bank)) for p in points]
            lines += code_source(name, levels, times, resistance)
    for position, name in enumerate(LANE_PORTS):
        lines += code_source(name, [p.lanes[position] for p in points], times)
    # Otherwise each unit's code source stays with its own edges and resistor, so a joined gate
    # sees the same parallel source resistance as the separate gates did.
    lines += network.splitlines()

    # The supply is named vdda because ngspice reads a node named like a parameter (vdd)
    # as that parameter beyond the hundredth word of an instance line.
    ports = (["clk0", "clk90", "clk180", "clk270"]
             + [f"coarse{index}" for index in range(COARSE_UNITS)]
             + [f"fine{index}" for index in range(FINE_UNITS)]
             + list(LANE_PORTS) + ["iring", "vdda", "0"])
    lines.append("xdco " + " ".join(ports) + " dco")

    # clock loads
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append(f"Nload_{clock}_p load_{clock} {clock} vload vload pmos_lvt nfin={LOAD_FINS} l=20n")
        lines.append(f"Nload_{clock}_n load_{clock} {clock} 0 0 nmos_lvt nfin={LOAD_FINS} l=20n")
    # Gmin stepping from the start, because the first plain Newton step on the held ring is singular
    lines.append(NO_OP_ITERATION)
    lines.append(".ic " + " ".join(f"v(xdco.{node})={value}" for node, value in KICK.items()))
    return lines


def iring_sink(netlist):
    """The bias cell sinks the ring current when the netlist holds it; else an ideal 40 uA sink."""
    text = Path(netlist).read_text().lower()
    if ".subckt bias " in text:
        # The reference diode starts near its own voltage. From 0 V the gmin steps of the held
        # ring lose node iref at ss and 0 C, and 0.4 V fails there too.
        return ("Vbias vbias 0 {vdd}\nIref vbias iref 20u\nxbias iref itail iring vbias vbias 0 bias\n"
                "Vtail itail 0 0.3\n.nodeset v(iref)=0.33")
    return "Iring iring 0 40u"


def tran_line(stop, step=STEP):
    return f"tran {min(step, STEP):g} {stop:.6e} 0 {step:g}"


def deck_text(title, header, netlist, points, output, probes, stop, shared_sources=False,
              step=STEP):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += bench_lines(points, netlist, shared_sources)
    # Fifteen digits, because the steps after a code edge can be shorter than 1e-18 s
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              tran_line(stop, step),
              f"wrdata {output} " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(deck, text, workdir, expect):
    """Write and run a ring deck, and run it again on another way to its operating point if the
    first finds none.

    The logs of the tries that failed are kept as NAME_gmin_stepping.log and
    NAME_plain_newton.log.
    """
    deck, workdir = Path(deck), Path(workdir)
    # Gmin stepping from zero fails through the bias reference at some corners and codes
    # (ff, 100 C, 0.665 V), where plain Newton from the nodeset finds the same single
    # operating point that a supply ramp settles to. The other way round holds at tt. With the
    # bank units joined, both fail at ss and 0 C, and gmin stepping meets singular matrices at
    # ss with R and C low, where KLU's pivoting finds the operating point.
    tries = [("gmin_stepping", text)]
    if NO_OP_ITERATION + "\n" in text:
        tries += [("plain_newton", text.replace(NO_OP_ITERATION + "\n", "")),
                  ("klu", text.replace(NO_OP_ITERATION + "\n", NO_OP_ITERATION + " klu\n"))]
    for index, (name, attempt) in enumerate(tries):
        deck.write_text(attempt)
        try:
            return spice.run(deck, workdir, expect=expect)
        except spice.SimulationError as error:
            message = str(error).lower()
            last = index == len(tries) - 1
            if last or not ("operating point" in message or "singular matrix" in message):
                raise
        (workdir / f"{deck.stem}.log").replace(workdir / f"{deck.stem}_{name}.log")


def run_stepped(deck, text_at, step, workdir, expect):
    """run_deck on text_at(step), and on text_at(1 ps) if that fails at a larger step."""
    return stepping.fallback(lambda value: run_deck(deck, text_at(value), workdir, expect),
                             step, Path(deck).stem)


def run_points(name, header, netlist, workdir, points, scale=1.0, probes=("v(clk0)",),
               shared_sources=False, step=STEP):
    """Simulate a schedule and return the frequency of each point, the waves and the CPU seconds.

    Each point is read on every ring tap among the probes. A point with less than 0.6 of a
    period beyond its whole ones needs all eight TAPS, and less than TAP_ROOM is refused.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    taps = [probe for probe in probes if probe in TAPS]
    if "v(clk0)" not in taps:
        raise ValueError("the probes must hold v(clk0)")
    for point in points:
        if point.room < TAP_ROOM or (point.room < 0.6 and len(set(taps)) < len(TAPS)):
            raise ValueError(f"{point.room} of a period beyond the whole ones is too short"
                             f" for {len(set(taps))} taps")
    stop = lay_out(points, scale)
    output = f"{name}.txt"
    deck = workdir / f"{name}.sp"
    def text_at(value):
        return deck_text(f"dco {name}", header, netlist, points, output, probes, stop,
                         shared_sources, value)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_stepped(deck, text_at, step, workdir, [output])
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = waves.read_wrdata(workdir / output, list(probes))
    supply = level_of(data["v(clk0)"])
    waveforms = [data[tap] for tap in taps]
    frequencies = [clocks_frequency(data["time"], waveforms, THRESHOLD * supply, p.measured, p.stop)
                   for p in points]
    return np.array(frequencies), data, seconds


def level_of(clock):
    high = float(np.max(clock))
    if not 0.3 < high < 1.0:
        raise DcoError(f"clock swings to {high:.3f} V, not a supply level")
    return high


# FIGURES FROM THE MEASURED CODES

def largest_gap(segments, low, high):
    """Largest gap in Hz between neighbouring coarse segments that touches the band low..high.

    segments[c] is (f at fine 63, f at fine 0) of coarse code c, and frequency falls with c.
    Segments that overlap leave no gap.
    """
    segments = np.asarray(segments, float)
    if segments.ndim != 2 or segments.shape[1] != 2 or len(segments) < 2:
        raise ValueError("segments must be at least two (low, high) pairs")
    if not np.all(np.isfinite(segments)) or np.any(segments[:, 0] > segments[:, 1]):
        raise ValueError("each segment must be a finite (low, high) pair")
    largest = 0.0
    for upper, lower in zip(segments[:-1], segments[1:]):
        bottom, top = lower[1], upper[0]
        if top > bottom and top >= low and bottom <= high:
            largest = max(largest, top - bottom)
    return largest


def check_cover(segments, low, high):
    """Raise unless the segments run from above high to below low, so no gap in the band is missed.

    segments are ordered as for largest_gap, highest frequency first.
    """
    segments = np.asarray(segments, float)
    if segments.ndim != 2 or segments.shape[1] != 2 or len(segments) < 1:
        raise ValueError("segments must be (low, high) pairs")
    if not np.all(np.isfinite(segments)):
        raise ValueError("segments must be finite")
    if not segments[0, 1] > high or not segments[-1, 0] < low:
        raise DcoError(f"the gap check runs {segments[-1, 0] / 1e9:.4f} to {segments[0, 1] / 1e9:.4f} GHz"
                       f" and does not cover {low / 1e9:.3f} to {high / 1e9:.3f} GHz")


def largest_step(frequencies):
    """Largest difference in Hz between neighbouring codes of a sweep."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ValueError("a sweep needs at least two finite frequencies")
    return float(np.max(np.abs(np.diff(frequencies))))


def quadrature_error(t, clocks, level, t_from, t_to):
    """Largest offset in s of each later phase's rising edge from its place k/4 of a period after clk0.

    clocks holds the four waveforms in phase order (0, 90, 180, 270 degrees).
    """
    if len(clocks) != 4:
        raise ValueError("quadrature needs four clock waveforms")
    period = 1.0 / window_frequency(t, clocks[0], level, t_from, t_to)
    references = measure.crossings(t, clocks[0], level, "rise")
    references = references[(references >= t_from) & (references + period <= t_to)]
    if references.size == 0:
        raise ValueError("no clk0 edge with a whole period after it in the window")
    worst = 0.0
    for quarter, clock in enumerate(clocks[1:], start=1):
        edges = measure.crossings(t, clock, level, "rise")
        for reference in references:
            later = edges[edges > reference]
            if later.size == 0:
                raise ValueError(f"phase {quarter * 90} has no edge after clk0 at {reference:.4e} s")
            worst = max(worst, abs(later[0] - reference - quarter * period / 4))
    return worst


def edge_time(t, v, low, high, edge, t_from, t_to):
    """Mean time in s for v to go from low to high (rise) or high to low (fall) inside the window."""
    if not high > low:
        raise ValueError("high must lie above low")
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, last, edge)
    starts = starts[(starts >= t_from) & (starts <= t_to)]
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size and later[0] <= t_to:
            times.append(later[0] - start)
    if not times:
        raise ValueError(f"no whole {edge} edge in the window")
    return float(np.mean(times))


# CODE SEARCH

def fit_inverse(codes, frequencies, target_hz):
    """Code at which 1/f, fitted as a straight line in the code, reaches 1/target."""
    slope, offset = np.polyfit(np.asarray(codes, float), 1.0 / np.asarray(frequencies), 1)
    if slope <= 0:
        raise DcoError("frequency does not fall as units are switched on")
    return (1.0 / target_hz - offset) / slope, slope


def find_codes(target_hz, header, netlist, workdir, scale=1.0):
    """Coarse and fine codes for target_hz, with the frequency measured there and the CPU seconds.

    Three short runs: coarse codes at fine mid, the fine ends at the nearest coarse code, then
    the chosen code, and a fourth when that misses by more than a fine step. The coarse code is
    moved so that the fine code lands within half a coarse step of mid range.
    """
    cpu = 0.0
    coarse_points = [Point(coarse, 32, periods=4) for coarse in (8, 24, 40, 56)]
    found, data, seconds = run_points("coarse", header, netlist, workdir, coarse_points, scale)
    cpu += seconds
    estimate, coarse_slope = fit_inverse([p.coarse for p in coarse_points], found, target_hz)
    coarse = int(np.clip(round(estimate), 0, COARSE_UNITS))

    fine_points = [Point(coarse, fine, periods=4) for fine in (0, 32, 63)]
    found, data, seconds = run_points("fine", header, netlist, workdir, fine_points, scale)
    cpu += seconds
    estimate, fine_slope = fit_inverse([p.fine for p in fine_points], found, target_hz)

    # Move coarse by whole steps, each worth coarse_slope / fine_slope fine codes, toward mid fine
    ratio = coarse_slope / fine_slope
    shift = int(np.clip(round((estimate - 32) / ratio), -coarse, COARSE_UNITS - coarse))
    coarse += shift
    fine = int(np.clip(round(estimate - shift * ratio), 0, FINE_UNITS))

    check = [Point(coarse, fine, periods=6)]
    found, data, seconds = run_points("check", header, netlist, workdir, check, scale)
    cpu += seconds
    error_codes = (1.0 / target_hz - 1.0 / found[0]) / fine_slope
    if abs(error_codes) > 1.0:
        fine = int(np.clip(round(fine + error_codes), 0, FINE_UNITS))
        check = [Point(coarse, fine, periods=6)]
        found, data, seconds = run_points("recheck", header, netlist, workdir, check, scale)
        cpu += seconds
    return coarse, fine, float(found[0]), cpu
