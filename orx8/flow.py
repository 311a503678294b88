import json
import re
from pathlib import Path

SDC_DCO = re.compile(r"^set dco_ghz (\d+(?:\.\d+)?)\s*$", re.M)
STA_LINE = re.compile(r"^orx8 (\w+) = (.*)$")
STA_FIGURES = ("setup_slack", "hold_slack", "setup_tns", "hold_tns", "setup_check_lines")
SYNTH_AREA = re.compile(r"Chip area for module '\\?rx_digital': (\d+(?:\.\d+)?)")
SYNTH_CELLS = re.compile(r"^\s*(\d+)\s+(?:\d+(?:\.\d+)?\s+)?cells\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%?\s*$", re.M)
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


def power_uw(log_path):
    """Total power from report_power, in uW."""
    totals = POWER_TOTAL.findall(_read(log_path))
    if len(totals) != 1:
        raise FlowError(f"{log_path}: expected one Total line, found {len(totals)}")
    internal, switching, leakage, total = (_number("power", value) for value in totals[0])
    if min(internal, switching, leakage, total) < 0 or total <= 0:
        raise FlowError(f"{log_path}: power {totals[0]}")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"{log_path}: parts do not add up to the total")
    return {"power_uw": total * 1e6, "power_leakage_uw": leakage * 1e6}
