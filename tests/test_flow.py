import csv
import subprocess
import json
import re
import tomllib
from pathlib import Path

import pytest

from orx8 import flow
from orx8.flow import FlowError

ROOT = Path(__file__).resolve().parents[1]

STA_LOG = """\
Startpoint: u_a (rising edge-triggered flip-flop clocked by clk2g)
orx8 corner = slow
orx8 time_unit = ps
orx8 setup_slack = 12.5000
orx8 hold_slack = -3.0000
orx8 setup_tns = 0.0000
orx8 hold_tns = -7.5000
orx8 setup_check_lines = 0
"""

POWER_LOG = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.000000e-04   5.000000e-05   1.000000e-06   2.510000e-04  62.8%
Total                  3.000000e-04   9.800000e-05   2.000000e-06   4.000000e-04 100.0%
                          75.0%      24.5%       0.5%
"""

SYNTH_STAT = """\
=== rx_digital ===
       23        - ports
     5686  741.903 cells
      241   21.083   AND2x2_ASAP7_75t_R
   Chip area for module '\\rx_digital': 741.903300
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# CONSTRAINTS

def test_dco_frequency_read(tmp_path):
    assert flow.dco_ghz(write(tmp_path, "a.sdc", "set dco_ghz 4.5\nset x 1\n")) == 4.5


@pytest.mark.parametrize("text", ["set x 1\n", "set dco_ghz 4.5\nset dco_ghz 4.4\n",
                                  "set dco_ghz fast\n"])
def test_dco_frequency_garbled(tmp_path, text):
    with pytest.raises(FlowError):
        flow.dco_ghz(write(tmp_path, "a.sdc", text))


def test_dco_frequency_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.dco_ghz(tmp_path / "none.sdc")


