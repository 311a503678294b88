import math
import re
from pathlib import Path

import numpy as np

from orx8 import measure

BIT_RATE = 8e9
UNIT_INTERVAL = 1 / BIT_RATE
DCO_PERIOD = 2 * UNIT_INTERVAL
I_MEAN = 42e-6
I_PP = 50e-6
EDGE_20_80 = 30e-12
LANE_BITS = 160
COMPARED_BITS = 127
FIRST_COMPARED = LANE_BITS - COMPARED_BITS
SETTLE_LIMIT = 0.2e-3  # V, held nodes at the first compared bit against the state under data
PHASE_LIMIT = 0.05  # UI, sampling phase at the data start
# Ring frequency at the end of the preamble, relative to 4 GHz. The ring still drifts some
# 0.4 % there at ss, while the proportional path pulls about 0.6 % with both lanes.
FREQUENCY_LIMIT = 1e-2
ALIGN_MARGIN = 32  # errors between the best shift and the runner-up
CODE_UNITS = 63
CODE_RESISTANCE = 1e3

STREAMS = ("d0", "e90", "d180", "e270")
DEMUX_OUTPUTS = tuple(f"dm_{stream}_{half}" for stream in STREAMS for half in ("even", "odd"))
DCO_CELLS = ("dco_stage", "dco_coarse", "dco_fine", "dco_prop")
LEAF_BLOCKS = ("tia", "dccancel", "s2d", "la", "bias", "sampler", "bbpd", "retimer", *DCO_CELLS,
               "clkbuf", "divider", "demux")
# Units that have a behavioural view. The DCO's view replaces its four leaf cells and the
# generated parent together.
VIEWS = ("tia", "s2d", "la", "bias", "sampler", "bbpd", "retimer", "dco", "clkbuf", "divider",
         "demux")

# The front end as rx_lane connects it, for its operating point on its own
FRONT_END = (
    "xtia pad tia_out vdd vss tia",
    "xdc pad tia_out idc vdd vss dccancel",
    "xs2d tia_out s2d_p s2d_n itail vdd vss s2d",
    "xla s2d_p s2d_n la_p la_n vdd vss la",
    "xbias iref itail iring idc vdd vss bias",
)

FRONT_END_NETS = ("tia_out", "s2d_p", "s2d_n", "la_p", "la_n", "itail", "idc")
BENCH_NETS = ("pad", "ipd", "iref")
SOURCE_NETS = ("vdda", "code_high", "code_low", "enable_high")
# Slow nodes of the front end, which the fixed point holds and the settled check compares:
# the offset filter, the S2D reference and the DC-cancellation loop's gate.
SETTLED_NODES = {"oc_p": "xla.oc_p", "oc_n": "xla.oc_n", "ref": "xs2d.ref", "dc": "xdc.g"}

# STATE UNDER DATA
# The held nodes' currents are averaged over one whole PRBS7 period after a preamble, since
# the first 160 bits lie 12 ones short of balance. The Jacobian's runs average over a shorter
# window, whose imbalance cancels in their differences. A step of 0.25 mV on an offset filter
# node moves the LA's mean output difference by some 40 mV, well inside its swing.
FIXPOINT_PREAMBLE_BITS = 8
FIXPOINT_PERIOD_BITS = 127
FIXPOINT_SLOPE_BITS = 32
FIXPOINT_STEP = 0.25e-3  # V
FIXPOINT_TOLERANCE = 50e-6  # V, largest next step on every node
# The LA's common-mode slope under data is shallow at the idle state and steep near the state
# under data, so a first full step from idle overshot by 6 mV at tt and spoiled the updates.
FIXPOINT_LARGEST_STEP = 2e-3  # V
FIXPOINT_ITERATIONS = 8

# Maximum transient steps. The model's DCO table, ring runs and proportional deck read the ring
# over a period or two after each code change, and moved by up to 3.9 MHz at 2 ps and 1.8 MHz
# at 1.5 ps against their 1 ps figures, so they stay at RING_STEP. The lane's free-running ring
# at its fixed codes reads 0.33 MHz slower at 1.5 ps than at 1 ps at ss (0.81 MHz at 2 ps),
# far under the fine step that the lock codes resolve, so the lane's preamble and main run take
# LANE_RING_STEP. The lane's latency run keeps RING_STEP, because at 2 ps its latency moved by
# 0.5 ps (1.4 %) at ff. Only the sampler's power deck takes FRONT_STEP.
RING_STEP = 1e-12
LANE_RING_STEP = 1.5e-12
FRONT_STEP = 2e-12

