#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import params as model_params  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from orx8 import blocks, fixpoint, lane, measure, prbs, spice, step, stimulus, waves  # noqa: E402

PREAMBLE = 1.25e-9  # mean photocurrent while the ring, clock buffers and divider start
LATENCY_BITS = 24
LATENCY_START = 0.3e-9
LATENCY_SKIPPED = 2  # bits that leave the mean level, left out of the fit
LATENCY_SEARCH = np.arange(-120e-12, 300e-12, 1e-12)  # the top of the wide ff eye reaches below zero
FLUSH = 0.9e-9  # retimer, demux and the read at the falling edge of clk2g
FIXPOINT_START = 0.3e-9
TARGET_HZ = 4e9
VIEWS_VARIABLE = "ORX8_LANE_BEHAVIOURAL"

PROBES = {
    "la_p": "v(xlane.la_p)", "la_n": "v(xlane.la_n)",
    "clk0": "v(xlane.clk0)", "clk90": "v(xlane.clk90)", "clk180": "v(xlane.clk180)",
    "clk2g": "v(clk2g)",
    **{name: f"v({name})" for name in lane.DEMUX_OUTPUTS},
    "up_a": "v(xlane.up_a)", "dn_a": "v(xlane.dn_a)",
    "up_b": "v(xlane.up_b)", "dn_b": "v(xlane.dn_b)",
    **{name: f"v(xlane.{node})" for name, node in lane.SETTLED_NODES.items()},
    "vdda": "i(vdda)",
}


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise lane.LaneError(f"{name} is not set")
    return value


