import json
import re
from pathlib import Path

SDC_DCO = re.compile(r"^set dco_ghz (\d+(?:\.\d+)?)\s*$", re.M)
STA_LINE = re.compile(r"^orx8 (\w+) = (.*)$")
STA_FIGURES = ("setup_slack", "hold_slack", "setup_tns", "hold_tns", "setup_check_lines")
SYNTH_AREA = re.compile(r"Chip area for module '\\?rx_digital': (\d+(?:\.\d+)?)")
SYNTH_CELLS = re.compile(r"^\s*(\d+)\s+(?:\d+(?:\.\d+)?\s+)?cells\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%?\s*$", re.M)
ACTIVITY_SOURCE = re.compile(r"^(\w+)\s+(\d+)\s*$", re.M)
ROUTE_KEY = "detailedroute__route__drc_errors"
CONGESTION = re.compile(r"^Total\s+\d+\s+\d+\s+[\d.]+%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$", re.M)


class FlowError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{name}: '{text}' is not finite")
    return value


# CONSTRAINTS

def dco_ghz(sdc_path):
    """The DCO frequency that the constraints clock the logic for."""
    found = SDC_DCO.findall(_read(sdc_path))
    if len(found) != 1:
        raise FlowError(f"{sdc_path}: expected one 'set dco_ghz', found {len(found)}")
    return _number("dco_ghz", found[0])


# ROUTING

def route_violations(metrics_path):
    """Violations left by detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(_read(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{metrics_path}: no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{metrics_path}: {ROUTE_KEY} is {value!r}")
    return value


def global_overflow(log_path):
    """Total overflow of the global router's last congestion report, where it stopped."""
    text = _read(log_path)
    if "ERROR GRT-0116" not in text:
        raise FlowError(f"{log_path}: global routing did not stop with congestion")
    report = text.rsplit("Final congestion report", 1)
    totals = CONGESTION.findall(report[1]) if len(report) == 2 else []
    if not totals:
        raise FlowError(f"{log_path}: no total in a final congestion report")
    overflow = int(totals[0][2])
    if overflow < 1:
        raise FlowError(f"{log_path}: global routing stopped with an overflow of {overflow}")
    return overflow


STOPPED_STEP = re.compile(r"^make\[\d+\]: \*\*\* \[\S+: do-(\w+)\] Error \d+\s*$", re.M)
TOOL_ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\] .*\S", re.M)


def stopped_flow(log_path):
    """The ORFS step where the flow stopped and the tool's last error, from the flow's log."""
    text = _read(log_path)
    steps = STOPPED_STEP.findall(text)
    errors = TOOL_ERROR.findall(text)
    if len(steps) != 1 or not errors:
        raise FlowError(f"{log_path}: no step that stopped with a tool error")
    return steps[0], errors[-1]


# TIMING

def sta_figures(log_path, corner):
    """Slack in ns and the count of check_setup warning lines from one corner's timing log."""
    figures = {}
    unit = None
    for line in _read(log_path).splitlines():
        match = STA_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name == "corner":
            if text != corner:
                raise FlowError(f"{log_path}: corner {text}, expected {corner}")
        elif name == "time_unit":
            unit = text.strip()
        elif name in STA_FIGURES:
            if name in figures:
                raise FlowError(f"{log_path}: {name} printed twice")
            figures[name] = _number(name, text.strip())
        else:
            raise FlowError(f"{log_path}: unknown line '{line}'")
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing or unit is None:
        raise FlowError(f"{log_path}: no {', '.join(missing or ['time_unit'])}")
    scale = {"ps": 1e-3, "ns": 1.0}.get(unit)
    if scale is None:
        raise FlowError(f"{log_path}: time unit '{unit}'")
    count = figures.pop("setup_check_lines")
    if count < 0 or count != int(count):
        raise FlowError(f"{log_path}: setup_check_lines {count}")
    result = {f"{name}_{corner}_ns": value * scale for name, value in figures.items()}
    result[f"setup_check_lines_{corner}"] = int(count)
    return result


# SYNTHESIS AND POWER