# Input pin capacitance in fF of the kit cells that stand for the logic's first gates, from the
# ASAP7 7.5-track RVT Liberty of each corner: INVx1_ASAP7_75t_R pin A from the INVBUF libraries
# (asap7sc7p5t_INVBUF_RVT_TT_nldm_211120, _SS_ and _FF_), DFFHQNx1_ASAP7_75t_R pins D and CLK from
# the sequential libraries (asap7sc7p5t_SEQ_RVT_TT_nldm_220123, _SS_ and _FF_), each pin's
# capacitance attribute.
PIN_CAPACITANCE = {
    "tt": {"inverter_a": 0.619928, "flop_d": 0.558822, "flop_clk": 0.474736},
    "ss": {"inverter_a": 0.578766, "flop_d": 0.524726, "flop_clk": 0.446638},
    "ff": {"inverter_a": 0.683716, "flop_d": 0.62135, "flop_clk": 0.52201},
}


class LaneError(RuntimeError):
    pass


# VIEWS AND NETLISTS

def behavioural_views(text):
    """The set of units to run on behavioural views, from 'all' or a comma-separated list."""
    if text is None or not text.strip():
        return frozenset()
    names = [name.strip() for name in text.split(",") if name.strip()]
    if names == ["all"]:
        return frozenset(VIEWS)
    unknown = [name for name in names if name not in VIEWS]
    if unknown:
        raise LaneError(f"no behavioural view for {', '.join(unknown)}; views: {', '.join(VIEWS)}")
    return frozenset(names)


def compose_netlist(root, views, path):
    """Write a netlist of every leaf cell, behavioural where asked; return it and the DCO parent."""
    root = Path(root)
    files = []
    for block in LEAF_BLOCKS:
        unit = "dco" if block in DCO_CELLS else block
        if unit in views:
            if block in DCO_CELLS:
                continue
            files.append(root / "analog" / "behavioural" / f"{block}.sp")
        else:
            files.append(root / "analog" / f"{block}.sp")
    dco = root / "analog" / ("behavioural" if "dco" in views else "") / "dco.sp"
    missing = [str(file) for file in files + [dco] if not file.is_file()]
    if missing:
        raise LaneError("missing cell files: " + ", ".join(missing))
    # The text itself, not .include lines, because find_codes reads the netlist for the bias cell.
    Path(path).write_text("".join(file.read_text() + "\n" for file in files))
    return Path(path), dco


# STATIC BANKS

BANK_UNIT = re.compile(r"^x(coarse|fine)(\d+) (\S+) (\S+) (\S+) vdd vss dco_(coarse|fine)\s*$")