class Bench:
    def __init__(self):
        self.corner = setting("SIGNOFF_CORNER")
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.header = Path(setting("SIGNOFF_HEADER")).resolve()
        self.workdir = Path(setting("SIGNOFF_DIR")).resolve()
        self.views = lane.behavioural_views(os.environ.get(VIEWS_VARIABLE))
        self.workdir.mkdir(parents=True, exist_ok=True)

        # Behavioural runs compose their own netlist and print no figure that a row can read.
        if self.views:
            self.netlist, self.dco = lane.compose_netlist(ROOT, self.views,
                                                          self.workdir / "cells.sp")
            self.prefix = "behavioural_"
        else:
            self.netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
            self.dco = ROOT / "analog" / "dco.sp"
            self.prefix = ""
        self.step = step.maximum(lane.RING_STEP)
        self.ring_step = step.maximum(lane.LANE_RING_STEP)
        self.front_step = step.maximum(lane.FRONT_STEP)
        self.held_nodes = None
        self.runs = 0

    def report(self, name, value):
        print(f"{self.prefix}{name} = {value:.6g}", flush=True)

    # DECKS

    def deck(self, name, body):
        includes = [self.header, self.netlist, self.dco, ROOT / "analog" / "rx_lane.sp",
                    ROOT / "channel" / "link.sp"]
        text = "\n".join([f"* orx8 lane, {name}, {self.corner}",
                          *(f".include {path}" for path in includes), "", body, ".end", ""])
        path = self.workdir / f"{name}.sp"
        path.write_text(text)
        return path

    def lane_network(self, photocurrent, codes):
        return "\n".join([
            "* SUPPLIES",
            "Vdda vdda 0 {vdd}",
            "Vcode_high code_high 0 {vdd}",
            "Vcode_low code_low 0 0",
            "Venable enable_high 0 {vdd}",
            "",
            "* PHOTODIODE, CHANNEL AND REFERENCE",
            photocurrent.rstrip(),
            "xlink ipd pad link",
            "Iref vdda iref 20u",
            "",
            "* LANE",
            lane.lane_instance("vdda"),
            f"Renable prop_en enable_high {lane.CODE_RESISTANCE:g}",
            lane.code_lines(*codes),
            "",
            "* LOGIC LOADS",
            lane.logic_loads(self.corner),
        ])

    def front_network(self, photocurrent, samplers):
        """The front end as the lane connects it, with the ring's pmos diode as a resistor."""
        lines = [
            "Vdda vdda 0 {vdd}",
            photocurrent.rstrip(),
            "xlink ipd pad link",
            "Iref vdda iref 20u",
            *(line.replace(" vdd vss ", " vdda 0 ") for line in lane.FRONT_END),
            "Rring vdda iring 5k",
        ]
        # Samplers held in reset load the LA as the lane's do, less their kickback.
        if samplers:
            lines += [f"xsampler_{stream} la_p la_n 0 {stream} {stream}_b vdda 0 sampler"
                      for stream in lane.STREAMS]
        return "\n".join(lines)

    def photocurrent(self, name, bits, t_start):
        table = self.workdir / f"{name}.pwl"
        centres = stimulus.photocurrent_pwl(bits, lane.UNIT_INTERVAL, t_start, lane.I_MEAN,
                                            lane.I_PP, lane.EDGE_20_80, table)
        return stimulus.pwl_instance("Ipd", "0", "ipd", table), np.array(centres)

    def nodes(self, name, network):
        """Every node of a network, from a listing after one femtosecond."""
        listing = "\n".join([".control", "tran 1f 2f uic", "display", ".endc"])
        deck = self.deck(f"{name}_nodes", network + "\n" + listing)
        return lane.voltage_nodes(spice.run(deck, self.workdir))

    def transient(self, name, network, initial, stop, probes, maximum):
        output = f"{name}.txt"
        # KLU takes 8 % less CPU time than Sparse on the lane, with the same waveforms. It
        # cannot hold a node by .ic that only XSPICE bridges reach, so behavioural runs keep Sparse.
        # Only the probes are kept: every node of the lane over the run fills some 600 MB.
        def write(value):
            control = "\n".join([
                "" if self.views else ".option klu",
                lane.wrap([".save", *probes]),
                *step.tran_control(stop, value, output, probes),
            ])
            return self.deck(name, "\n".join([network, initial, control]))

        step.run(write, maximum, self.workdir, expect=[output], label=name)
        return waves.read_wrdata(self.workdir / output, list(probes))

    # STEPS

    def static_banks(self, codes):
        """The DCO with its bank units joined by code state, since the codes stay fixed."""
        path = self.workdir / "dco_static.sp"
        path.write_text(lane.static_banks(self.dco.read_text(), self.netlist.read_text(), *codes))
        self.dco = path

    def codes(self):
        if "dco" in self.views:
            return 32, 32
        from orx8 import dco
        coarse, fine = dco.find_codes(TARGET_HZ, self.header, self.netlist,
                                      self.workdir / "codes")[:2]
        return int(coarse), int(fine)

    def settled(self, held=None, name="settled"):
        """Front-end node voltages at the mean photocurrent, the slow nodes held if given."""
        network = self.front_network(f"Ipd 0 ipd {lane.I_MEAN:g}", samplers=False)
        if held:
            network += "\n" + lane.hold_lines(held)
        # The first plain Newton step is singular at the pmos diodes, so gmin stepping starts
        # at once. At ss and 0 C one held operating point met a singular matrix inside gmin
        # stepping, and a 1 Tohm shunt on every node is tried after it, as for the LA's curve.
        for attempt, options in enumerate(blocks.LIMITING_OPTIONS):
            control = "\n".join([f".option {options}", ".control", "op", "print all", ".endc"])
            deck = self.deck(name, network + "\n" + control)
            try:
                return lane.operating_point(spice.run(deck, self.workdir))
            except spice.SimulationError as error:
                if "singular matrix" not in str(error) or \
                        attempt == len(blocks.LIMITING_OPTIONS) - 1:
                    raise

    def held_currents(self, held, window_bits, preamble_bits=lane.FIXPOINT_PREAMBLE_BITS):
        """Mean current of each holding source under data, over window_bits after preamble_bits.

        Every other node starts from the operating point with the same nodes held, so that the
        sense amplifier's 30 ns filter starts settled too. The channel's nodes are left to the
        transient's own operating point: their capacitor-only nodes float at DC, and at ss one
        such operating point put 0.6 mV across an inductor, which stopped the transient at 5 ps.
        """
        self.runs += 1
        name = f"fixpoint_{self.runs}"
        voltages = self.settled(held, f"{name}_op")
        front = {node: value for node, value in voltages.items() if node not in held}
        bits = prbs.prbs7(preamble_bits + window_bits + 1)
        photocurrent, _ = self.photocurrent(name, bits, FIXPOINT_START)
        network = self.front_network(photocurrent, samplers=True) + "\n" + lane.hold_lines(held)
        if self.held_nodes is None:
            self.held_nodes = [node for node in self.nodes("fixpoint", network)
                               if node not in held and not channel_node(node)]
        front = {node: value for node, value in front.items() if not channel_node(node)}
        initial = lane.initial_conditions(self.held_nodes, front, {}, inside_lane=False)
        t_from = FIXPOINT_START + preamble_bits * lane.UNIT_INTERVAL
        window = window_bits * lane.UNIT_INTERVAL
        # The stop lies half a bit before the stimulus ends, off its last corner.
        stop = t_from + window + lane.UNIT_INTERVAL / 2
        probes = tuple(f"i({lane.hold_source(node).lower()})" for node in held)
        data = self.transient(name, network, initial, stop, probes, self.front_step)
        means = fixpoint.period_average(data["time"], {probe: data[probe] for probe in probes},
                                        t_from, window)
        return np.array([means[probe] for probe in probes])

    def fixed_point(self, idle, preamble_bits=lane.FIXPOINT_PREAMBLE_BITS):
        """The slow nodes' state under data, searched from their idle values."""
        names = list(lane.SETTLED_NODES)
        nodes = [lane.SETTLED_NODES[name] for name in names]

        def currents(window_bits):
            return lambda x: self.held_currents(dict(zip(nodes, map(float, x))), window_bits,
                                                preamble_bits)

        before = cpu_seconds()
        try:
            found = fixpoint.solve(currents(lane.FIXPOINT_PERIOD_BITS),
                                   [idle[name] for name in names],
                                   np.full(len(names), lane.FIXPOINT_STEP),
                                   lane.FIXPOINT_TOLERANCE, lane.FIXPOINT_ITERATIONS,
                                   slope=currents(lane.FIXPOINT_SLOPE_BITS),
                                   largest=lane.FIXPOINT_LARGEST_STEP)
        except fixpoint.FixpointError as error:
            raise lane.LaneError(f"no state under data: {error}") from None
        found["cpu_s"] = cpu_seconds() - before
        found["state"] = dict(zip(names, map(float, found["x"])))
        return found

    def model_eye(self, idle, voltages):
        """The model's eye on the lane's bits, its LA curve measured with the slow nodes held.

        The parameter set is the model bench's, from this run folder. With the slow nodes at
        the state under data, the LA's static centre sits off its steep part, so the curve
        keeps the v_linear scale of the idle curve (the idle state's slope at the origin).
        Returns the eye's height in mV and width in UI, and both curves' origin slopes.
        """
        path = self.workdir / "params.json"
        if not path.is_file():
            raise lane.LaneError(f"no model parameter set at {path}")
        tree = json.loads(path.read_text())
        folders = [self.workdir / name for name in ("limiting_idle", "limiting_under_data")]
        for folder in folders:
            folder.mkdir(exist_ok=True)
        reference = blocks.limiting(self.header, self.netlist, folders[0], idle)
        curve = blocks.limiting(self.header, self.netlist, folders[1], voltages,
                                gain=reference["gain"])
        tree["frontend"]["limit"] = {"v_linear": curve["v_linear"].tolist(),
                                     "v_out": curve["v_out"].tolist()}
        frontend = FrontEnd(model_params.load(tree))
        eye = frontend.eye(np.array(prbs.prbs7(lane.LANE_BITS)), lane.I_PP,
                           first=lane.FIRST_COMPARED)
        return eye["height"] * 1e3, eye["width"], reference["gain"], curve["gain"]

    def latency(self, voltages):
        """Delay from a bit centre at the photodiode to the eye centre at the sampler input."""
        bits = prbs.prbs7(LATENCY_BITS)
        photocurrent, centres = self.photocurrent("latency", bits, LATENCY_START)
        network = self.front_network(photocurrent, samplers=True)
        initial = lane.initial_conditions(*off_channel(self.nodes("latency", network), voltages),
                                          {}, inside_lane=False)
        stop = centres[-1] + LATENCY_SEARCH[-1] + lane.UNIT_INTERVAL
        data = self.transient("latency", network, initial, stop, ("v(la_p)", "v(la_n)"),
                              self.step)
        fitted = slice(LATENCY_SKIPPED, None)
        return measure.latency(data["time"], data["v(la_p)"] - data["v(la_n)"],
                               centres[fitted], np.array(bits)[fitted], lane.UNIT_INTERVAL,
                               LATENCY_SEARCH)

    def lane_start(self, voltages, codes):
        """.ic for every node of the lane: the front end at its operating point, the rest from 0 V.

        An operating point of the whole lane stalls on its many latches and costs minutes
        when it fails, while uic would start the devices' internal nodes at 0 V and kick the
        offset filter's common mode, which takes microseconds to return.
        """
        network = self.lane_network(f"Ipd 0 ipd {lane.I_MEAN:g}", codes)
        fixed = {"prop_en": self.vdd}
        for name, code in (("coarse", codes[0]), ("fine", codes[1])):
            fixed.update({f"{name}{index}": self.vdd if index < code else 0.0
                          for index in range(lane.CODE_UNITS)})
        if "dco" not in self.views:
            from orx8 import dco
            fixed.update({f"xlane.xdco.xdco.{node}": value for node, value in dco.KICK.items()})
        nodes, front = off_channel(self.nodes("lane", network), voltages)
        return lane.initial_conditions(nodes, front, fixed)

    def preamble(self, codes, initial):
        """Ring phase and period at the end of the preamble, at the mean photocurrent."""
        network = self.lane_network(f"Ipd 0 ipd {lane.I_MEAN:g}", codes)
        data = self.transient("preamble", network, initial, PREAMBLE, (PROBES["clk0"],),
                              self.ring_step)
        # Up to three periods before the end count, never the first after the start.
        return lane.clock_phase(data["time"], data[PROBES["clk0"]], self.vdd, PREAMBLE, count=3)

    def main_run(self, codes, initial, start, latency):
        sent = prbs.prbs7(lane.LANE_BITS)
        photocurrent, centres = self.photocurrent("main_run", sent, start)
        stop = centres[-1] + lane.UNIT_INTERVAL / 2 + latency + FLUSH
        data = self.transient("main_run", self.lane_network(photocurrent, codes), initial, stop,
                              tuple(PROBES.values()), self.ring_step)
        named = {name: data[probe] for name, probe in PROBES.items()}
        return sent, data["time"], named, centres


