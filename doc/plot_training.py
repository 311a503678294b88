#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "training_trace.png"
RUN = Path("build") / "training"
CORNERS = ("tt", "ss", "ff")
PPM = 200
COLUMNS = ("time_us", "state", "coarse", "fine", "prop_en", "locked", "dco_hz", "error_ppm", "data_ppm")
STATES = ("COARSE", "FINE", "TRACK", "LOCKED", "CAL_FAIL")
LOCKED = STATES.index("LOCKED")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
AGREE_US = 0.05  # the bench takes lock_us at the word after locked rises


class TraceError(Exception):
    pass


def case_name(corner):
    return f"cold_lock/corner={corner}/ppm={PPM}"


def trace_path(run, case):
    return Path(run) / "trace" / (case.replace("/", "_") + ".csv")


# TRACE FILE
def read_trace(path):
    """Rows of one trace file as dicts, in time order."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TraceError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TraceError(f"{path}:{number}: a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}:{number}: a field that is not finite")
        row = dict(zip(COLUMNS, values))
        for key in ("state", "coarse", "fine", "prop_en", "locked"):
            if row[key] != int(row[key]):
                raise TraceError(f"{path}:{number}: {key} is not a whole number")
            row[key] = int(row[key])
        if not (0 <= row["state"] < len(STATES) and 0 <= row["coarse"] <= 63
                and 0 <= row["fine"] <= 63 and row["prop_en"] in (0, 1) and row["locked"] in (0, 1)):
            raise TraceError(f"{path}:{number}: state, code or flag out of range")
        if rows and row["time_us"] <= rows[-1]["time_us"]:
            raise TraceError(f"{path}:{number}: time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two rows")
    return rows


def summarise(rows):
    """State entry times, the lock time and codes, and the LOCKED stretch at the end."""
    entries = {}
    for row in rows:
        entries.setdefault(STATES[row["state"]], row["time_us"])
    lock = next((index for index, row in enumerate(rows)
                 if row["state"] == LOCKED and row["locked"]), None)
    if lock is None:
        raise TraceError("the trace never reaches LOCKED")
    stretch = rows[lock:]
    if any(row["state"] != LOCKED or not row["locked"] for row in stretch):
        raise TraceError("the trace leaves LOCKED after it first locks")
    end = rows[-1]["time_us"]
    held = end - rows[lock]["time_us"]

    # Time-weighted over the LOCKED stretch; the last row only marks the end.
    lock_codes = (rows[lock]["coarse"], rows[lock]["fine"])
    weights = {}
    mean_ppm = 0.0
    for row, after in zip(stretch, stretch[1:]):
        codes = (row["coarse"], row["fine"])
        length = after["time_us"] - row["time_us"]
        weights[codes] = weights.get(codes, 0.0) + length
        mean_ppm += row["error_ppm"] * length
    fines = [fine for _, fine in weights] or [lock_codes[1]]
    return {
        "entries": entries,
        "lock_us": rows[lock]["time_us"],
        "lock_codes": lock_codes,
        "held_codes": max(weights, key=weights.get) if weights else lock_codes,
        "fine_range": (min(fines), max(fines)),
        "mean_ppm": mean_ppm / held if held > 0 else rows[lock]["error_ppm"],
        "held_us": held,
        "data_ppm": rows[-1]["data_ppm"],
    }


def check_against_bench(summary, figures, case):
    """The trace and the bench's own figures must tell the same lock."""
    if abs(summary["lock_us"] - figures["lock_us"]) > AGREE_US:
        raise TraceError(f"{case}: lock at {summary['lock_us']} us in the trace, "
                         f"{figures['lock_us']} us in the figures")
    if summary["lock_codes"] != (figures["coarse"], figures["fine"]):
        raise TraceError(f"{case}: codes {summary['lock_codes']} at lock in the trace, "
                         f"({figures['coarse']}, {figures['fine']}) in the figures")


# RUN
def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"{head} with local changes" if dirty else head


def run(folder):
    """The cold_lock case at each corner through the logic bench's runner, traced."""
    sys.path.insert(0, str(ROOT / "tb"))
    import run_logic

    folder = (ROOT / folder).resolve()
    shutil.rmtree(folder / "trace", ignore_errors=True)
    (folder / "run.json").unlink(missing_ok=True)
    os.environ["LOGIC_TRACE"] = str(folder / "trace")
    start = cpu_seconds()

    # Each case runs alone from time zero, so that a plain run of it gives the same figures.
    records = []
    for corner in CORNERS:
        try:
            failed, cases, _ = run_logic.run(folder / corner, jobs=1, only=[case_name(corner)])
        except run_logic.LogicError as error:
            sys.exit(f"plot_training: {error}")
        print(run_logic.summary(cases[0]))
        if failed:
            sys.exit(f"plot_training: {case_name(corner)} failed, see {folder / corner}")
        records += cases
    cpu = cpu_seconds() - start

    sets = {}
    for corner in CORNERS:
        params = json.loads((run_logic.PARAMS / f"model_params_{corner}.json").read_text())
        sets[corner] = params.get("generated_by", "unknown")
    name = os.path.relpath(folder, ROOT)
    meta = {"run": name, "command": f"python3 doc/plot_training.py --run {name}",
            "commit": commit(), "cpu_s": round(cpu, 1), "parameter_sets": sets,
            "figures": {record["case"]: record for record in records}}
    (folder / "run.json").write_text(json.dumps(meta, indent=1) + "\n")
    print(f"cpu_s = {cpu:.1f}")