def _leaf(text, name):
    """Body lines of one sub-circuit, comments and inline comments dropped."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise LaneError(f"sub-circuit {name} not in the netlist")
    body = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            body.append(line)
    return match.group(1).split(), body


def scaled_unit(text, name, count):
    """A bank unit equal to count copies in parallel: devices m=count, C times and R over count."""
    if not isinstance(count, int) or count < 1:
        raise LaneError(f"a unit count must be a whole number of at least 1, got {count!r}")
    ports, body = _leaf(text, name)
    lines = [f".subckt {name}_x{count} {' '.join(ports)}"]
    for line in body:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "n":
            if any(field.lower().startswith("m=") for field in fields):
                raise LaneError(f"{name}: device already has a multiplier: {line}")
            lines.append(f"{line} m={count}")
        elif kind in "cr" and len(fields) == 4:
            value = fields[3].strip("{}")
            scaled = f"{count}*({value})" if kind == "c" else f"({value})/{count}"
            lines.append(" ".join(fields[:3] + ["{" + scaled + "}"]))
        else:
            raise LaneError(f"{name}: cannot scale {line}")
    lines.append(f".ends {name}_x{count}")
    return "\n".join(lines)


def join_banks(dco_text, cells_text, words, label):
    """The DCO parent with each stage's bank units that share a code word joined into one.

    words maps each bank to one word a unit, its 0/1 code at every point of a run. Units of
    one bank on one stage with the same word see the same ring nodes and the same code edges,
    so each such group is one scaled unit. The gate takes the first unit's code node, and the
    group's other code nodes join it, so that the gate sees all of their source resistors as
    the separate gates did. label(word, units) names a group from its word and unit indices.
    """
    lengths = set()
    for bank in ("coarse", "fine"):
        if len(words.get(bank, ())) != CODE_UNITS:
            raise LaneError(f"{bank} needs {CODE_UNITS} code words")
        for word in words[bank]:
            if not word or any(bit not in (0, 1) for bit in word):
                raise LaneError(f"{bank} code word must hold 0/1 values, got {word!r}")
            lengths.add(len(word))
    if len(lengths) != 1:
        raise LaneError("the code words differ in length")

    groups = {}
    lines = []
    for line in dco_text.splitlines():
        match = BANK_UNIT.match(line)
        if not match:
            lines.append(line)
            continue
        bank, index, outp, outn, gate, cell = match.groups()
        if bank != cell or gate != f"{bank}{index}" or int(index) >= CODE_UNITS:
            raise LaneError(f"unexpected bank unit: {line}")
        key = (bank, outp, outn, tuple(words[bank][int(index)]))
        if key not in groups:
            groups[key] = [gate, []]
            lines.append(key)
        else:
            lines.append(f"Rjoin_{gate} {gate} {groups[key][0]} 1m")
        groups[key][1].append(int(index))
    count = sum(len(units) for _, units in groups.values())
    if count != 2 * CODE_UNITS:
        raise LaneError(f"{count} bank units in the DCO, expected {2 * CODE_UNITS}")

    sizes = sorted({(bank, len(units)) for (bank, *_), (_, units) in groups.items()})
    text = []
    for line in lines:
        if isinstance(line, tuple):
            bank, outp, outn, word = line
            gate, units = groups[line]
            text.append(f"x{bank}_{outp}_{label(word, units)} {outp} {outn} {gate} vdd vss "
                        f"dco_{bank}_x{len(units)}")
        else:
            text.append(line)
    cells = [scaled_unit(cells_text, f"dco_{bank}", number) for bank, number in sizes]
    return "\n".join(cells) + "\n\n" + "\n".join(text) + "\n"


def static_banks(dco_text, cells_text, coarse, fine):
    """The DCO parent joined for fixed codes, each stage's units of a bank on or off together."""
    codes = {"coarse": coarse, "fine": fine}
    for name, code in codes.items():
        if not isinstance(code, (int, np.integer)) or isinstance(code, bool) \
                or not 0 <= code <= CODE_UNITS:
            raise LaneError(f"{name} code must be 0..{CODE_UNITS}, got {code!r}")
    words = {name: [(int(index < code),) for index in range(CODE_UNITS)]
             for name, code in codes.items()}
    return join_banks(dco_text, cells_text, words,
                      lambda word, units: "on" if word[0] else "off")


# DECK PIECES

def wrap(fields, width=98):
    """One SPICE statement from fields, continued with '+' past width characters."""
    lines = []
    line = ""
    for field in fields:
        if line and len(line) + len(field) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {field}" if line else field
    lines.append(line)
    return "\n".join(lines)


def code_lines(coarse, fine):
    """Thermometer codes from two rails, each through its own source resistance."""
    for name, code in (("coarse", coarse), ("fine", fine)):
        whole = isinstance(code, (int, np.integer)) and not isinstance(code, bool)
        if not whole or not 0 <= code <= CODE_UNITS:
            raise LaneError(f"{name} code must be 0..{CODE_UNITS}, got {code!r}")
    lines = []
    for name, code in (("coarse", coarse), ("fine", fine)):
        for index in range(CODE_UNITS):
            rail = "code_high" if index < code else "code_low"
            lines.append(f"R{name}{index} {name}{index} {rail} {CODE_RESISTANCE:g}")
    return "\n".join(lines)