def synth_figures(stat_path):
    text = _read(stat_path)
    area = SYNTH_AREA.findall(text)
    cells = SYNTH_CELLS.findall(text)
    if len(area) != 1 or len(cells) != 1:
        raise FlowError(f"{stat_path}: expected one area and one cell count")
    return {"synth_area_um2": _number("area", area[0]), "synth_cells": int(cells[0])}


def _power_total(text, log_path):
    """Leakage and total power from report_power, in W."""
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"{log_path}: expected one Total line, found {len(totals)}")
    internal, switching, leakage, total = (_number("power", value) for value in totals[0])
    if min(internal, switching, leakage, total) < 0 or total <= 0:
        raise FlowError(f"{log_path}: power {totals[0]}")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"{log_path}: parts do not add up to the total")
    return leakage, total


def power_uw(log_path):
    """Total power from report_power, in uW."""
    leakage, total = _power_total(_read(log_path), log_path)
    return {"power_uw": total * 1e6, "power_leakage_uw": leakage * 1e6}


def power_activity(log_path):
    """Total power at the logic bench's activity, in uW, with the share of inputs, registers
    and pins that the activity annotated, in %."""
    text = _read(log_path)
    leakage, total = _power_total(text, log_path)
    result = {"power_activity_uw": total * 1e6, "power_activity_leakage_uw": leakage * 1e6}
    for name in ("inputs", "registers"):
        found = re.findall(rf"^orx8 activity_{name} = (\d+) (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{log_path}: expected one activity_{name} line, found {len(found)}")
        annotated, every = (int(value) for value in found[0])
        if every < 1 or annotated > every:
            raise FlowError(f"{log_path}: {annotated} of {every} {name} annotated")
        result[f"activity_{name}_pct"] = 100.0 * annotated / every
    # report_activity_annotation prints a count a source between the register line and the power
    report = text.split("orx8 activity_registers", 1)[-1].split("\nGroup", 1)[0]
    sources = ACTIVITY_SOURCE.findall(report)
    counts = {}
    for source, count in sources:
        if source in counts:
            raise FlowError(f"{log_path}: activity source {source} printed twice")
        counts[source] = int(count)
    if "unannotated" not in counts or len(counts) < 2:
        raise FlowError(f"{log_path}: no activity annotation report")
    pins = sum(counts.values())
    result["activity_pins_pct"] = 100.0 * (pins - counts["unannotated"]) / pins
    return result


# ACTIVITY

VCD_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
VCD_NETS = ("wire", "reg", "logic", "bit")
VCD_RANGE = re.compile(r"^\[(\d+)(?::(\d+))?\]$")


def _vcd_timescale(text, path):
    match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", text)
    if not match:
        raise FlowError(f"{path}: timescale '{text.strip()}'")
    return int(match.group(1)) * VCD_SCALE[match.group(2)]


def _vcd_bits(name, width, rest, path):
    """Netlist names of a variable's bits, from bit 0 of the value string's end."""
    if not rest:
        if width != 1:
            raise FlowError(f"{path}: {name} has {width} bits and no range")
        return [name]
    match = VCD_RANGE.match(rest[0])
    if not match:
        raise FlowError(f"{path}: {name} has the range '{rest[0]}'")
    left = int(match.group(1))
    right = int(match.group(2) if match.group(2) is not None else left)
    if abs(left - right) + 1 != width:
        raise FlowError(f"{path}: {name} has {width} bits in {rest[0]}")
    step = 1 if left >= right else -1
    return [f"{name}[{index}]" for index in range(right, left + step, step)]