def test_row_holds_search_under_flow_clock_with_margin():
    rows = tomllib.loads((ROOT / "signoff" / "orx8.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "search_fmax_under_flow_clock")
    limit = flow.dco_ghz(ROOT / "flow" / "constraint.sdc") / 1.05
    assert limit - 0.001 <= row["max"] <= limit


def record_figure(name, corner):
    with open(ROOT / "doc" / "runs" / f"{name.split('.')[0]}_{corner}.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == name:
                return float(row["value"])
    raise AssertionError(f"{name} not in the {corner} record")


@pytest.mark.parametrize("corner,kit", [("ss", "slow"), ("ff", "fast")])
def test_constraints_take_bench_figures(corner, kit):
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    tables = {name: dict(re.findall(r"(\w+) ([\d.]+)", body))
              for name, body in re.findall(r"^set (\w+) \{([^}]*)\}", sdc, re.M)}
    assert float(tables["clk500_latency"][kit]) == record_figure("divider.clk2g_to_clk500_ps", corner)
    assert float(tables["demux_delay_max"][kit]) == record_figure("demux.demux_clk_to_q_max_ps", corner)
    assert float(tables["demux_delay_min"][kit]) == record_figure("demux.demux_clk_to_q_min_ps", corner)


# ROUTING

def test_route_violations_read(tmp_path):
    path = write(tmp_path, "m.json", json.dumps({flow.ROUTE_KEY: 3, "other": 1}))
    assert flow.route_violations(path) == 3


@pytest.mark.parametrize("text", ["{", json.dumps({"other": 0}), json.dumps({flow.ROUTE_KEY: -1}),
                                  json.dumps({flow.ROUTE_KEY: "none"}), json.dumps([0])])
def test_route_violations_garbled(tmp_path, text):
    with pytest.raises(FlowError):
        flow.route_violations(write(tmp_path, "m.json", text))


def test_route_violations_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path / "m.json")


# TIMING

def test_slack_in_ns(tmp_path):
    figures = flow.sta_figures(write(tmp_path, "s.log", STA_LOG), "slow")
    assert figures == {"setup_slack_slow_ns": pytest.approx(0.0125),
                       "hold_slack_slow_ns": pytest.approx(-0.003),
                       "setup_tns_slow_ns": 0.0, "hold_tns_slow_ns": pytest.approx(-0.0075),
                       "setup_check_lines_slow": 0}


def test_slack_in_ns_unit(tmp_path):
    figures = flow.sta_figures(write(tmp_path, "s.log", STA_LOG.replace("= ps", "= ns")), "slow")
    assert figures["setup_slack_slow_ns"] == pytest.approx(12.5)


@pytest.mark.parametrize("old,new", [("corner = slow", "corner = fast"),
                                     ("orx8 hold_slack = -3.0000\n", ""),
                                     ("orx8 time_unit = ps\n", ""),
                                     ("= ps", "= fs"),
                                     ("= 12.5000", "= INF"),
                                     ("= 12.5000", "= twelve"),
                                     ("orx8 setup_tns", "orx8 setup_slack = 1\norx8 setup_tns"),
                                     ("orx8 setup_tns", "orx8 slack_total = 1\norx8 setup_tns"),
                                     ("check_lines = 0", "check_lines = 1.5")])
def test_slack_garbled(tmp_path, old, new):
    with pytest.raises(FlowError):
        flow.sta_figures(write(tmp_path, "s.log", STA_LOG.replace(old, new)), "slow")


def test_slack_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.sta_figures(tmp_path / "s.log", "slow")


# SYNTHESIS AND POWER

def test_synthesis_figures(tmp_path):
    figures = flow.synth_figures(write(tmp_path, "stat.txt", SYNTH_STAT))
    assert figures == {"synth_area_um2": pytest.approx(741.9033), "synth_cells": 5686}


def test_synthesis_garbled(tmp_path):
    with pytest.raises(FlowError):
        flow.synth_figures(write(tmp_path, "stat.txt", SYNTH_STAT.replace("Chip area", "area")))


def test_power_in_uw(tmp_path):
    figures = flow.power_uw(write(tmp_path, "p.log", POWER_LOG))
    assert figures == {"power_uw": pytest.approx(400.0), "power_leakage_uw": pytest.approx(2.0)}


@pytest.mark.parametrize("old,new", [("4.000000e-04 100.0%", "8.000000e-04 100.0%"),
                                     ("Total ", "Sum "),
                                     ("3.000000e-04   9.8", "nan   9.8")])
def test_power_garbled(tmp_path, old, new):
    with pytest.raises(FlowError):
        flow.power_uw(write(tmp_path, "p.log", POWER_LOG.replace(old, new)))


def test_synthesis_period_is_the_clk2g_period():
    config = (ROOT / "flow" / "config.mk").read_text()
    period = re.findall(r"^export ABC_CLOCK_PERIOD_IN_PS = (\d+)$", config, re.M)
    assert len(period) == 1
    clk2g_ps = 2000 / flow.dco_ghz(ROOT / "flow" / "constraint.sdc")
    assert clk2g_ps - 1 <= int(period[0]) <= clk2g_ps


def test_die_fault_changes_only_the_floorplan_size(tmp_path):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "config.mk").write_text((ROOT / "flow" / "config.mk").read_text())
    patch = ROOT / "tests" / "faults" / "die_too_small.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    before = (ROOT / "flow" / "config.mk").read_text().splitlines()
    after = (tmp_path / "flow" / "config.mk").read_text().splitlines()
    assert sorted(set(before) - set(after)) == ["export CORE_ASPECT_RATIO = 1", "export CORE_MARGIN = 1",
                                                "export CORE_UTILIZATION = 45"]
    assert sorted(set(after) - set(before)) == ["export CORE_AREA = 1 1 24 24",
                                                "export DIE_AREA = 0 0 25 25"]

    # the core holds less than the cells of the recorded flow run
    with open(ROOT / "doc" / "runs" / "flow.csv") as handle:
        area = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "flow.synth_area_um2"]
    assert len(area) == 1
    assert (24 - 1) * (24 - 1) < area[0]