def lane_instance(supply):
    """The rx_lane instance, xlane.

    The supply must not be named vdd: ngspice reads a node named like a parameter as that
    parameter when it stands past the 99th node of an instance line.
    """
    if supply.lower() == "vdd":
        raise LaneError("the lane's supply node must not be named vdd")
    return wrap(["xlane", "pad", "iref", "prop_en",
                 *(f"coarse{index}" for index in range(CODE_UNITS)),
                 *(f"fine{index}" for index in range(CODE_UNITS)),
                 "clk2g", "clk500", "clk125", *DEMUX_OUTPUTS, supply, "0", "rx_lane"])


def logic_loads(corner):
    """The logic's first gates as their input pins: a clock inverter on clk2g, a flop's D on
    each demux output and a toggling flop's clock on clk500 and clk125.

    The nets' wire loads are in rx_lane itself.
    """
    if corner not in PIN_CAPACITANCE:
        raise LaneError(f"no Liberty pin capacitance for corner {corner!r}; corners: "
                        + ", ".join(PIN_CAPACITANCE))
    pins = PIN_CAPACITANCE[corner]
    loads = [("clk2g", pins["inverter_a"])]
    loads += [(output, pins["flop_d"]) for output in DEMUX_OUTPUTS]
    loads += [(clock, pins["flop_clk"]) for clock in ("clk500", "clk125")]
    return "\n".join(f"Clogic_{net} {net} 0 {value:g}f" for net, value in loads)


# START STATE

def operating_point(log):
    """Node voltages that ngspice printed with 'print all' after an operating point."""
    pattern = re.compile(r"^([a-z0-9_.]+) = ([-+]?\d+\.\d+e[-+]\d+)$", re.MULTILINE)
    voltages = {name: float(value) for name, value in pattern.findall(log)}
    missing = [node for node in SETTLED_NODES.values() if node not in voltages]
    if missing:
        raise LaneError("operating point lacks " + ", ".join(missing))
    if not all(math.isfinite(value) for value in voltages.values()):
        raise LaneError("operating point holds a value that is not finite")
    return voltages


def hold_lines(held):
    """A voltage source on each slow node, named from the node."""
    unknown = [node for node in held if node not in SETTLED_NODES.values()]
    if unknown or len(held) != len(SETTLED_NODES):
        raise LaneError("the held nodes must be exactly " + ", ".join(SETTLED_NODES.values()))
    lines = []
    for node, value in held.items():
        if not math.isfinite(value):
            raise LaneError(f"{node} is held at {value!r}")
        lines.append(f"{hold_source(node)} {node} 0 {value:.9g}")
    return "\n".join(lines)


def hold_source(node):
    return "Vhold_" + node.replace(".", "_")


def lane_node(name):
    """The name in the lane deck of a front-end node, or None for a node the lane does not share."""
    if name in FRONT_END_NETS or name.startswith(("xtia.", "xdc.", "xs2d.", "xla.", "xbias.")):
        return "xlane." + name
    if name in BENCH_NETS or name.startswith("xlink."):
        return name
    return None


def voltage_nodes(log):
    """The circuit's own nodes in an ngspice 'display' listing, less device-internal ones."""
    names = re.findall(r"^\s+(\S+)\s*: voltage, real", log, re.MULTILINE)
    nodes = [name for name in names if "#" not in name]
    if not nodes:
        raise LaneError("the listing holds no node")
    return nodes


def initial_conditions(nodes, voltages, fixed, inside_lane=True):
    """.ic lines that hold every node for the operating point.

    The front end takes its own operating point (renamed into the lane unless inside_lane is
    false), the nodes in fixed take their values, and every other node starts at 0 V. With
    every node held, the operating point only has the devices' internal nodes left to solve,
    so the latches cannot stall it.
    """
    if inside_lane:
        front = {lane_node(name): value for name, value in voltages.items() if lane_node(name)}
    else:
        front = dict(voltages)
    known = set(nodes)
    missing = [node for node in [*front, *fixed] if node not in known]
    if missing:
        raise LaneError("nodes not in the lane: " + ", ".join(sorted(missing)[:5]))
    return wrap([".ic", *(f"v({node})={front.get(node, fixed.get(node, 0.0)):.9g}"
                          for node in nodes if node not in SOURCE_NETS)])


