#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from orx8 import kitcells, spice, step  # noqa: E402

# At 3 ps the divider's edge times and the demux power moved by more than 1 % at ff.
MAX_STEP = {"divider": 2e-12, "demux": 2e-12}
TEMPLATES = {"divider": "divider_tb.sp", "demux": "demux_tb.sp"}
KIT_CELLS = {"divider", "demux"}

FIGURES = {
    "divider": (
        "divider_errors", "divider_samples",
        "clk2g_start_ps", "clk500_start_ps", "clk125_start_ps",
        "clk_to_clk2g_rise_ps", "clk_to_clk2g_fall_ps", "clk2g_duty_pct", "clk2g_to_clk500_ps",
        "clk270_edge_ps", "clk2g_rise_edge_ps", "clk2g_fall_edge_ps",
        "divider_power_uw",
    ),
    "demux": (
        "demux_errors", "flop_errors", "demux_bits",
        "demux_clk_to_q_max_ps", "demux_clk_to_q_min_ps", "data_lead_ps",
        "demux_power_uw",
    ),
}


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"{name} is not set")
    return value


def compose(template, includes):
    """The bench with the corner header, the cells and any kit cells included after its title."""
    title, _, body = template.partition("\n")
    if not title.strip() or not body.strip():
        raise spice.SimulationError("bench template has no title or no body")
    lines = [title, *(f".include {path}" for path in includes), body]
    return "\n".join(lines)


def stepped(text, value):
    """The bench with its maximum step, on the .tran line and in the maxstep option."""
    lines = text.split("\n")
    trans = [k for k, line in enumerate(lines) if line.split()[:1] == [".tran"]]
    options = [k for k, line in enumerate(lines) if line.strip().lower() == ".option maxstep=1p"]
    if len(trans) != 1 or len(options) != 1 or len(lines[trans[0]].split()) != 3:
        raise spice.SimulationError("bench template needs one '.tran TSTEP TSTOP' line and one "
                                    "'.option maxstep=1p' line")
    lines[trans[0]] += f" 0 {value:.6g}"
    lines[options[0]] = f".option maxstep={value:.6g}"
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in FIGURES:
        raise spice.SimulationError("usage: divider_check.py " + "|".join(FIGURES))
    bench = arguments[0]
    workdir = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    includes = [header, netlist] + ([kitcells.write(workdir)] if bench in KIT_CELLS else [])
    template = (ROOT / "benches" / TEMPLATES[bench]).read_text()
    text = compose(template, includes)
    largest = step.maximum(MAX_STEP[bench])

    def write(value):
        deck = workdir / f"{bench}.sp"
        deck.write_text(stepped(text, value))
        return deck

    log, _ = step.run(write, largest, workdir, label=bench)
    for name in FIGURES[bench]:
        print(f"{name} = {spice.meas(log, name):.6g}", flush=True)
    step.report(largest)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, kitcells.KitCellError, OSError) as error:
        sys.exit(f"{Path(__file__).name}: {error}")