def vcd_activity(vcd_path, scope=("harness", "dut")):
    """Toggle density in transitions a second and duty of every bit under scope, by the
    flattened netlist name (u_block.signal[3]), over the dump's span; returns (activity, span in
    s). A change to or from x or z is no toggle, and its time counts neither high nor low."""
    path = Path(vcd_path)
    text = _read(path)
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise FlowError(f"{path}: no $enddefinitions")

    # DEFINITIONS
    # Identifiers may hold any printable character, $ among them, so the header is read a word
    # at a time.
    commands = []
    tokens = iter(header.split())
    for token in tokens:
        if not token.startswith("$"):
            raise FlowError(f"{path}: '{token}' outside a command")
        words = []
        for word in tokens:
            if word == "$end":
                break
            words.append(word)
        else:
            raise FlowError(f"{path}: {token} is not closed")
        commands.append((token[1:], words))
    timescales = [words for keyword, words in commands if keyword == "timescale"]
    if len(timescales) != 1:
        raise FlowError(f"{path}: expected one timescale, found {len(timescales)}")
    unit = _vcd_timescale(" ".join(timescales[0]), path)
    codes = {}
    declared = set()
    stack = []
    for keyword, words in commands:
        if keyword == "scope":
            if len(words) != 2:
                raise FlowError(f"{path}: scope '{' '.join(words)}'")
            stack.append(words[1])
        elif keyword == "upscope":
            if not stack:
                raise FlowError(f"{path}: upscope above the top")
            stack.pop()
        elif keyword == "var":
            if len(words) < 4 or not words[1].isdigit():
                raise FlowError(f"{path}: var '{' '.join(words)}'")
            declared.add(words[2])
            # Parameters, integers and reals are no nets
            inside = tuple(stack[:len(scope)]) == tuple(scope) and len(stack) >= len(scope)
            if inside and words[0] in VCD_NETS:
                name = ".".join(stack[len(scope):] + [words[3]])
                bits = _vcd_bits(name, int(words[1]), words[4:], path)
                codes.setdefault(words[2], []).append(bits)
    if stack:
        raise FlowError(f"{path}: a scope is not closed")
    if not codes:
        raise FlowError(f"{path}: no variable under {'.'.join(scope)}")

    # CHANGES
    names = sorted({name for lists in codes.values() for bits in lists for name in bits})
    value = dict.fromkeys(names, "x")
    since = dict.fromkeys(names, None)
    toggles = dict.fromkeys(names, 0)
    high = dict.fromkeys(names, 0)
    start = now = None

    def change(name, bit, time):
        old = value[name]
        if old == "1":
            high[name] += time - since[name]
        if old in "01" and bit in "01" and bit != old and time > start:
            toggles[name] += 1
        value[name] = bit
        since[name] = time

    words = iter(body.split())
    for word in words:
        if word.startswith("#"):
            try:
                time = int(word[1:])
            except ValueError:
                raise FlowError(f"{path}: time '{word}'") from None
            if now is not None and time < now:
                raise FlowError(f"{path}: time goes back to {time}")
            now = time
            start = time if start is None else start
            continue
        if word == "$comment":
            if "$end" not in words:
                raise FlowError(f"{path}: a comment is not closed")
            continue
        if word.startswith("$"):
            continue
        if word[0] in "bB":
            bits, code = word[1:].lower(), next(words, None)
        elif word[0] in "01xzXZ" and len(word) > 1:
            bits, code = word[0].lower(), word[1:]
        elif word[0] in "rR":
            next(words, None)
            continue
        else:
            raise FlowError(f"{path}: value '{word}'")
        if code is None:
            raise FlowError(f"{path}: '{word}' has no identifier")
        if code not in declared:
            raise FlowError(f"{path}: '{code}' is not declared")
        if code not in codes:
            continue
        if now is None:
            raise FlowError(f"{path}: a value before the first time")
        for names_of in codes[code]:
            if set(bits) - set("01xz"):
                raise FlowError(f"{path}: value '{bits}'")
            # A shorter vector value is extended with 0, or with x or z when it starts so
            fill = bits[0] if bits[0] in "xz" else "0"
            bits_full = bits.rjust(len(names_of), fill)[-len(names_of):]
            for name, bit in zip(names_of, reversed(bits_full)):
                change(name, bit, now)
    if start is None or now is None or now <= start:
        raise FlowError(f"{path}: the dump spans no time")
    for name in names:
        if value[name] == "1":
            high[name] += now - since[name]
    span = (now - start) * unit
    activity = {name: (toggles[name] / span, high[name] / (now - start)) for name in names}
    return activity, span


def write_activity(activity, path):
    """One line a bit for flow/power.tcl: name, density in transitions a second, duty."""
    lines = [f"{name} {density:.6g} {duty:.6g}" for name, (density, duty) in sorted(activity.items())]
    Path(path).write_text("\n".join(lines) + "\n")