CONGESTED = """\
[INFO GRT-0096] Final congestion report:
Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow
M2               16314          7638           46.82%             2 /  0 / 26
Total            93839         36857           39.28%             6 /  3 / 98

[ERROR GRT-0116] Global routing finished with congestion.
"""


STOPPED = """\
[INFO GPL-0019] Utilization:                   158.465 %
[ERROR GPL-0301] Utilization 158.465 % exceeds 100%.
Error: global_place_skip_io.tcl, 15 GPL-0301
make[1]: *** [Makefile:453: do-3_1_place_gp_skip_io] Error 1
make: *** [Makefile:453: orfs/results/asap7/orx8/base/3_1_place_gp_skip_io.odb] Error 2
"""


def test_stopped_flow_read(tmp_path):
    assert flow.stopped_flow(write(tmp_path, "flow.log", STOPPED)) == (
        "3_1_place_gp_skip_io", "[ERROR GPL-0301] Utilization 158.465 % exceeds 100%.")


@pytest.mark.parametrize("old,new", [("[ERROR GPL-0301]", "[WARNING GPL-0301]"),
                                     ("make[1]: *** [Makefile:453: do-3_1_place_gp_skip_io] Error 1\n", ""),
                                     ("Error 1\n", "Error 1\n" + STOPPED.splitlines()[3] + "\n")])
def test_stopped_flow_garbled(tmp_path, old, new):
    with pytest.raises(FlowError):
        flow.stopped_flow(write(tmp_path, "flow.log", STOPPED.replace(old, new)))


def test_stopped_flow_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.stopped_flow(tmp_path / "flow.log")


def test_global_overflow_read(tmp_path):
    assert flow.global_overflow(write(tmp_path, "flow.log", CONGESTED)) == 98


@pytest.mark.parametrize("old,new", [("[ERROR GRT-0116]", "[INFO GRT-0018]"),
                                     ("Final congestion report", "congestion report"),
                                     ("/ 98", "/ 0"),
                                     ("/ 98", "/ many")])
def test_global_overflow_garbled(tmp_path, old, new):
    with pytest.raises(FlowError):
        flow.global_overflow(write(tmp_path, "flow.log", CONGESTED.replace(old, new)))


def test_global_overflow_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.global_overflow(tmp_path / "flow.log")


# ACTIVITY
POWER_ACTIVITY_LOG = """\
orx8 activity_inputs = 30 32
orx8 activity_registers = 700 800
input         730
unannotated 9270
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  2.000000e-03   5.000000e-04   1.000000e-06   2.501000e-03 100.0%
"""


def test_power_activity_read(tmp_path):
    figures = flow.power_activity(write(tmp_path, "p.log", POWER_ACTIVITY_LOG))
    assert figures == {"power_activity_uw": pytest.approx(2501.0),
                       "power_activity_leakage_uw": pytest.approx(1.0),
                       "activity_inputs_pct": pytest.approx(93.75),
                       "activity_registers_pct": pytest.approx(87.5),
                       "activity_pins_pct": pytest.approx(7.3)}


@pytest.mark.parametrize("old,new", [("2.501000e-03 100.0%", "5.002000e-03 100.0%"),
                                     ("Total ", "Sum "),
                                     ("orx8 activity_inputs = 30 32\n", ""),
                                     ("= 700 800", "= 900 800"),
                                     ("= 700 800", "= 700 0"),
                                     ("= 700 800", "= 700"),
                                     ("unannotated 9270\n", ""),
                                     ("input         730\n", ""),
                                     ("input         730\n", "input 730\ninput 730\n"),
                                     ("orx8 activity_registers = 700 800\n",
                                      "orx8 activity_registers = 700 800\norx8 activity_registers = 1 2\n")])
def test_power_activity_garbled(tmp_path, old, new):
    assert old in POWER_ACTIVITY_LOG
    with pytest.raises(FlowError):
        flow.power_activity(write(tmp_path, "p.log", POWER_ACTIVITY_LOG.replace(old, new)))