def channel_node(name):
    return name == "ipd" or name.startswith("xlink.")


def off_channel(nodes, voltages):
    """Nodes and voltages less the channel's, which the transient's own operating point sets.

    An operating point with the slow nodes held left 0.6 mV across the channel's inductor at
    ss, and an .ic that kept it stopped the transient within picoseconds.
    """
    return ([node for node in nodes if not channel_node(node)],
            {node: value for node, value in voltages.items() if not channel_node(node)})


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main(lock=None):
    """The lane run, from the lock state that the logic found on the model when one is given.

    lock holds the codes, the offset-loop and S2D reference voltages, the model's sampling
    phase in UI from the eye centre, and the model's eye height on the same bits. Without it
    the bench finds its own codes and samples at the eye centre, which is only for
    behavioural views while designing.
    """
    bench = Bench()

    # 1. DCO codes
    if lock is None:
        codes = bench.codes()
        phase = 0.0
    else:
        codes = (int(lock["coarse"]), int(lock["fine"]))
        phase = float(lock["phase_ui"])
    bench.report("coarse_code", codes[0])
    bench.report("fine_code", codes[1])
    bench.report("model_phase_ui", phase)
    # Joining the bank units at their fixed codes takes 14 % off each lane transient.
    if "dco" not in bench.views:
        bench.static_banks(codes)

    # 2. Slow nodes at their state under data, the front end at its operating point there
    if lock is None:
        idle_voltages = bench.settled()
    else:
        held = {node: float(lock[name]) for name, node in lane.SETTLED_NODES.items()}
        idle_voltages = bench.settled(held, "settled_idle")
    idle = {name: idle_voltages[node] for name, node in lane.SETTLED_NODES.items()}
    step.stage("lane", f"state under data searched at a {bench.front_step * 1e12:g} ps maximum "
                       "step")
    found = bench.fixed_point(idle)
    settled = found["state"]
    step.stage("lane", f"state under data found in {found['iterations']} steps, "
                       f"{found['cpu_s']:.0f} CPU s")
    voltages = bench.settled({lane.SETTLED_NODES[name]: value for name, value in settled.items()},
                             "settled_under_data")
    initial = bench.lane_start(voltages, codes)

    # 3. Path latency to the samplers, ring phase at the end of the preamble, data start
    step.stage("lane", f"latency run started at a {bench.step * 1e12:g} ps maximum step")
    latency = bench.latency(voltages)
    step.stage("lane", f"latency run done, {latency * 1e12:.1f} ps")
    step.stage("lane", f"preamble started at a {bench.ring_step * 1e12:g} ps maximum step")
    last_edge, period = bench.preamble(codes, initial)
    step.stage("lane", f"preamble done, ring at {1e-9 / period:.4f} GHz")
    # Data earlier by the model's phase puts the lane's clock where the model's sampled.
    start = lane.data_start(last_edge, period, latency,
                            PREAMBLE + lane.UNIT_INTERVAL) - phase * lane.UNIT_INTERVAL
    bench.report("dco_ghz", 1e-9 / period)
    # The summary line of a run shows 30 figures, so the data start goes with the progress.
    step.stage("lane", f"data starts at {start * 1e9:.4f} ns")
    # A ring far beyond the pull of the proportional path would only lose bits, so the main
    # run is not worth its CPU time.
    error = 1 / (period * TARGET_HZ) - 1
    if abs(error) > lane.FREQUENCY_LIMIT:
        raise lane.LaneError(f"the ring runs at {1e-9 / period:.4f} GHz in the lane, "
                             f"{1e6 * error:+.0f} ppm from the target")

    # 4. Whole lane, proportional path live
    step.stage("lane", f"main run started, {lane.LANE_BITS} bits at a "
                       f"{bench.ring_step * 1e12:g} ps maximum step")
    sent, t, named, centres = bench.main_run(codes, initial, start, latency)
    step.stage("lane", "main run done")

    # 5. Bits, eye, energy and start state over the compared bits
    figures, failures, eye_data = lane.evaluate(t, named, centres, sent, latency, settled,
                                                bench.vdd, phase)
    if lock is not None:
        step.stage("lane", "model eye at the state under data")
        (figures["model_eye_mv"], figures["model_eye_ui"], figures["la_gain_idle"],
         figures["la_gain_under_data"]) = bench.model_eye(idle_voltages, voltages)
        figures["model_eye_idle_mv"] = float(lock["model_eye_mv"])
        figures["model_eye_error_pct"] = lane.eye_error_pct(figures["eye_mv"],
                                                            figures["model_eye_mv"])
    for name, value in settled.items():
        figures[f"{name}_idle_v"] = idle[name]
        figures[f"{name}_shift_mv"] = 1e3 * (value - idle[name])
    figures["fixpoint_iterations"] = found["iterations"]
    figures["fixpoint_runs"] = found["evaluations"] + found["slope_evaluations"]
    figures["fixpoint_next_step_uv"] = 1e6 * float(np.max(np.abs(found["next_step"])))
    figures["fixpoint_cpu_s"] = found["cpu_s"]
    eye_data.update({"corner": bench.corner, "waveforms": "main_run.txt",
                     "wire_scale": float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")),
                     "la_p": PROBES["la_p"], "la_n": PROBES["la_n"]})
    (bench.workdir / "eye.json").write_text(json.dumps(eye_data))

    # 6. Figures
    for name, value in figures.items():
        bench.report(name, value)
    bench.report("cpu_s", cpu_seconds())
    step.report(max(bench.step, bench.ring_step, bench.front_step))

    for failure in failures:
        print(f"lane: {failure}", file=sys.stderr)
    return 1 if failures else 0