def clock_phase(t, clock, vdd, t_end, count=4, least=2):
    """The last rising edge of clock before t_end and the mean of up to count periods before it.

    The first period after the start runs long and is left out, so a slow start that leaves
    fewer periods gives a mean over fewer of them, down to least.
    """
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges <= t_end][1:]
    if edges.size < least + 1:
        raise LaneError(f"{edges.size} clock edges after the first before {t_end:.4e} s, "
                        f"need {least + 1}")
    recent = edges[-(min(count, edges.size - 1) + 1):]
    return float(recent[-1]), float((recent[-1] - recent[0]) / (recent.size - 1))


def data_start(last_edge, period, latency, t_from, unit_interval=UNIT_INTERVAL):
    """Earliest data start at or after t_from that puts a predicted clock edge at a bit centre."""
    if not (math.isfinite(period) and period > 0):
        raise LaneError(f"clock period must be positive, got {period!r}")
    first = last_edge + latency + unit_interval / 2
    edges_needed = max(0, math.ceil((t_from - first) / period))
    edge = last_edge + edges_needed * period
    # edge - latency - (k + 1/2) UI >= t_from for the largest whole k
    bits_before = math.floor((edge - latency - unit_interval / 2 - t_from) / unit_interval)
    return edge - latency - (bits_before + 0.5) * unit_interval


# RECEIVED BITS

def recover(t, waves, vdd, first_centre, unit_interval=UNIT_INTERVAL):
    """Data and edge samples at the demux outputs, keyed by the index of the bit they belong to.

    Each word is read at a falling edge of clk2g. It was captured at the rising edge before,
    from the retimer output that the clk90 edge half a DCO cycle earlier launched, which
    holds D0, E90, D180, E270 sampled from the clk0 edge 1.25 cycles before that clk90 edge
    (q_even), and one cycle earlier again (q_odd).
    """
    period = 2 * unit_interval
    level = vdd / 2
    clk0 = measure.crossings(t, waves["clk0"], level, "rise")
    clk90 = measure.crossings(t, waves["clk90"], level, "rise")
    rising = measure.crossings(t, waves["clk2g"], level, "rise")
    falling = measure.crossings(t, waves["clk2g"], level, "fall")
    if clk0.size < 3 or clk90.size < 3 or rising.size < 2 or falling.size < 2:
        raise LaneError("too few clock edges to read the demux outputs")

    data = {}
    edges = {}
    for read in falling:
        before = rising[rising < read]
        if before.size == 0:
            continue
        capture = before[-1]
        launch = clk90[np.argmin(np.abs(clk90 - (capture - period / 2)))]
        if abs(launch - (capture - period / 2)) > period / 4:
            continue
        index = int(np.argmin(np.abs(clk0 - (launch - 1.25 * period))))
        if abs(clk0[index] - (launch - 1.25 * period)) > period / 4 or index == 0:
            continue
        values = {name: int(measure.sample(t, waves[name], [read])[0] > level)
                  for name in DEMUX_OUTPUTS}
        for half, edge_index in (("even", index), ("odd", index - 1)):
            bit = round((clk0[edge_index] - first_centre) / unit_interval)
            data[bit] = values[f"dm_d0_{half}"]
            data[bit + 1] = values[f"dm_d180_{half}"]
            edges[bit] = values[f"dm_e90_{half}"]
            edges[bit + 1] = values[f"dm_e270_{half}"]
    return data, edges


def compare(data, edges, sent):
    """Align and compare the last COMPARED_BITS bits sent with those received."""
    sent = list(sent)
    if len(sent) != LANE_BITS:
        raise LaneError(f"{len(sent)} bits sent, expected {LANE_BITS}")
    window = range(FIRST_COMPARED, LANE_BITS)
    missing = [bit for bit in window if bit not in data]
    missing_edges = [bit for bit in window[:-1] if bit not in edges]
    if missing or missing_edges:
        raise LaneError(f"{len(missing)} data and {len(missing_edges)} edge samples of the "
                        "compared bits never reached the demux outputs")
    received = [data[bit] for bit in window]
    shift, errors, runner_up = measure.align(received, sent, FIRST_COMPARED)
    if runner_up - errors < ALIGN_MARGIN:
        raise LaneError(f"alignment not decided: {errors} errors at shift {shift}, "
                        f"{runner_up} at the next best")
    if shift != FIRST_COMPARED:
        raise LaneError(f"received bits align at shift {shift}, not {FIRST_COMPARED}: the "
                        "demux words do not hold the bits their clock edges say")
    edge_errors = measure.edge_order_errors(received, [edges[bit] for bit in window[:-1]])
    return {"errors": errors, "runner_up": runner_up, "edge_errors": edge_errors}