def test_power_activity_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.power_activity(tmp_path / "p.log")


# Over 10 ns: clk toggles every 1 ns, u_a.count[1:0] counts 0, 1, 2, 3 a step of 2.5 ns, and
# u_a.flag is unknown for its first 5 ns and then high.
VCD = """\
$date today $end
$timescale 1ps $end
$scope module harness $end
$var reg 1 ! other $end
$scope module dut $end
$var wire 1 " clk $end
$var parameter 4 # WIDTH $end
$scope module u_a $end
$var reg 2 $a count [1:0] $end
$var reg 1 % flag $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment dumped from 0 $end
b100 #
#0
$dumpvars
0"
b00 $a
x%
0!
$end
#1000
1"
#2000
0"
#2500
b1 $a
#3000
1"
#4000
0"
#5000
1"
b10 $a
1%
#6000
0"
#7000
1"
#7500
b11 $a
#8000
0"
#9000
1"
#10000
0"
1!
"""


def test_vcd_activity_read(tmp_path):
    activity, span = flow.vcd_activity(write(tmp_path, "a.vcd", VCD))
    assert span == pytest.approx(10e-9)
    assert set(activity) == {"clk", "u_a.count[0]", "u_a.count[1]", "u_a.flag"}
    assert activity["clk"] == (pytest.approx(10 / 10e-9), pytest.approx(0.5))
    # bit 0 toggles three times and is high 0 for 2.5 to 5 and 7.5 to 10 ns
    assert activity["u_a.count[0]"] == (pytest.approx(3 / 10e-9), pytest.approx(0.5))
    assert activity["u_a.count[1]"] == (pytest.approx(1 / 10e-9), pytest.approx(0.5))
    # leaving x is no toggle, and the unknown time counts as low
    assert activity["u_a.flag"] == (pytest.approx(0.0), pytest.approx(0.5))


def test_vcd_activity_ascending_range(tmp_path):
    text = VCD.replace("count [1:0]", "count [0:1]")
    activity, _ = flow.vcd_activity(write(tmp_path, "a.vcd", text))
    assert activity["u_a.count[1]"][0] == pytest.approx(3 / 10e-9)
    assert activity["u_a.count[0]"][0] == pytest.approx(1 / 10e-9)


def test_vcd_activity_time_unit(tmp_path):
    _, span = flow.vcd_activity(write(tmp_path, "a.vcd", VCD.replace("1ps", "10 fs")))
    assert span == pytest.approx(100e-12)


@pytest.mark.parametrize("old,new", [("$timescale 1ps $end", ""),
                                     ("1ps", "3ps"),
                                     ("$enddefinitions $end", ""),
                                     ("$upscope $end\n$upscope $end\n$upscope $end", "$upscope $end"),
                                     ("count [1:0]", "count [2:0]"),
                                     ("count [1:0]", "count"),
                                     ("#2500", "#1500"),
                                     ("#2500", "#late"),
                                     ("b1 $a", "b2 $a"),
                                     ("b1 $a", "b1"),
                                     ("module dut", "module core"),
                                     ("#0\n", "")])
def test_vcd_activity_garbled(tmp_path, old, new):
    assert old in VCD
    with pytest.raises(FlowError):
        flow.vcd_activity(write(tmp_path, "a.vcd", VCD.replace(old, new)))


def test_vcd_activity_no_span(tmp_path):
    text = VCD.split("#1000")[0]
    with pytest.raises(FlowError):
        flow.vcd_activity(write(tmp_path, "a.vcd", text))


def test_vcd_activity_missing(tmp_path):
    with pytest.raises(FlowError):
        flow.vcd_activity(tmp_path / "a.vcd")


def test_activity_file(tmp_path):
    path = tmp_path / "activity.txt"
    flow.write_activity({"u_a.count[1]": (2.5e8, 0.25), "clk": (4e9, 0.5)}, path)
    assert path.read_text() == "clk 4e+09 0.5\nu_a.count[1] 2.5e+08 0.25\n"
