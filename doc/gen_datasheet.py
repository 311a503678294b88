#!/usr/bin/env python3
import csv
import fnmatch
import itertools
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
PRINTED_LINE = re.compile(r"^(\w+)(?: ([^:]+))?: (\w+=.*)$")
VECTOR = re.compile(r"^\S+\.\.\S+$")  # signoff shows a vector as its first and last values
NETLIST_LINE = re.compile(r"^Not a sign-off\. (\w+)(?: of | netlists;)")
RECORD_NAME = re.compile(r"^(?P<bench>[a-z0-9_]+?)(?P<wire>_wire2)?(?P<step>_step1p)?"
                         r"(?:_(?P<corner>tt|ss|ff))?$")
CORNERS = ("tt", "ss", "ff")
NOT_RECORDED = "not recorded yet"
DOUBLED = re.compile(r"\bwire_scale=2(?:\.0*)?(?![\d.])")
CUT_ITEM = re.compile(r"^(\w+=\S+) and (\d+) more$")
# a command bench prints "name = value"; ngspice pads its measures' "=" with spaces and
# follows a max or min with "at= time"
LOGGED_FIGURE = re.compile(r"^(\w+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                           r"(?:\s+at=\s*\S+)?$")
REFERENCE_STEP = re.compile(r"\bmax_step=1e-12(?![\d.])")


class RecordError(Exception):
    pass


# RECORDS

def doubled(where):
    """True for a run condition with doubled wire loads."""
    return bool(DOUBLED.search(where))


def at_reference_step(where):
    """True for a run condition with every transient at 1 ps (--at max_step=1e-12)."""
    return bool(REFERENCE_STEP.search(where))


def printed_figures(text, bench, wire=False, reference=False):
    for line in text.splitlines():
        match = PRINTED_LINE.match(line.strip())
        where = match.group(2) or "" if match else ""
        if (not match or match.group(1) != bench or doubled(where) != wire
                or at_reference_step(where) != reference):
            continue
        figures = {}
        items = match.group(3).split(", ")
        # signoff shows thirty figures of a run and ends the line with "... and N more"
        cut = CUT_ITEM.match(items[-1])
        if cut:
            items[-1] = cut.group(1)
        for item in items:
            name, _, value = item.partition("=")
            if VECTOR.match(value):
                continue
            try:
                figures[name] = float(value)
            except ValueError:
                raise RecordError(f"{bench} printed {name} as {value!r}") from None
        return where, figures, int(cut.group(2)) if cut else 0
    raise RecordError(f"no figures printed by {bench}")


def logged_figures(values_path, bench, where):
    """Every 'name = number' line of the bench's own log for one run condition: a command
    bench's command.log, or a deck bench's ngspice run.log."""
    folder = Path(values_path).parent / bench / where.replace(" ", "_").replace("=", "_")
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise RecordError(f"no bench log in {folder}")
    if len(logs) > 1:
        raise RecordError(f"two bench logs in {folder}")
    path = logs[0]
    figures = {}
    for line in path.read_text().splitlines():
        found = LOGGED_FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def netlist_kind(text):
    for line in text.splitlines():
        match = NETLIST_LINE.match(line.strip())
        if match:
            return match.group(1).lower()
    raise RecordError("the run does not say which netlists it simulated")


def read_values(path):
    with open(path, newline="") as handle:
        header = next(csv.reader(handle), None)
        if header != COLUMNS:
            raise RecordError(f"{path} is not a values table with columns {', '.join(COLUMNS)}")
        handle.seek(0)
        rows = list(csv.DictReader(handle))
    for row in rows:
        if None in row or None in row.values():
            raise RecordError(f"{path} has a row of the wrong length")
        try:
            float(row["value"])
        except ValueError:
            raise RecordError(f"{path} gives {row['row']} as {row['value']!r}") from None
    return rows


def record(output_path, values_path, record_path):
    match = RECORD_NAME.match(Path(record_path).stem)
    if not match:
        raise RecordError(f"{record_path} is not named BENCH_CORNER")
    bench, wire = match.group("bench"), bool(match.group("wire"))
    reference = bool(match.group("step"))
    text = Path(output_path).read_text()
    # A run also holds the rows of ours at doubled wire loads, so each record takes the rows
    # of its own condition.
    rows = [row for row in read_values(values_path)
            if doubled(row["where"]) == wire and at_reference_step(row["where"]) == reference]
    where, figures, more = printed_figures(text, bench, wire, reference)
    if more:
        logged = logged_figures(values_path, bench, where)
        if any(logged.get(name) is None or not math.isclose(logged[name], value, rel_tol=1e-4,
                                                              abs_tol=1e-12)
               for name, value in figures.items()):
            raise RecordError(f"the bench log of {bench} at {where} is not the printed run")
        if len(logged) != len(figures) + more:
            raise RecordError(f"{bench} printed {len(figures) + more} figures at {where}, "
                              f"its log holds {len(logged)}")
        figures = logged
    if any(row["where"].replace("wire_scale=2.0", "wire_scale=2")
           != where.replace("wire_scale=2.0", "wire_scale=2") for row in rows):
        raise RecordError(f"{values_path} and {output_path} are from different runs")
    kind = netlist_kind(text)
    for name, value in figures.items():
        rows.append({"row": f"{bench}.{name}", "where": where, "value": f"{value:.6g}",
                     "unit": "", "netlist": kind})
    with open(record_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# READING RECORDS

class Run:
    def __init__(self, path):
        self.name = path.stem
        self.rows = read_values(path)
        self.values = {row["row"]: float(row["value"]) for row in self.rows}
        if not self.values:
            raise RecordError(f"{path} holds no figures")
        self.netlists = sorted({row["netlist"] for row in self.rows})

    def get(self, name):
        if name not in self.values:
            raise RecordError(f"run {self.name} has no figure {name}")
        return self.values[name]


def load_runs(folder):
    runs = {}
    for path in sorted(Path(folder).glob("*.csv")):
        if not RECORD_NAME.match(path.stem):
            raise RecordError(f"{path.name} is not named BENCH_CORNER")
        runs[path.stem] = Run(path)
    return runs


# FORMATTING

def number(value, digits=3):
    if not math.isfinite(value):
        return str(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return lines + [rule]


def source_line(runs, kind=None):
    names = ", ".join(f"``{run.name}``" for run in runs)
    kinds = kind or "/".join(sorted({name for run in runs for name in run.netlists}))
    plural = "Runs" if len(runs) > 1 else "Run"
    return textwrap.wrap(f"{plural} {names} ({kinds}).", 92)


def section(title, lines):
    return [title, "-" * len(title), ""] + lines + [""]


def missing(runs, names):
    return [name for name in names if name not in runs]


# SECTIONS

def lane_section(runs):
    names = [f"lane_{corner}" for corner in CORNERS]
    present = [runs[name] for name in names if name in runs]
    prose = ["The lane runs the whole transistor receive slice from the photodiode current through",
             "the bench's bump, trace and pad to the demux outputs, loaded by the input pin",
             "capacitances of the kit flip-flops that stand for the logic. It",
             "sends 160 bits of PRBS7 at 8 Gb/s and 50 uA pp and compares the last 127 at the",
             "demux outputs. A 127-bit run shows function, not an error rate. The bench first",
             "measures the blocks and trains the RTL on the model, and takes the codes and the",
             "model's sampling phase from the lock state found there. It then finds the state",
             "that the offset-loop filter nodes and the S2D reference keep under the lane's data",
             "(50 uA pp PRBS7): with those nodes held by sources, short front-end transients give",
             "the current each source supplies, averaged over one whole PRBS7 period, and a",
             "secant search finds where every current vanishes. The lane starts there, and its",
             "settled check holds those nodes within 0.2 mV of that state at the first compared",
             "bit. The model's eye is from the model on the same bits, with the LA's static curve",
             "measured at the same state. The lane's state is PRBS7's, while the model's jitter",
             "tolerance and sensitivity are taken on PRBS31.", ""]
    if not present:
        return section("Lane", prose + [f"The lane runs are {NOT_RECORDED}."])
    figures = [("Bit errors", "lane.errors"),
               ("Bits compared", "lane.bits"),
               ("Edge-order errors", "lane.edge_errors"),
               ("Eye height at the sampler input (mVppd)", "lane.eye_mv"),
               ("Eye width at the sampler input (UI)", "lane.eye_ui"),
               ("Energy, transistor blocks (pJ/bit)", "lane.pj_per_bit"),
               ("Coarse code, from the RTL on the model", "lane.coarse_code"),
               ("Fine code, from the RTL on the model", "lane.fine_code"),
               ("Ring frequency at the end of the preamble (GHz)", "lane.dco_ghz"),
               ("Model's sampling phase from the eye centre (UI)", "lane.model_phase_ui"),
               ("Lane's sampling phase at the first bit (UI)", "lane.start_phase_ui"),
               ("Model's eye height on the same bits (mVppd)", "lane.model_eye_mv"),
               ("Model against lane, eye height (%)", "lane.model_eye_error_pct"),
               ("Model's eye height at the idle state (mVppd)", "lane.model_eye_idle_mv"),
               ("Offset filter oc_p under data, from idle (mV)", "lane.oc_p_shift_mv"),
               ("Offset filter oc_n under data, from idle (mV)", "lane.oc_n_shift_mv"),
               ("S2D reference under data, from idle (mV)", "lane.ref_shift_mv"),
               ("Secant steps to the state under data", "lane.fixpoint_iterations"),
               ("CPU time of the search for that state (s)", "lane.fixpoint_cpu_s"),
               ("CPU time of the model part (s)", "lane.model_cpu_s"),
               ("CPU time of the lane bench, model part included (s)", "lane.cpu_s")]
    header = ["Figure"] + [run.name.split("_")[-1] for run in present]
    rows = [[label] + [number(run.get(name)) if name in run.values else "not printed"
                       for run in present]
            for label, name in figures]
    lines = prose + table(header, rows) + ["", *source_line(present)]
    if missing(runs, names):
        lines += ["", f"Corners {', '.join(name.split('_')[-1] for name in missing(runs, names))}: "
                      f"{NOT_RECORDED}."]
    return section("Lane", lines)


FRONTEND_RUNS = [("tt", "frontend_tt", "frontend_powerup_tt"),
                 ("ss", "frontend_ss", "frontend_powerup_ss"),
                 ("ff", "frontend_ff", "frontend_powerup_ff")]


def frontend_section(runs):
    rows, used = [], []
    for label, name, powerup in FRONTEND_RUNS:
        if name not in runs:
            rows.append([label, NOT_RECORDED, "", "", "", "", ""])
            continue
        run = runs[name]
        used.append(run)
        settle = NOT_RECORDED
        if powerup in runs:
            settle = number(runs[powerup].get("frontend_powerup.powerup_us"))
            used.append(runs[powerup])
        rows.append([label, number(run.get("transimpedance"), 3),
                     number(run.get("bandwidth"), 3), number(run.get("noise"), 3),
                     number(run.get("offset_loop_low_corner"), 3), settle,
                     number(run.get("frontend.output_cm_v"), 3)])
    header = ["Corner", "Zt (dBohm)", "BW (GHz)", "Noise (uA)", "Low corner (MHz)",
              "Power-up (us)", "Output CM (V)"]
    lines = ["The ``frontend`` bench gives the differential transimpedance from the photodiode",
             "current to the LA output at the 42 uA mean, its -3 dB bandwidth, the input-referred",
             "noise to 6 GHz and the closed-loop low corner of the offset loop. The LA drives the",
             "four samplers of the lane, held in reset with their clock low. ``frontend_powerup``",
             "gives the time for the offset-loop filter, the S2D reference and the",
             "DC-cancellation loop's gate to settle within 2 mV after a 1 us supply ramp. Output",
             "CM is the LA output common mode at rest.", ""]
    lines += table(header, rows) + ["", *source_line(used)]
    return section("Front end", lines)


def corner_table(runs, stem, figures, lines, title, kind=None):
    """A figure a line with a column a corner, from the records STEM_CORNER."""
    names = [f"{stem}_{corner}" for corner in CORNERS]
    present = [runs[name] for name in names if name in runs]
    rows = [[label] + [number(runs[name].get(row), 3) if name in runs else NOT_RECORDED
                       for name in names]
            for label, row in figures]
    lines = lines + table(["Figure", *CORNERS], rows)
    if present:
        lines += ["", *source_line(present, kind)]
    return section(title, lines)


NOISE_FIGURES = [("Input noise to 6 GHz (uA rms)", "noise"),
                 ("LA output noise to 40 GHz over the mid-band Zt (uA rms)", "frontend.la_noise_uarms"),
                 ("Sampler integration time (ps)", "frontend.integration_ps"),
                 ("Sampler noise at its input (mV rms)", "frontend.sampler_noise_mvrms"),
                 ("Sampler noise over the mid-band Zt (uA rms)", "frontend.sampler_noise_uarms"),
                 ("Decision noise (uA rms)", "frontend.decision_noise_uarms")]


def noise_section(runs):
    lines = ["The noise row integrates the input-referred noise to 6 GHz. The samplers see the",
             "whole band at the LA output, so the decision noise takes the LA output noise",
             "integrated to 40 GHz and the sampler's own noise, each referred to the photodiode",
             "current by the transimpedance at 100 MHz, in power. Capacitors across the feedback",
             "resistors of LA stages 2 and 4 put two poles at the LA output, which set the band",
             "that the samplers see. The model's sensitivity, bathtub and printed margins use the",
             "decision noise, while jitter tolerance keeps the 2.5 uA rms that the specification",
             "states.", "",
             "A StrongARM integrates the difference of its input pair's drain currents on its",
             "output nodes from the clock's mid-rise until the output common mode has fallen by",
             "one PMOS threshold, when the latch takes over. The ``frontend`` bench times that",
             "window in a transient of a fifth sampler fed from the LA output through unity",
             "buffers, so it loads nothing. Over an integration time T, each input device's white",
             "drain noise of one-sided density S gives a charge variance of S T / 2 against a",
             "signal charge of gm v T, so the pair's input-referred variance is S / (gm^2 T) =",
             "e^2 / T, with e one device's input-referred density. The bench reads e from a noise",
             "run at 1 GHz of one input device biased at the voltages of the window's middle, so",
             "the kit model's own noise and gm are used. Noise of the latch during regeneration",
             "is not included.", ""]
    return corner_table(runs, "frontend", NOISE_FIGURES, lines, "Noise at the decision")


LINEAR_FIGURES = [("Opening at the data clocks' edges (mVppd)", "frontend_linear.edge_eye_mv"),
                  ("Model's opening at the same instants (mVppd)",
                   "frontend_linear.edge_eye_mv_model"),
                  ("Model against transistors at the data clocks' edges (%)",
                   "frontend_linear.edge_eye_error_pct"),
                  ("Best-phase eye height at the sampler input (mVppd)", "frontend_linear.eye_mv"),
                  ("Model's best-phase eye height on the same bits (mVppd)",
                   "frontend_linear.eye_mv_model"),
                  ("Model against transistors, best-phase eye height (%)",
                   "frontend_linear.eye_error_pct"),
                  ("Eye width (UI)", "frontend_linear.eye_ui"),
                  ("Model's eye width (UI)", "frontend_linear.eye_ui_model"),
                  ("Peak of the sampler input (mV)", "frontend_linear.peak_mv"),
                  ("CPU time of the bench (s)", "frontend_linear.cpu_s")]


def linear_section(runs):
    lines = ["The row ``model_agreement`` compares the model's eye height at the sampler input",
             "with the transistor lane's on the same 127 bits of PRBS7 at 50 uA pp. There the",
             "linear eye would be about 3.1 Vpp against the LA's 1.15 Vpp swing, so both eyes sit",
             "on the LA's limiting curve, and the row checks the clipped swing and the limiting",
             "curve more than the model's gain and pulse response. Our row",
             "``model_agreement_linear`` makes the same comparison at 5 uA pp on the 42 uA mean,",
             "where the LA is linear and the eye is set by the front end's transimpedance and",
             "pulse response. Its bench, ``frontend_linear``, runs the photodiode, channel, TIA,",
             "S2D and LA with the four samplers clocked at 4 GHz through inverter drivers, and",
             "builds the model's front end from block runs at the same corner. The model has no",
             "sampler kickback. On the front end before its band-limiting poles the transistor",
             "eye overshot by about 20 mV some 12 ps after each clock edge, which the best-phase",
             "eye height picked up, so a model with 25 % too much gain would have passed a 20 %",
             "limit on the best-phase eyes (design review, case 37). The row therefore takes",
             "the opening at the data samplers' clock edges (the mid-rise of clk0 and clk180),",
             "lowest 1 minus highest 0 over the 127 compared bits, and reads the model at the same",
             "instants after each bit's photodiode centre, so the model's latency is compared as",
             "well. The best-phase eyes are shown beside it.", ""]
    return corner_table(runs, "frontend_linear", LINEAR_FIGURES, lines,
                        "Model where the LA is linear", "schematic and model")


def la_stage_section(runs):
    names = ["la_stage_tt", "la_stage_ss"]
    rows, used = [], []
    for name in names:
        corner = name.split("_")[-1]
        if name not in runs:
            rows.append([corner, NOT_RECORDED, "", "", ""])
            continue
        run = runs[name]
        used.append(run)
        rows.append([corner] + [
            f"{number(run.get(f'la_stage.{stage}_db'), 3)}, "
            f"{number(run.get(f'la_stage.{stage}_ghz'), 3)}"
            for stage in ("tia", "s2d", "la12", "la34")])
    lines = ["The ``la_stage`` bench gives the gain at 100 MHz and the -3 dB bandwidth of each",
             "block in place, loaded by the next. The TIA gain is in dBohm, the others in dB, and",
             "the bandwidths are in GHz.", ""]
    lines += table(["Corner", "TIA", "S2D", "LA stages 1, 2", "LA stages 3, 4"], rows)
    if used:
        lines += ["", *source_line(used)]
    return section("Limiting-amplifier stages", lines)


DCO_RUNS = [("tt", "dco_tt"), ("ss", "dco_ss"), ("ff", "dco_ff")]


def dco_section(runs):
    rows, used = [], []
    for label, name in DCO_RUNS:
        if name not in runs:
            rows.append([label, NOT_RECORDED, "", "", "", "", "", ""])
            continue
        run = runs[name]
        used.append(run)
        rows.append([label,
                     f"{number(run.get('dco.f_min_ghz'), 4)}-{number(run.get('dco.f_max_ghz'), 4)}",
                     number(run.get("dco.f_mid_code_ghz"), 4),
                     number(run.get("dco.fine_step_mhz"), 3),
                     f"{number(run.get('dco.prop_step_mhz'), 4)}-"
                     f"{number(run.get('dco.prop_step_max_mhz'), 4)}",
                     number(run.get("dco.quadrature_error_ps"), 2),
                     number(run.get("dco.dco_power_mw"), 3),
                     number(run.get("dco.cpu_seconds"), 3)])
    header = ["Corner", "Range (GHz)", "Mid code (GHz)", "Fine step (MHz)", "Prop step (MHz)",
              "Quad. (ps)", "Power (mW)", "CPU (s)"]
    lines = ["The ``dco`` bench runs one code-stepped transient a corner. Both fine ends are run",
             "for each coarse code from the last segment wholly above 4.4 GHz to the first wholly",
             "below 3.6 GHz, the corner codes give the range, and a sweep of eight fine codes runs",
             "at the coarse code nearest 4.4 GHz. The fine step counts a gap between coarse",
             "segments as a step. The proportional step is the smallest and largest",
             "of the four lanes (up and dn of lanes a and b), signed so that the intended",
             "direction is positive. CPU is the bench's own figure.", ""]
    lines += table(header, rows) + ["", *source_line(used)]
    sweeps = [f"{label} {number(runs[name].get('dco.fine_sweep_low_ghz'), 4)} to "
              f"{number(runs[name].get('dco.fine_sweep_high_ghz'), 4)} GHz"
              for label, name in DCO_RUNS if name in runs]
    wrong = [f"{name} of {label}" for label, run in DCO_RUNS if run in runs
             for name in ("up_a", "dn_a", "up_b", "dn_b")
             if not runs[run].get(f"dco.prop_{name}_mhz") > 0]
    if used:
        text = "The fine sweep landed at " + ", ".join(sweeps) + ". "
        if wrong:
            text += "These proportional steps have the wrong sign: " + ", ".join(wrong) + "."
        else:
            text += "All four proportional steps have the intended sign in every run."
        lines += ["", *textwrap.wrap(text, 92)]
    return section("DCO", lines)


BLOCK_FIGURES = [
    ("Sampler offset, abs(mean) + 3 sigma (mV)", "sampler_offset", "sampler_offset",
     lambda run: number(run.get("sampler_offset"), 3)),
    ("LA residual offset, abs(mean) + 3 sigma (mV)", "la_offset", "la_offset",
     lambda run: number(run.get("la_offset"), 2)),
    ("LA offset loop, unsettled samples", "la_offset", "la_offset",
     lambda run: number(run.get("la_offset_settled"))),
    ("Sampler common mode, LA replica trip point (V)", "sampler_offset", "sampler_offset",
     lambda run: number(run.get("sampler_offset.common_mode_v"), 3)),
    ("LA output common mode, idle, over the samples (V)", "la_offset", "la_offset",
     lambda run: f"{number(run.get('la_offset.cm_idle_min_v'), 3)} to "
                 f"{number(run.get('la_offset.cm_idle_max_v'), 3)}"),
    ("LA output common mode, limited, over the samples (V)", "la_offset", "la_offset",
     lambda run: f"{number(run.get('la_offset.cm_limited_min_v'), 3)} to "
                 f"{number(run.get('la_offset.cm_limited_max_v'), 3)}"),
    ("LA output common mode from the sampler's, worst (mV)", "la_offset", "la_offset",
     lambda run: number(run.get("la_common_mode"), 3)),
    ("Sampler clock to q, 10 mV input (ps)", "sampler_delay", "sampler_delay",
     lambda run: number(run.get("sampler_delay.clk_to_q_10mv_ps"), 3)),
    ("Phase detector errors (all cases)", "bbpd_decisions", "bbpd_decisions",
     lambda run: number(run.get("bbpd_function"))),
    ("Retimer errors, clk90 to q max (ps)", "retimer_alignment", "retimer_alignment",
     lambda run: f"{number(run.get('retimer_function'))}, "
                 f"{number(run.get('retimer_alignment.clk90_to_q_max_ps'), 2)}"),
    ("Divider errors, clk270 to clk2g (ps)", "divider", "divider",
     lambda run: f"{number(run.get('divider_function'))}, "
                 f"{number(run.get('divider.clk_to_clk2g_rise_ps'), 2)}"),
    ("Demux errors, clock to q (ps)", "demux", "demux",
     lambda run: f"{number(run.get('demux_function'))}, "
                 f"{number(run.get('demux.demux_clk_to_q_max_ps'), 2)}"),
]


def blocks_section(runs):
    rows, used = [], []
    for label, bench, shown, read in BLOCK_FIGURES:
        row = [label]
        for corner in CORNERS:
            name = f"{bench}_{corner}"
            if name in runs:
                row.append(read(runs[name]))
                if runs[name] not in used:
                    used.append(runs[name])
            else:
                row.append(NOT_RECORDED)
        rows.append(row + [f"``{shown}``"])
    lines = ["Offsets are over 100 seeded samples of threshold mismatch, each device drawn with",
             "sigma = 20 mV / sqrt(fins). The ``la_offset`` bench pushes the offset-loop filter",
             "nodes of each sample 20 mV apart, so that the LA output starts on one rail, and",
             "counts the samples that do not settle. It stops after three of them. For each",
             "sample it also reads the LA output common mode idle, and limited as the mean of the",
             "two operating points at 17 and 67 uA with the slow nodes held at the sample's",
             "settled values, which is what 50 uA pp data averages to. The samplers are",
             "characterised at the trip point of the LA's replica of its last stage.", ""]
    lines += table(["Figure", *CORNERS, "Bench"], rows) + ["", *source_line(used)]
    return section("Samplers, phase detector, retimer, divider, demux", lines)


POWER_FIGURES = [("TIA", "frontend_tt", "frontend.tia_mw", 1.0),
                 ("DC cancellation", "frontend_tt", "frontend.dccancel_mw", 1.0),
                 ("S2D", "frontend_tt", "frontend.s2d_mw", 1.0),
                 ("LA", "frontend_tt", "frontend.la_mw", 1.0),
                 ("Bias", "frontend_tt", "frontend.bias_mw", 1.0),
                 ("Samplers (4)", "sampler_delay_tt", "sampler_delay.power_uw", 4e-3),
                 ("Phase detector", "bbpd_decisions_tt", "bbpd_decisions.power_uw", 1e-3),
                 ("Retimer", "retimer_alignment_tt", "retimer_alignment.power_uw", 1e-3),
                 ("DCO ring and clock buffers (8)", "dco_tt", "dco.dco_power_mw", 1.0),
                 ("Divider", "divider_tt", "divider.divider_power_uw", 1e-3),
                 ("Demux (4)", "demux_tt", "demux.demux_power_uw", 1e-3)]


def power_section(runs):
    rows, used = [], []
    for label, name, figure, scale in POWER_FIGURES:
        if name in runs and figure in runs[name].values:
            rows.append([label, number(runs[name].get(figure) * scale, 3), f"``{name}``"])
            if runs[name] not in used:
                used.append(runs[name])
        else:
            rows.append([label, NOT_RECORDED, f"``{name}``"])
    lines = ["Each block's supply power at tt, read from its own bench. The samplers are",
             "clocked at 4 GHz, and one sampler's figure is counted four times. The lane's own",
             "energy figure is in the lane table.", ""]
    lines += table(["Block", "Power (mW)", "Run"], rows) + ["", *source_line(used)]
    return section("Power at tt", lines)


CROSSINGS = (("ss cold", "ss_cold"), ("ff hot low", "ff_hot_low"), ("ss low RC", "ss_rc_low"),
             ("ff high RC", "ff_rc_high"))
RANGE_FIGURES = [("Transimpedance (dBohm)", "frontend", "frontend.zt_dbohm"),
                 ("-3 dB bandwidth (GHz)", "frontend", "frontend.bw_ghz"),
                 ("Input noise to 6 GHz (uA rms)", "frontend", "frontend.noise_uarms"),
                 ("Decision noise (uA rms)", "frontend", "frontend.decision_noise_uarms"),
                 ("Sensitivity at 1e-12, decision noise (uA pp, model)", "model",
                  "model.sensitivity_uapp"),
                 ("Sensitivity at 1e-12, noise to 6 GHz (uA pp, model)", "model",
                  "model.sensitivity_6ghz_uapp"),
                 ("Energy over the compared bits (pJ/bit)", "lane", "lane.pj_per_bit")]


def crossed_runs(folder):
    """The records of doc/runs/crossed at the four crossings, named crossed/BENCH_CROSSING."""
    runs = {}
    for path in sorted((Path(folder) / "crossed").glob("*.csv")):
        if not any(path.stem.endswith(f"_{crossing}") for _, crossing in CROSSINGS):
            continue
        run = Run(path)
        run.name = f"crossed/{path.stem}"
        runs[run.name] = run
    return runs


def crossing_table(runs, crossed, figures, lines, title, kind=None):
    """A figure a line with a column for each corner and each crossing."""
    columns = [(corner, f"{{bench}}_{corner}") for corner in CORNERS]
    columns += [(label, f"crossed/{{bench}}_{crossing}") for label, crossing in CROSSINGS]
    every = {**runs, **crossed}
    rows, used = [], []
    for label, bench, figure in figures:
        row = [label]
        for _, pattern in columns:
            run = every.get(pattern.format(bench=bench))
            if run is None or figure not in run.values:
                row.append(NOT_RECORDED)
                continue
            row.append(number(run.get(figure), 3))
            if run not in used:
                used.append(run)
        rows.append(row)
    lines = lines + table(["Figure", *(label for label, _ in columns)], rows)
    if used:
        lines += ["", *source_line(used, kind)]
    return section(title, lines)


def range_section(runs, crossed):
    lines = ["The front end at the bench's light, 50 uA pp on a 42 uA mean, at the three corners",
             "and the four crossings of ``doc/crossed_corners.rst``. The plan's budgets are a",
             "bandwidth of at least 5.5 GHz and a transimpedance of at least 80 dBohm at every",
             "corner and crossing, a decision noise of at most 1.5 uA rms and a sensitivity of at",
             "most 25 uA pp with it, and 0.40 pJ/bit at tt. Our rows ``bandwidth_floor``,",
             "``decision_noise`` and ``sensitivity_decision`` judge tt, ss and ff; the crossings",
             "that miss a budget stand in ``signoff/pending``. Sensitivity is the model's estimate",
             "on PRBS31 at the lock phase with the measured offsets, with the decision noise or",
             "with the noise row's 6 GHz figure. Energy is the transistor lane's over its compared",
             "bits.", ""]
    return crossing_table(runs, crossed, RANGE_FIGURES, lines,
                          "Front end over corners and crossings", "schematic and model")


OVERLOAD_FIGURES = [("Eye height at the sampler input (mVppd)", "frontend_overload",
                     "frontend_overload.overload_eye_mv"),
                    ("Eye width at the sampler input (UI)", "frontend_overload",
                     "frontend_overload.overload_eye_ui"),
                    ("S2D reference moved over the run (mV)", "frontend_overload",
                     "frontend_overload.ref_moved_mv"),
                    ("DC-cancellation gate moved over the run (mV)", "frontend_overload",
                     "frontend_overload.dc_moved_mv"),
                    ("CPU time of the bench (s)", "frontend_overload", "frontend_overload.cpu_s"),
                    ("DC-cancellation sink at a 420 uA mean (uA)", "frontend",
                     "frontend.dc_sink_ua"),
                    ("TIA output against its target there (mV)", "frontend",
                     "frontend.dc_error_mv"),
                    ("DC-cancellation crossover there (kHz)", "frontend",
                     "frontend.dc_crossover_khz"),
                    ("DC-cancellation sink at a 580 uA mean (uA)", "frontend",
                     "frontend.dc_range_sink_ua"),
                    ("TIA output against its target there (mV)", "frontend",
                     "frontend.dc_range_error_mv"),
                    ("Power-up settling, every slow node (us)", "frontend_powerup",
                     "frontend_powerup.powerup_us"),
                    ("Power-up settling of the DC-cancellation gate (us)", "frontend_powerup",
                     "frontend_powerup.dc_us")]


def overload_section(runs, crossed):
    lines = ["The DC-cancellation loop (``analog/dccancel.sp``) senses the TIA output through a",
             "1 MHz filter against a scaled replica of the TIA at 59 uA, some 15 mV under the TIA",
             "output at the nominal 42 uA, and sinks the excess mean at the TIA input. At the",
             "nominal input it rests on a clamp that holds its sink near 0.5 uA with both",
             "integrator nodes at their working levels. The ``frontend_overload`` bench runs the",
             "photodiode, channel, TIA with the loop, S2D and LA into the four samplers, clocked at",
             "4 GHz through inverter drivers, with 500 uA pp of PRBS7 on a 420 uA mean, ten times",
             "the bench's light, from the operating point at that mean, and reads the eye at the",
             "sampler input over the last 127 of 160 bits. The slow nodes' movement over the run",
             "is printed beside it and gates nothing. The ``frontend`` bench gives the loop's",
             "operating points and crossover at 420 and 580 uA. Our rows are",
             "``overload_eye_height`` (at least 130 mVppd), ``overload_eye_width`` (at least",
             "0.55 UI), ``dc_cancellation_crossover`` (10 to 200 kHz) and",
             "``dc_cancellation_range`` (at least 500 uA) at tt, ss and ff.", ""]
    return crossing_table(runs, crossed, OVERLOAD_FIGURES, lines,
                          "Overload and DC cancellation", "schematic")


MODEL_FIGURES = [("Lock time from cold, 200 ppm offset (us)", "lock_time"),
                 ("Jitter tolerance at 4 MHz (UIpp)", "jitter_tolerance"),
                 ("Sensitivity at 1e-12 (uA pp)", "sensitivity"),
                 ("Highest DCO frequency visited in training (GHz)", "model.search_fmax_ghz"),
                 ("DCO table error at the lock codes (MHz)", "model_dco_error"),
                 ("Coarse code at lock", "model.coarse_code"),
                 ("Fine code at lock", "model.fine_code"),
                 ("Eye height, PRBS7 at 50 uA pp (mVppd)", "model.eye_mv_model"),
                 ("Eye width (UI)", "model.eye_ui_model"),
                 ("Energy from the power budget (pJ/bit)", "model.pj_per_bit_model"),
                 ("Input noise to 6 GHz (uA rms)", "model.noise_model_uarms"),
                 ("Decision noise (uA rms)", "model.decision_noise_model_uarms"),
                 ("Sensitivity with the noise to 6 GHz, comparison only (uA pp)",
                  "model.sensitivity_6ghz_uapp"),
                 ("LA residual offset, abs(mean) + 3 sigma of 12 seeds (mV)", "model.la_residual_model_mv"),
                 ("CPU time of the model bench (s)", "model.cpu_s")]


def model_section(runs):
    lines = ["The model bench measures the blocks at its corner, trains the RTL on the model at",
             "+200 and -200 ppm (in cocotb on Icarus), measures the ring at the lock codes and",
             "trains again. Lock time counts from power-up, with the front end's power-up",
             "settling inside it. Jitter tolerance and sensitivity are estimates at 1e-12 from the",
             "statistical eye at each bit's phase error. Jitter tolerance assumes 2.5 uA rms noise,",
             "0.01 UI rms random jitter and offsets at their limits (20 mV sampler, 10 mV LA).",
             "Sensitivity uses the decision noise, the sampler offset of 8 seeds and the LA",
             "residual of 12 seeds, each at abs(mean) + 3 sigma. Jitter tolerance is swept up to",
             "2.0 UIpp, so 2.0 is a lower bound.", ""]
    return corner_table(runs, "model", MODEL_FIGURES, lines, "Model", "model")


LOGIC_FIGURES = [("Logic bench failures", "logic_bench"),
                 ("Outputs unknown after reset", "logic_reset"),
                 ("Cases run", "logic.cases"),
                 ("CPU time of the logic bench (s)", "logic.cpu_s")]


def logic_section(runs):
    lines = ["The logic bench closes the loops around the model on its committed parameter sets,",
             "so it runs once and at no transistor corner.", ""]
    run = runs.get("logic")
    rows = [[label, number(run.get(row)) if run else NOT_RECORDED] for label, row in LOGIC_FIGURES]
    lines += table(["Figure", "Result"], rows)
    if run:
        lines += ["", *source_line([run], "RTL on the model")]
    return section("Logic", lines)


FLOW_FIGURES = [("Violations after detailed routing", "route", 1),
                ("Setup slack, slow libraries, 5 % derate (ns)", "setup_slack_slow", 3),
                ("Hold slack, slow libraries, 5 % derate (ns)", "hold_slack_slow", 3),
                ("Setup slack, fast libraries, 5 % derate (ns)", "setup_slack_fast", 3),
                ("Hold slack, fast libraries, 5 % derate (ns)", "hold_slack_fast", 3),
                ("Lines printed by check_setup, slow libraries", "flow.setup_check_lines_slow", 1),
                ("Lines printed by check_setup, fast libraries", "flow.setup_check_lines_fast", 1),
                ("DCO frequency that the clocks are set for (GHz)", "flow.dco_ghz", 3),
                ("Synthesised area (um2)", "flow.synth_area_um2", 4),
                ("Synthesised cells", "flow.synth_cells", 1),
                ("Power at 500 MHz, typical libraries, vectorless (uW)", "flow.power_uw", 3),
                ("Power at 500 MHz, typical libraries, locked-state activity (uW)",
                 "flow.power_activity_uw", 3),
                ("Flip-flops given the locked state's activity (%)",
                 "flow.activity_registers_pct", 3),
                ("Lock time of the activity run (us)", "flow.activity_lock_us", 3),
                ("Span of the activity run after LOCKED (us)", "flow.activity_span_us", 3),
                ("CPU time of the flow bench (s)", "flow.cpu_s", 3)]


def flow_section(runs):
    lines = ["rx_digital goes through the kit's stock OpenROAD flow by ``flow/run.sh``, clocked for a",
             "DCO above the highest frequency that training visits, with 5 % margin. The routed",
             "design is timed one library corner at a time with its extracted parasitics, the 5 %",
             "derate and that corner's clk500 latency and demux delays from the divider and demux",
             "benches. Power is estimated at 500 MHz (DCO at 4 GHz) with the typical libraries in",
             "two ways. The vectorless figure has the demux bits toggling on half the clk2g",
             "cycles and every other input and register at the tool's default activity. The",
             "locked-state figure takes the activity of every input and flip-flop from an Icarus",
             "run of the logic bench's cold lock at tt over 2 us of LOCKED, and the tool",
             "propagates it through the gates. The power is the logic's own and is not in the",
             "transistor blocks' energy per bit.", ""]
    run = runs.get("flow")
    rows = [[label, number(run.get(row), digits) if run else NOT_RECORDED]
            for label, row, digits in FLOW_FIGURES]
    if run:
        rows.append(["Logic energy at 8 Gb/s, vectorless (pJ/bit)",
                     number(run.get("flow.power_uw") / 8e3, 3)])
        rows.append(["Logic energy at 8 Gb/s, locked-state activity (pJ/bit)",
                     number(run.get("flow.power_activity_uw") / 8e3, 3)])
    lines += table(["Figure", "Result"], rows)
    if run:
        lines += ["", *source_line([run], "routed logic")]
    return section("Logic layout", lines)


PLOTS = [("channel_loss.png", "Loss and pulse response of the bench channel, from the channel model "
            "(``channel/plot_loss.py``, ``make plots``)."),
         ("eye_tt.png", "Sampler input (la_p - la_n) over the 127 compared bits at tt, schematic, "
          "run ``lane_tt`` (``doc/plot_eye.py``)."),
         ("eye_ss.png", "The same at ss, schematic, run ``lane_ss``."),
         ("eye_ff.png", "The same at ff, schematic, run ``lane_ff``."),
         ("eye_ss_wire_x2.png", "The ss eye at wire_scale 1 and 2 on shared axes, schematic, runs "
          "``lane_ss`` and ``lane_wire2_ss`` (``make eye-wire-x2``)."),
         ("margin.png", "Bathtub at tt, ss and ff, a BER estimate from the model's statistical eye "
          "on the committed parameter sets, with the noise, offset and random jitter it assumes "
          "in the plot (``doc/plot_margin.py``, ``make model-plots``)."),
         ("jtol.png", "Jitter tolerance against frequency at tt, ss and ff, from the RTL trained on "
          "the model, with the 4 MHz point and its limit marked (``doc/plot_jtol.py``, "
          "``make model-plots``)."),
         ("training_trace.png", "Training from cold at +200 ppm: state, coarse and fine codes and "
          "frequency error against time, RTL in Icarus on the model at each corner "
          "(``doc/plot_training.py``, ``make training-plot``)."),
         ("layout_rx_digital.png", "rx_digital after detailed routing, routed logic, run ``flow`` "
          "(``doc/plot_layout.py``, ``make layout-plot``)."),
         ("input_range.png", "Input range at tt: eye height and width at the sampler input from "
          "the bench's light to ten times it, schematic, ``frontend_overload`` runs at "
          "ORX8_LIGHT_SCALE 1 to 10 (record ``range/input_range_tt``), with the model's "
          "sensitivity from run ``model_tt`` and the overload rows' point marked "
          "(``doc/plot_range.py``, ``make input-range``).")]


def plots_section(folder):
    lines = ["Each plot is made by the generator named under it, which writes the run or the",
             "parameter set that it came from into the plot.", ""]
    for name, caption in PLOTS:
        if not (Path(folder) / name).is_file():
            raise RecordError(f"plot {name} is missing")
        lines += [f".. figure:: {name}", ""]
        lines += ["   " + line for line in textwrap.wrap(caption, 89)] + [""]
    return section("Plots", lines)


WIRE_FIGURES = [("Eye height at the sampler input (mVppd)", "lane", "lane.eye_mv", 3),
                ("Eye width at the sampler input (UI)", "lane", "lane.eye_ui", 3),
                ("Bit errors of 127", "lane", "lane.errors", 1),
                ("Model against lane, eye height (%)", "lane", "lane.model_eye_error_pct", 2),
                ("Energy, transistor blocks (pJ/bit)", "lane", "lane.pj_per_bit", 3),
                ("Transimpedance (dBohm)", "frontend", "frontend.zt_dbohm", 4),
                ("Bandwidth (GHz)", "frontend", "frontend.bw_ghz", 3),
                ("Noise to 6 GHz (uA rms)", "frontend", "frontend.noise_uarms", 3),
                ("Offset-loop low corner (MHz)", "frontend", "frontend.low_corner_mhz", 3),
                ("DCO lowest code (GHz)", "dco", "dco.f_min_ghz", 4),
                ("DCO highest code (GHz)", "dco", "dco.f_max_ghz", 4),
                ("DCO fine step (MHz)", "dco", "dco.fine_step_mhz", 3),
                ("DCO proportional step, smallest (MHz)", "dco", "dco.prop_step_mhz", 3),
                ("DCO proportional step, largest (MHz)", "dco", "dco.prop_step_max_mhz", 3),
                ("Sampler offset, abs(mean) + 3 sigma (mV)", "sampler_offset",
                 "sampler_offset.offset_3sigma_mv", 3)]


def wire_change(runs, bench, figure, corner):
    """Relative change in % from wire_scale 1 to 2, or None where a run is missing."""
    single, double = f"{bench}_{corner}", f"{bench}_wire2_{corner}"
    if single not in runs or double not in runs:
        return None
    if figure not in runs[single].values or figure not in runs[double].values:
        return None
    before, after = runs[single].get(figure), runs[double].get(figure)
    return 100 * (after - before) / before if before else None


def wire_section(runs, prose):
    header = ["Figure"] + [f"{corner} x{scale}" for corner in CORNERS for scale in (1, 2)]
    rows, used = [], []
    for label, bench, figure, digits in WIRE_FIGURES:
        row = [label]
        for corner in CORNERS:
            for name in (f"{bench}_{corner}", f"{bench}_wire2_{corner}"):
                if name in runs and figure in runs[name].values:
                    row.append(number(runs[name].get(figure), digits))
                    if runs[name] not in used:
                        used.append(runs[name])
                else:
                    row.append(NOT_RECORDED if name not in runs else "not printed")
        rows.append(row)
    lines = ["Nothing analog is drawn on this kit, so the layout step for the analog slice is to",
             "double every estimated wire load (``--at wire_scale=2``) and see what moves. Each",
             "column pair gives a corner at wire_scale 1 and 2 (schematic, doubled wire loads in",
             "the x2 columns). The x2 lanes are ``make wire-x2``: each starts from the codes that",
             "the logic found on the model measured with doubled wire loads.", ""]
    lines += table(header, rows) + ["", *source_line(used)]
    lines += [""] + prose(runs)
    return section("Doubled wire loads", lines)

def percent_text(runs, bench, figure, corners=CORNERS):
    """'-17 % at tt, ...' for the corners whose both runs are recorded."""
    changes = [(corner, wire_change(runs, bench, figure, corner)) for corner in corners]
    changes = [f"{value:+.1f} % at {corner}" for corner, value in changes if value is not None]
    return ", ".join(changes) if changes else NOT_RECORDED


def wire_prose(runs):
    """What moved with doubled wire loads, each change computed from the records."""
    text = [
        "Doubling adds 0.15 fF to every inner net and 1 fF to every clock net. The DCO moves",
        "most, and the change is carried by its bank plates. Each ring node holds 63 coarse and",
        "63 fine units, each hanging from a plate whose only other load is its wire, so a unit",
        "that is switched off still loads the node with the unit in series with the plate wire.",
        "With the plate wire at 0.3 fF in place of 0.15 fF, a coarse unit's off-state residue",
        "grows from about 0.12 to 0.21 fF, and 63 of them add some 5 fF to each ring node. The",
        "fastest code, with every unit off, moves by "
        + percent_text(runs, "dco", "dco.f_max_ghz") + ". The slowest code, with every plate",
        "switched to ground, moves by " + percent_text(runs, "dco", "dco.f_min_ghz") + ". A fine",
        "unit's step is the difference between its on and off loads, and the larger residue",
        "narrows it, so the fine step moves by " + percent_text(runs, "dco", "dco.fine_step_mhz")
        + ". The proportional plates carry 1 fF of their own against 0.15 fF of wire, so their",
        "step moves less, by " + percent_text(runs, "dco", "dco.prop_step_mhz") + ".",
        "The front end's nets carry tens of femtofarads of devices and photodiode, against",
        "0.15 fF of wire, so its bandwidth moves by "
        + percent_text(runs, "frontend", "frontend.bw_ghz") + " and its transimpedance by",
        percent_text(runs, "frontend", "frontend.zt_dbohm") + ". The waveform at the sampler",
        "input is therefore nearly the same, and its eye height moves by",
        percent_text(runs, "lane", "lane.eye_mv") + " with where the clocks sample it. The",
        "clock nets carry 2 fF of wire in place of 1 fF, so clk0's 20-80 % rise time moves by",
        percent_text(runs, "dco", "dco.clk0_rise_20_80_ps") + ", and the lane locks at a slightly",
        "different phase. The energy moves by " + percent_text(runs, "lane", "lane.pj_per_bit")
        + ", and the DCO's own supply power in its bench by",
        percent_text(runs, "dco", "dco.dco_power_mw") + ".",
    ]
    errors = [runs[f"lane_wire2_{corner}"].get("lane.errors") for corner in CORNERS
              if f"lane_wire2_{corner}" in runs]
    if errors:
        text.append(f"The x2 lanes that are recorded lost {number(sum(errors))} of "
                    f"{127 * len(errors)} compared bits.")
    return textwrap.wrap(" ".join(text), 92)


# METHODS: TIME STEP
# Tolerances of a figure at a bench's own step against the same bench with every transient at
# 1 ps: ("equal",), ("percent", limit) or ("absolute", limit, unit of the figure's own scale).
SAME = ("equal",)
WITHIN_1_PERCENT = ("percent", 1.0)
WITHIN_2_PERCENT = ("percent", 2.0)
HALF_MHZ_IN_GHZ = ("absolute", 0.5e-3, "0.5 MHz")
HALF_MHZ = ("absolute", 0.5, "0.5 MHz")
HALF_MV = ("absolute", 0.5, "0.5 mV")
SHOWN = ("shown",)
STEP_FIGURES = {
    "lane": [("lane.errors", SAME), ("lane.edge_errors", SAME), ("lane.eye_mv", WITHIN_1_PERCENT),
             ("lane.eye_ui", WITHIN_1_PERCENT), ("lane.pj_per_bit", WITHIN_1_PERCENT),
             ("lane.dco_ghz", HALF_MHZ_IN_GHZ), ("lane.coarse_code", SAME),
             ("lane.fine_code", SAME), ("lane.oc_p_shift_mv", HALF_MV),
             ("lane.oc_n_shift_mv", HALF_MV), ("lane.ref_shift_mv", HALF_MV),
             ("lane.model_eye_error_pct", SHOWN),
             ("lane.max_step_ps", SHOWN), ("lane.step_fallbacks", SAME), ("lane.cpu_s", SHOWN)],
    "model": [("model.lock_us", WITHIN_1_PERCENT), ("model.search_fmax_ghz", HALF_MHZ_IN_GHZ),
              ("model.jtol_4mhz_uipp", WITHIN_1_PERCENT),
              ("model.sensitivity_uapp", WITHIN_1_PERCENT), ("model.dco_error_mhz", HALF_MHZ),
              ("model.coarse_code", SAME), ("model.fine_code", SAME),
              ("model.eye_mv_model", WITHIN_1_PERCENT), ("model.pj_per_bit_model", WITHIN_1_PERCENT),
              ("model.max_step_ps", SHOWN), ("model.step_fallbacks", SAME), ("model.cpu_s", SHOWN)],
    "frontend_linear": [("frontend_linear.eye_mv", WITHIN_1_PERCENT),
                        ("frontend_linear.eye_ui", WITHIN_1_PERCENT),
                        ("frontend_linear.edge_eye_mv", WITHIN_1_PERCENT),
                        ("frontend_linear.edge_eye_mv_model", WITHIN_1_PERCENT),
                        ("frontend_linear.edge_eye_error_pct", SHOWN),
                        ("frontend_linear.eye_error_pct", SHOWN),
                        ("frontend_linear.latency_ps", WITHIN_1_PERCENT),
                        ("frontend_linear.clk_rise_ps", WITHIN_1_PERCENT),
                        ("frontend_linear.sampling_phase_ui", SHOWN),
                        ("frontend_linear.max_step_ps", SHOWN),
                        ("frontend_linear.step_fallbacks", SAME),
                        ("frontend_linear.cpu_s", SHOWN)],
    "frontend_overload": [("frontend_overload.overload_eye_mv", WITHIN_1_PERCENT),
                          ("frontend_overload.overload_eye_ui", WITHIN_1_PERCENT),
                          ("frontend_overload.latency_ps", WITHIN_1_PERCENT),
                          ("frontend_overload.ref_moved_mv", HALF_MV),
                          ("frontend_overload.dc_moved_mv", HALF_MV),
                          ("frontend_overload.max_step_ps", SHOWN),
                          ("frontend_overload.step_fallbacks", SAME),
                          ("frontend_overload.cpu_s", SHOWN)],
    "divider": [("divider.divider_errors", SAME), ("divider.clk2g_start_ps", WITHIN_1_PERCENT),
                ("divider.clk_to_clk2g_rise_ps", WITHIN_1_PERCENT),
                ("divider.clk_to_clk2g_fall_ps", WITHIN_1_PERCENT),
                ("divider.clk2g_duty_pct", WITHIN_1_PERCENT),
                ("divider.clk2g_to_clk500_ps", WITHIN_1_PERCENT),
                ("divider.clk270_edge_ps", WITHIN_1_PERCENT),
                ("divider.divider_power_uw", WITHIN_1_PERCENT),
                ("divider.max_step_ps", SHOWN), ("divider.step_fallbacks", SAME)],
    "demux": [("demux.demux_errors", SAME), ("demux.flop_errors", SAME),
              ("demux.demux_clk_to_q_max_ps", WITHIN_1_PERCENT),
              ("demux.demux_clk_to_q_min_ps", WITHIN_1_PERCENT),
              ("demux.data_lead_ps", WITHIN_1_PERCENT), ("demux.demux_power_uw", WITHIN_1_PERCENT),
              ("demux.max_step_ps", SHOWN), ("demux.step_fallbacks", SAME)],
}


def tolerance_text(tolerance):
    kind = tolerance[0]
    if kind == "equal":
        return "equal"
    if kind == "percent":
        return f"{number(tolerance[1])} %"
    if kind == "absolute":
        return tolerance[2]
    return "shown"


def within(tolerance, value, reference):
    """True, False, or None for a figure that is only shown."""
    kind = tolerance[0]
    if kind == "equal":
        return value == reference
    if kind == "percent":
        if reference == 0:
            return value == 0
        return abs(value - reference) <= tolerance[1] / 100 * abs(reference)
    if kind == "absolute":
        return abs(value - reference) <= tolerance[1]
    return None


def step_rows(runs, stem, figures):
    """One line a figure: the figure at the bench's step and at 1 ps at each corner."""
    rows, used = [], []
    for name, tolerance in figures:
        cells, verdicts = [name.split(".", 1)[1], tolerance_text(tolerance)], []
        for corner in CORNERS:
            own, reference = runs.get(f"{stem}_{corner}"), runs.get(f"{stem}_step1p_{corner}")
            if own is None or reference is None or name not in own.values \
                    or name not in reference.values:
                cells.append(NOT_RECORDED)
                verdicts.append(NOT_RECORDED)
                continue
            used += [own, reference]
            value, base = own.get(name), reference.get(name)
            cells.append(f"{number(value, 4)}, {number(base, 4)}")
            verdicts.append(within(tolerance, value, base))
        if NOT_RECORDED in verdicts:
            cells.append(NOT_RECORDED)
        elif all(verdict is None for verdict in verdicts):
            cells.append("")
        else:
            cells.append("holds" if all(verdicts) else "misses")
        rows.append(cells)
    return rows, list(dict.fromkeys(used))


def methods_section(runs):
    lines = ["Every transient ran at a 1 ps maximum step before. A bench moved off 1 ps runs at",
             "the step its own record prints as ``max_step_ps``, and a deck that stops at that",
             "step runs again at 1 ps, which the bench prints (``step_fallbacks``). Each such",
             "bench was run again with every transient at 1 ps (``--at max_step=1e-12``, records",
             "``BENCH_step1p_CORNER``) on the same code. Each cell below gives the figure at the",
             "bench's own step and then at 1 ps, and the last column says whether every corner",
             "holds the tolerance. A figure marked shown gates nothing here: a CPU time, a step,",
             "a difference of eyes, or a figure near zero that is judged against what it is",
             "built from (``doc/failures.rst``, \"Maximum steps of the small transient benches\").",
             "",
             "The lane's latency run, the model's ring decks and the ``dco`` and ``sampler_offset``",
             "benches keep 1 ps, because no larger step held their figures (``doc/failures.rst``,",
             "\"Ring decks off 1 ps\", \"DCO bench at a longer time step\" and \"Maximum steps of",
             "the small transient benches\"). ``la_offset`` runs no transient at 1 ps. The plain",
             "deck benches (``bbpd_decisions``, ``frontend``) keep 1 ps and were not tried at a",
             "larger step, because a deck run by signoff cannot fall back and they take 18 and",
             "12 CPU s a corner at tt, too little to be worth a command. ``retimer_alignment``",
             "ran at 3 ps as a command, but its log's recovered singular-matrix warning at ff hot",
             "low voided that run at 1 ps too, so it is a plain deck at 1 ps again",
             "(``doc/failures.rst``, \"Retimer bench as a command at a crossing\"). The lane's",
             "preamble and main run take 1.5 ps while the table that chose its lock codes stays",
             "at 1 ps, so its ring frequency is held within 0.5 MHz of its own run at 1 ps. Its",
             "search for the state under data runs its front-end transients at 2 ps, and the",
             "shifts it finds from idle are held within 0.5 mV of the same search at 1 ps.", ""]
    for bench, figures in STEP_FIGURES.items():
        rows, used = step_rows(runs, bench, figures)
        lines += [f"``{bench}``", ""]
        lines += table(["Figure", "Tolerance", *CORNERS, "Verdict"], rows)
        if used:
            lines += ["", *source_line(used)]
        lines.append("")
    return section("Methods: time step", lines)


# DATASHEET

def datasheet(runs, crossed=None):
    lines = [".. Generated by doc/gen_datasheet.py from the run records in doc/runs (make",
             "   datasheet). Edit the generator or rerun the benches, not this file.", "",
             "orx8 datasheet", "==============", "",
             "This datasheet is generated by ``doc/gen_datasheet.py`` from the run records in",
             "``doc/runs``. Each record holds the ``spec/values.csv`` of one ``signoff sim`` run",
             "with the figures that its bench printed, and is named after the bench and corner:",
             "``frontend_ss`` is ``signoff sim signoff/orx8.toml frontend --corner ss``, and a",
             "``_wire2`` name adds ``--at wire_scale=2``. ``make record-runs`` remakes the",
             "records. Under each table the runs are named, with the source of their figures:",
             '"schematic" for transistors with estimated wire loads and ideal R and C scaled by',
             'corner, "model" for the Python model, "RTL" for the logic in Icarus and "routed',
             'logic" for the logic after the kit\'s OpenROAD flow, timed with its extracted',
             'parasitics. No analog figure is from an extracted layout.', "",
             "Corners: tt 0.7 V 25 C, ss 0.665 V 100 C with R and C 15 % high, ff 0.735 V 0 C",
             "with R and C 15 % low. Figures with doubled wire loads are in their own section.",
             "The bias pin ``iref`` takes 20 uA sourced into the pin, and every figure is at 20 uA.",
             ""]
    crossed = crossed or {}
    for build in (lane_section, frontend_section, noise_section):
        lines += build(runs)
    lines += range_section(runs, crossed)
    lines += overload_section(runs, crossed)
    for build in (linear_section, la_stage_section, dco_section, blocks_section, power_section,
                  model_section, logic_section, flow_section):
        lines += build(runs)
    lines += wire_section(runs, wire_prose)
    lines += methods_section(runs)
    lines += plots_section(Path(__file__).resolve().parent)
    return "\n".join(lines).rstrip() + "\n"


def write(folder, output):
    runs = load_runs(folder)
    if not runs:
        raise RecordError(f"no run records in {folder}")
    Path(output).write_text(datasheet(runs, crossed_runs(folder)))


# README TABLE

README_BEGIN = "<!-- rows begin -->"
README_END = "<!-- rows end -->"
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}
FIGURE_SOURCES = {"lane.model_eye_error_pct": "schematic and model",
                  "frontend_linear.eye_error_pct": "schematic and model",
                  "frontend_linear.edge_eye_error_pct": "schematic and model",
                  "model.dco_error_mhz": "model and schematic"}
ABOUT_CUTS = ("; ", ", so ", ", with ")


def read_config(path, own=True):
    """Corner names and [[spec]] rows of a configuration and of the files that it includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    includes = config.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(include, own=False)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += [dict(row, own=own) for row in config.get("spec", [])]
    return corners, rows


def setting(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return str(value)


def condition(where):
    """('ss', (('wire_scale', 2.0),)) from 'ss wire_scale=2.0'."""
    if not where.split():
        raise RecordError("a record row has no run condition")
    corner, *settings = where.split()
    values = []
    for item in settings:
        name, sign, value = item.partition("=")
        if not sign:
            raise RecordError(f"can't read the run condition {where!r}")
        values.append((name, setting(value)))
    return corner, tuple(sorted(values))


def condition_text(corner, settings):
    return ", ".join([corner] + [f"{name}={number(value) if isinstance(value, float) else value}"
                                 for name, value in settings])


def binding(rows, corners):
    # A row without corners holds at every corner, and at = {...} adds every combination.
    for row in rows:
        at = row.get("at", {})
        choices = [value if isinstance(value, list) else [value] for value in at.values()]
        for corner in row.get("corners", corners):
            for values in itertools.product(*choices):
                yield row, corner, tuple(sorted(zip(at, map(setting, values))))


def row_values(runs):
    found = {}
    for run in runs.values():
        for entry in run.rows:
            if "." in entry["row"]:  # a bench figure
                continue
            key = (entry["row"], *condition(entry["where"]))
            if key in found:
                raise RecordError(f"runs {found[key][0].name} and {run.name} both give "
                                  f"{entry['row']} at {entry['where']}")
            found[key] = (run, float(entry["value"]), entry["netlist"])
    return found


def read_pending(path):
    if not Path(path).exists():
        return {}
    pending = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key and not key.startswith("#"):
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, design, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{design}:spec:{row}", key):
            return reason
    return None


def short_about(row):
    """The row's about without its source prefix, cut to its first clauses."""
    about = row.get("about", row["figure"])
    about = about.partition(": ")[2] or about
    for clause in ABOUT_CUTS:
        about = about.split(clause)[0]
    while len(about) > 90 and ", " in about:
        about = about.rpartition(", ")[0]
    return about[:1].upper() + about[1:]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    notes = [note for note, flag in (("stretch", row.get("stretch")), ("own row", row["own"]))
             if flag]
    return text + (f" ({', '.join(notes)})" if notes else "")


def margin_text(row, value):
    """Distance from the limit in the passing direction, in % of the limit; the nearer side of
    a window; empty for a limit of 0, which has no share."""
    sides = []
    if "min" in row and row["min"] != 0:
        sides.append((value - row["min"]) / abs(row["min"]))
    if "max" in row and row["max"] != 0:
        sides.append((row["max"] - value) / abs(row["max"]))
    if not sides or any(("min" in row and row["min"] == 0, "max" in row and row["max"] == 0)):
        return ""
    return f"{number(min(sides) * 100, 3)} %"


def readme_rows(config_path, runs, pending):
    design = Path(config_path).stem
    corners, rows = read_config(config_path)
    found = row_values(runs)
    lines, previous = [], None
    for row, corner, settings in binding(rows, corners):
        where = condition_text(corner, settings)
        what = short_about(row) if row is not previous else ""
        previous = row
        reason = pending_reason(pending, design, row["name"])
        source = FIGURE_SOURCES.get(row["figure"]) or SOURCES.get(row["figure"].split(".")[0])
        if (row["name"], corner, settings) not in found:
            figure = f"not run ({reason})" if reason else "not run"
            lines.append([row["name"], what, where, figure, limit_text(row),
                          "open" if reason else "not run", "", source or "", ""])
            continue
        run, value, netlist = found[row["name"], corner, settings]
        # A record that holds its bench's figures but not the row's was made before the row
        # took its present figure, so it does not judge the row.
        bench = row["figure"].split(".")[0] + "."
        if row["figure"] not in run.values and any(name.startswith(bench) for name in run.values):
            lines.append([row["name"], what, where, f"not run (`{run.name}` predates "
                          f"{row['figure']})", limit_text(row), "not run", "", source or "", ""])
            continue
        met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
        verdict = "met" if met else "open" if reason else "unmet"
        figure = f"{number(value, 4)} {row.get('unit', '')}".rstrip()
        lines.append([row["name"], what, where, figure, limit_text(row), verdict,
                      f"`{run.name}`", source or netlist, margin_text(row, value)])
    return lines


def readme_table(config_path, runs, pending):
    header = ["Row", "What", "Corner", "Figure", "Limit", "Verdict", "Run", "Source", "Margin"]
    rows = readme_rows(config_path, runs, pending)
    cells = [[cell.replace("|", "\\|") for cell in row] for row in rows]
    lines = textwrap.wrap(
        "This table is generated by `doc/gen_datasheet.py` from the run records in `doc/runs`, "
        "the rows in `signoff/` and `signoff/pending` (`make readme-table`). It gives every "
        "binding row at every corner where `signoff run` judges it. The margin is the figure's "
        "distance from the limit in the passing direction, in % of the limit, and is left "
        "empty for a limit of 0. The verdict compares the recorded figure with the limit, and "
        "a row that is unmet or not run but stands in `signoff/pending` is open.", 95)
    lines += ["", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in cells]
    return "\n".join(lines) + "\n"


def readme(config_path, folder, pending_path, readme_path):
    table = readme_table(config_path, load_runs(folder), read_pending(pending_path))
    text = Path(readme_path).read_text()
    before, begin, rest = text.partition(README_BEGIN)
    _, end, after = rest.partition(README_END)
    if not begin or not end or README_BEGIN in after:
        raise RecordError(f"{readme_path} needs exactly one {README_BEGIN} before one {README_END}")
    Path(readme_path).write_text(f"{before}{README_BEGIN}\n{table}{README_END}{after}")


def main(arguments):
    if arguments[:1] == ["record"] and len(arguments) == 4:
        record(*arguments[1:])
    elif arguments[:1] == ["write"] and len(arguments) == 3:
        write(*arguments[1:])
    elif arguments[:1] == ["readme"] and len(arguments) == 5:
        readme(*arguments[1:])
    else:
        raise RecordError("usage: gen_datasheet.py record OUTPUT VALUES RECORD | "
                          "write RUNS DATASHEET | readme CONFIG RUNS PENDING README")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