def sampling_phase(clock_edges, first_centre, bit, unit_interval=UNIT_INTERVAL):
    """Signed distance, in UI, from the centre of a bit to the nearest sampling edge."""
    centre = first_centre + bit * unit_interval
    nearest = clock_edges[np.argmin(np.abs(clock_edges - centre))]
    return float((nearest - centre) / unit_interval)


# MAIN RUN

def edge_count(t, wave, level, t_from, t_to):
    edges = measure.crossings(t, wave, level, "rise")
    return int(np.count_nonzero((edges >= t_from) & (edges <= t_to)))


def eye_error_pct(lane_mv, model_mv):
    """The model's eye height against the lane's, in percent of the lane's."""
    for name, value in (("lane eye", lane_mv), ("model eye", model_mv)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LaneError(f"{name} must be a finite number, got {value!r}")
    if lane_mv <= 0:
        raise LaneError(f"the lane's eye is closed ({lane_mv:.3g} mV), so no agreement is defined")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


def evaluate(t, named, centres, sent, latency, settled, vdd, phase=0.0):
    """Figures of the main run, the checks it failed, and the data for the eye plot.

    The bit centres at the sampler input are the photodiode's plus the latency of the front
    end on its own. The lane's own waveform would place them late, because the samplers'
    kickback at their clock edges dents the eye where they sample.
    """
    unit = UNIT_INTERVAL
    window = slice(FIRST_COMPARED, LANE_BITS)
    bits = np.array(sent)[window]
    vdiff = named["la_p"] - named["la_n"]
    first_centre = centres[0] + latency

    data, edges = recover(t, named, vdd, first_centre)
    result = compare(data, edges, sent)
    at_sampler = centres[window] + latency
    opening = measure.eye(t, vdiff, at_sampler, bits, unit)
    t_from = at_sampler[0] - unit / 2
    t_to = at_sampler[-1] + unit / 2
    energy = measure.energy_pj_per_bit(t, named["vdda"], vdd, t_from, t_to, BIT_RATE)
    sampling = np.sort(np.concatenate([measure.crossings(t, named[clock], vdd / 2, "rise")
                                       for clock in ("clk0", "clk180")]))
    start_phase = sampling_phase(sampling, first_centre, 0)
    at_first = {name: float(measure.sample(t, named[name], [at_sampler[0]])[0])
                for name in settled}
    pulses = {name: edge_count(t, named[name], vdd / 2, t_from, t_to)
              for name in ("up_a", "dn_a", "up_b", "dn_b")}

    figures = {
        "errors": result["errors"],
        "bits": COMPARED_BITS,
        "eye_mv": opening["height"] * 1e3,
        "eye_ui": opening["width"],
        "pj_per_bit": energy,
        "edge_errors": result["edge_errors"],
        "align_runner_up": result["runner_up"],
        "latency_ps": latency * 1e12,
        "start_phase_ui": start_phase,
        "compared_phase_ui": sampling_phase(sampling, first_centre, FIRST_COMPARED),
    }
    figures.update({f"{name}_pulses": count for name, count in pulses.items()})
    failures = []
    for name in settled:
        figures[f"{name}_v"] = at_first[name]
        figures[f"{name}_settled_v"] = settled[name]
        figures[f"{name}_from_settled_mv"] = 1e3 * (at_first[name] - settled[name])
        if abs(at_first[name] - settled[name]) > SETTLE_LIMIT:
            failures.append(f"{name} is {1e3 * (at_first[name] - settled[name]):.2f} mV from "
                            "its settled value at the first compared bit")
    if abs(start_phase - phase) > PHASE_LIMIT:
        failures.append(f"sampling phase {start_phase:.3f} UI from the bit centre at the start, "
                        f"against the model's {phase:.3f} UI")
    if sum(pulses.values()) == 0:
        failures.append("the phase detector gave no up or dn pulse over the compared bits")

    eye_data = {"bit_times": at_sampler.tolist(), "bits": bits.tolist(), "unit_interval": unit,
                "height_mv": opening["height"] * 1e3, "width_ui": opening["width"]}
    return figures, failures, eye_data