def from_run(folder, shift, out):
    """The lane alone from a lane run's lock state, its filter nodes moved by shift volts.

    This reruns a corner without the model part. The shift moves the idle values that the
    search for the state under data starts from, so two shifts should end at the same state.
    It prints figures that no row reads.
    """
    folder = Path(folder).resolve()
    state = json.loads((folder / "lock.json").read_text())
    found = re.search(r"^\.param vdd=(\S+)$", (folder / "header.spice").read_text(), re.MULTILINE)
    if not found:
        raise lane.LaneError(f"{folder / 'header.spice'} sets no vdd")
    vdd = float(found.group(1))
    os.environ.update({"SIGNOFF_CORNER": state["corner"], "SIGNOFF_VDD": f"{vdd:g}",
                       "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(Path(out).resolve())})
    # The model's eye at the state under data needs the run's parameter set.
    Path(out).mkdir(parents=True, exist_ok=True)
    shutil.copyfile(folder / "params.json", Path(out) / "params.json")
    lock = {"coarse": state["coarse"], "fine": state["fine"], "ref": state["ref"],
            "oc_p": state["oc_p"] + shift, "oc_n": state["oc_n"] + shift,
            "phase_ui": state["sampling_phase_ui"], "model_eye_mv": state["eye"]["height_mv"]}
    return main(lock)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4:
            sys.exit(from_run(sys.argv[1], float(sys.argv[2]), sys.argv[3]))
        sys.exit(main())
    except (lane.LaneError, spice.SimulationError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
