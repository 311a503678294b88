#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model.frontend import FrontEnd  # noqa: E402
from orx8 import blocks, lane, measure, prbs, spice, step, stimulus, waves  # noqa: E402
from orx8 import frontend_linear as linear  # noqa: E402
from orx8.frontend_linear import FrontEndLinearError  # noqa: E402

LATENCY_BITS = 24
LATENCY_START = 0.3e-9
LATENCY_SKIPPED = 2  # bits that leave the mean level, left out of the fit
LATENCY_SEARCH = np.arange(-120e-12, 300e-12, 1e-12)
CLOCK_DELAY = 0.1e-9  # first clk0 pulse of the source
CLOCK_PERIODS = 5
DATA_FROM = 0.5e-9  # two clock cycles before the data
MAX_STEP = 2e-12  # at 4 ps every deck stopped on its time step at tt

PROBES = {
    "la_p": "v(la_p)", "la_n": "v(la_n)",
    **{clock: f"v({clock})" for clock in linear.CLOCKS},
    "oc_p": "v(xla.oc_p)", "oc_n": "v(xla.oc_n)", "ref": "v(xs2d.ref)", "dc": "v(xdc.g)",
}


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FrontEndLinearError(f"{name} is not set")
    return value


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


class Bench:
    def __init__(self, mean=lane.I_MEAN, swing=linear.I_PP):
        self.mean = mean
        self.swing = swing
        self.corner = setting("SIGNOFF_CORNER")
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.header = Path(setting("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        self.workdir = Path(setting("SIGNOFF_DIR")).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FrontEndLinearError(f"missing file {path}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.period = 1 / linear.DCO_HZ
        self.step = step.maximum(MAX_STEP)

    def transient(self, name, network, stop, probes):
        output = f"{name}.txt"

        def write(value):
            control = "\n".join([
                # gmin stepping from the start, as the pmos diodes make the first Newton step
                # singular. Sparse, not KLU, because KLU reports singular pivots while it steps.
                ".option noopiter",
                *step.tran_control(stop, value, output, probes),
            ])
            return blocks.write_deck(self.workdir / f"{name}.sp",
                                     f"orx8 front end at {self.swing * 1e6:g} uA pp, {name}, "
                                     f"{self.corner}",
                                     [self.header, self.netlist, blocks.LINK],
                                     network + "\n\n" + control)

        step.run(write, self.step, self.workdir, expect=[output], label=name)
        return waves.read_wrdata(self.workdir / output, list(probes))

    def photocurrent(self, name, bits, t_start):
        table = self.workdir / f"{name}.pwl"
        centres = stimulus.photocurrent_pwl(bits, lane.UNIT_INTERVAL, t_start, self.mean,
                                            self.swing, lane.EDGE_20_80, table)
        return stimulus.pwl_instance("Ipd", "0", "ipd", table), np.array(centres)

    # STEPS

    def latency(self):
        """Delay from a photodiode bit centre to the eye centre, samplers held in reset."""
        bits = prbs.prbs7(LATENCY_BITS)
        photocurrent, centres = self.photocurrent("latency", bits, LATENCY_START)
        network = blocks.front_end_network(photocurrent)
        stop = centres[-1] + LATENCY_SEARCH[-1] + lane.UNIT_INTERVAL
        data = self.transient("latency", network, stop, ("v(la_p)", "v(la_n)"))
        fitted = slice(LATENCY_SKIPPED, None)
        return measure.latency(data["time"], data["v(la_p)"] - data["v(la_n)"],
                               centres[fitted], np.array(bits)[fitted], lane.UNIT_INTERVAL,
                               LATENCY_SEARCH)

    def clocks(self, voltages):
        """Clock edges at the sampler pins with the samplers on the LA's operating point."""
        network = linear.clock_network(self.period, CLOCK_DELAY, voltages)
        stop = CLOCK_DELAY + CLOCK_PERIODS * self.period
        probes = tuple(f"v({clock})" for clock in linear.CLOCKS)
        data = self.transient("clocks", network, stop, probes)
        return linear.clock_timing(data["time"], {clock: data[f"v({clock})"]
                                                  for clock in linear.CLOCKS},
                                   self.vdd, CLOCK_DELAY + self.period, self.period)

    def main_run(self, start, latency):
        sent = prbs.prbs7(lane.LANE_BITS)
        photocurrent, centres = self.photocurrent("main_run", sent, start)
        stop = centres[-1] + latency + lane.UNIT_INTERVAL
        # Every clock starts low, so the run's operating point is the small-signal run's, with
        # the offset loop and the S2D reference settled, and needs no .ic.
        network = linear.clocked_network(photocurrent, self.period, CLOCK_DELAY)
        data = self.transient("main_run", network, stop, tuple(PROBES.values()))
        named = {name: data[probe] for name, probe in PROBES.items()}
        return sent, data["time"], named, centres


def main():
    bench = Bench()
    figures = {}
    failures = []

    # 1. MODEL PARAMETERS AT THE CORNER
    # The small-signal run's operating point, samplers in reset, is the settled state.
    small = blocks.small_signal(bench.header, bench.netlist, bench.workdir / "small_signal")
    voltages = small["voltages"]
    curve = blocks.limiting(bench.header, bench.netlist, bench.workdir / "small_signal", voltages)
    settled = {name: voltages[node] for name, node in lane.SETTLED_NODES.items()}
    frontend = FrontEnd(linear.FrontEndOnly(linear.front_end_params(small, curve)))

    # 2. LATENCY AND CLOCK EDGES
    latency = bench.latency()
    clock = bench.clocks(voltages)
    if clock["phase_error"] > linear.QUADRATURE_LIMIT:
        raise FrontEndLinearError(f"the clocks are {clock['phase_error']:.3f} of a period off "
                                  "their quadrature places")
    start = lane.data_start(clock["last_edge"], clock["period"], latency, DATA_FROM)

    # 3. FRONT END WITH CLOCKED SAMPLERS
    sent, t, named, centres = bench.main_run(start, latency)

    # 4. EYE AND START STATE OVER THE COMPARED BITS
    window = slice(lane.FIRST_COMPARED, lane.LANE_BITS)
    bits = np.array(sent)[window]
    at_sampler = centres[window] + latency
    vdiff = named["la_p"] - named["la_n"]
    opening = measure.eye(t, vdiff, at_sampler, bits, lane.UNIT_INTERVAL)
    inside = (t >= at_sampler[0] - lane.UNIT_INTERVAL / 2) & \
        (t <= at_sampler[-1] + lane.UNIT_INTERVAL / 2)
    sampling = linear.data_clock_edges(t, named, bench.vdd)
    sampling = sampling[sampling <= t[-1]]
    first_centre = centres[0] + latency
    phase = lane.sampling_phase(sampling, first_centre, lane.FIRST_COMPARED)
    compared, offsets = linear.edge_places(sampling, first_centre, len(sent), lane.FIRST_COMPARED)
    at_edges = linear.opening_at_edges(t, vdiff, sampling, first_centre, sent,
                                       lane.FIRST_COMPARED)
    if abs(phase) > lane.PHASE_LIMIT:
        failures.append(f"data clocks {phase:.3f} UI from the bit centre at the first compared bit")
    at_first = {name: float(measure.sample(t, named[name], [at_sampler[0]])[0])
                for name in settled}
    failures += linear.settle_failures(at_first, settled)

    # 5. MODEL EYE ON THE SAME BITS
    model = frontend.eye(np.array(sent), linear.I_PP, first=lane.FIRST_COMPARED)
    unlimited = frontend.eye(np.array(sent), linear.I_PP, first=lane.FIRST_COMPARED, linear=True)
    edges = first_centre + (compared + offsets) * lane.UNIT_INTERVAL
    delays = edges - centres[compared]
    at_edges_model = linear.model_opening(frontend, sent, compared, delays, linear.I_PP)
    figures.update({
        "eye_mv": opening["height"] * 1e3,
        "eye_ui": opening["width"],
        "eye_mv_model": model["height"] * 1e3,
        "eye_ui_model": model["width"],
        "eye_error_pct": lane.eye_error_pct(opening["height"] * 1e3, model["height"] * 1e3),
        "eye_mv_model_unlimited": unlimited["height"] * 1e3,
        "edge_eye_mv": at_edges * 1e3,
        "edge_eye_mv_model": at_edges_model * 1e3,
        "edge_eye_error_pct": lane.eye_error_pct(at_edges * 1e3, at_edges_model * 1e3),
        "peak_mv": float(np.max(np.abs(vdiff[inside]))) * 1e3,
        "la_swing_mv": float(np.max(np.abs(curve["v_out"]))) * 1e3,
        "latency_ps": latency * 1e12,
        "latency_model_ps": frontend.latency * 1e12,
        "sampling_phase_ui": phase,
        "clk_rise_ps": clock["rise"] * 1e12,
        "clk_phase_error": clock["phase_error"],
        **{f"{name}_v": at_first[name] for name in settled},
        **{f"{name}_settled_v": value for name, value in settled.items()},
        "cpu_s": cpu_seconds(),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    step.report(bench.step)
    for failure in failures:
        print(f"frontend_linear: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FrontEndLinearError, blocks.BlocksError, spice.SimulationError, lane.LaneError,
            ValueError, OSError) as error:
        print(f"frontend_linear: {error}", file=sys.stderr)
        sys.exit(1)