def load(folder):
    folder = (ROOT / folder).resolve()
    meta_path = folder / "run.json"
    if not meta_path.is_file():
        raise TraceError(f"no run record {meta_path}, run without --plot-only first")
    meta = json.loads(meta_path.read_text())
    traces = {}
    for corner in CORNERS:
        case = case_name(corner)
        rows = read_trace(trace_path(folder, case))
        summary = summarise(rows)
        check_against_bench(summary, meta["figures"][case], case)
        traces[corner] = (rows, summary)
    return meta, traces


# PLOT
def steps(rows, key):
    return [row["time_us"] for row in rows], [row[key] for row in rows]


def plot(meta, traces, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7.6), dpi=90,
                                gridspec_kw={"height_ratios": [1, 1.2, 1.2, 1.6]})
    state_axes, coarse_axes, fine_axes, error_axes = axes
    for offset, corner in enumerate(CORNERS):
        rows, summary = traces[corner]
        colour = COLOURS[corner]
        times, states = steps(rows, "state")
        state_axes.step(times, [state + 0.06 * (offset - 1) for state in states], where="post",
                        color=colour, linewidth=1.2,
                        label=f"{corner}: LOCKED at {summary['lock_us']:.1f} us, "
                              f"coarse {summary['lock_codes'][0]}, fine {summary['lock_codes'][1]}")
        coarse_axes.step(*steps(rows, "coarse"), where="post", color=colour, linewidth=1.2)
        fine_axes.step(*steps(rows, "fine"), where="post", color=colour, linewidth=1.2)
        error_axes.step(*steps(rows, "error_ppm"), where="post", color=colour, linewidth=1.2)
        for axis in axes:
            axis.axvline(summary["lock_us"], color=colour, linewidth=0.6, linestyle=":")

    state_axes.set_yticks(range(LOCKED + 1), STATES[:LOCKED + 1], fontsize=8)
    state_axes.set_ylim(-0.4, LOCKED + 0.4)
    coarse_axes.set_ylabel("coarse code")
    coarse_axes.legend(*state_axes.get_legend_handles_labels(), loc="upper right", fontsize=7)
    coarse_axes.set_ylim(0, 66)
    fine_axes.set_ylabel("fine code")
    fine_axes.set_ylim(0, 66)
    error_axes.axhline(PPM, color="black", linewidth=0.8, linestyle="--",
                       label=f"data rate, {PPM:+d} ppm")
    error_axes.set_yscale("symlog", linthresh=1000, linscale=1.5)
    error_axes.set_yticks([-1e5, -1e4, -1e3, 0, 1e3, 1e4])
    error_axes.set_ylabel("DCO error (ppm)")
    error_axes.set_xlabel("time from reset release (us)")
    error_axes.legend(loc="lower right", fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    end = max(rows[-1]["time_us"] for rows, _ in traces.values())
    error_axes.set_xlim(0, end)

    corners = "{" + ",".join(CORNERS) + "}"
    figure.suptitle("Training from cold: RTL rx_digital in Icarus, loop closed around the model\n"
                    f"logic bench case cold_lock/corner={corners}/ppm={PPM}", fontsize=10)
    caption = (f"Model parameter sets tests/cases/model_params_{corners}.json, "
               f"{parameter_source(meta['parameter_sets'])}. "
               f"Run {meta['run']} ({meta['command']}), commit {meta['commit']}. "
               "DCO error is taken at the codes, without the proportional path.")
    lines = textwrap.wrap(caption, 125, break_on_hyphens=False)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.015 * len(lines), 1, 1))

    # A palette of 64 colours keeps the file small without visible loss on these flat plots.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(output, optimize=True)


def parameter_source(sets):
    """Where the parameter sets came from, in one phrase when every corner's reads alike."""
    generic = {text.replace(f"--corner {corner}", "--corner C").replace(f"/{corner}", "/C")
               for corner, text in sets.items()}
    if len(generic) == 1:
        return generic.pop().replace(", from:", " from") + " at each corner C"
    return "; ".join(f"{corner}: {text}" for corner, text in sets.items())


def report(meta, traces):
    for corner in CORNERS:
        summary = traces[corner][1]
        entries = ", ".join(f"{state} {time:.2f}" for state, time in summary["entries"].items())
        print(f"{corner}: enters {entries} us; LOCKED at {summary['lock_us']:.2f} us with coarse "
              f"{summary['lock_codes'][0]} fine {summary['lock_codes'][1]}; over the next "
              f"{summary['held_us']:.1f} us fine {summary['fine_range'][0]}..{summary['fine_range'][1]}, "
              f"mean error at the codes {summary['mean_ppm']:+.0f} ppm")
    print(f"run {meta['run']}, commit {meta['commit']}, cpu_s {meta['cpu_s']}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Trace the cold_lock case at every corner and plot it.")
    parser.add_argument("--run", default=str(RUN), help="run folder, relative to the project")
    parser.add_argument("--plot-only", action="store_true", help="plot the traces of an earlier run")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(arguments)
    if not args.plot_only:
        run(args.run)
    try:
        meta, traces = load(args.run)
    except (TraceError, KeyError, ValueError) as error:
        sys.exit(f"plot_training: {error}")
    plot(meta, traces, args.output)
    report(meta, traces)
    print(args.output)


if __name__ == "__main__":
    main(sys.argv[1:])
