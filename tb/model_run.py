import json
import math
import os
import sys
import time
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, cdr, params as model_params  # noqa: E402
from model.dco import Table  # noqa: E402

JOB_VARIABLE = "ORX8_MODEL_JOB"
REF_HZ = 125e6
RESET_WORDS = 8
CODE_MASK = (1 << 63) - 1
STATUS = 0x01
CONTROL = 0x00
PRBS31_SELECT = 0x2
LOCKED, CAL_FAIL = 3, 4

# JITTER SWEEP
# The amplitude changes only where the sine crosses zero going up, so that the data phase does
# not jump. Each amplitude settles for one period of the jitter before its record starts.
SETTLE_PERIODS = 1
RECORD_PERIODS = 4


def thermometer(word):
    code = word.bit_count()
    return code if word == (1 << code) - 1 else None


class Loop:
    """The RTL in the harness with its loop closed around the model's lane, one callback a word."""

    def __init__(self, dut, params, table):
        self.dut = dut
        self.params = params
        self.table = table
        self.fmax_hz = 0.0
        self.lane = None
        self.half_ps = None

    def now(self):
        return get_sim_time(unit="ps") * 1e-12

    def set_clock(self, coarse, fine, prop_en):
        frequency = self.lane.dco_hz(coarse, fine)
        # Both lanes of the proportional path can raise the ring in the same cycle.
        raise_hz = sum(max(0.0, self.table.prop_step(lane, "up"), self.table.prop_step(lane, "dn"))
                       for lane in ("a", "b")) if prop_en else 0.0
        self.fmax_hz = max(self.fmax_hz, frequency + raise_hz)
        half = round(1e15 / frequency) / 1000  # clk2g half period is one DCO period, to 1 fs
        if half != self.half_ps:
            self.dut.clk2g_half_ps.value = half
            self.half_ps = half

    def observe(self):
        """(coarse, fine, prop_en, locked, status) from the harness's observe vector."""
        value = self.dut.observe.value
        if not value.is_resolvable:
            raise AssertionError(f"unknown output after reset: {value}")
        value = value.to_unsigned()
        coarse = thermometer(value & CODE_MASK)
        fine = thermometer((value >> 63) & CODE_MASK)
        if coarse is None or fine is None:
            raise AssertionError(f"code that is not a thermometer: {value & ((1 << 126) - 1):#x}")
        return coarse, fine, (value >> 126) & 1, (value >> 127) & 1, (value >> 129) & 0xFFFF

    async def start(self, ppm, seed):
        """Power-up: a fresh lane (front end unpowered), the RTL held in reset for a few words."""
        dut = self.dut
        self.lane = cdr.Lane(self.params, seed, "prbs7", table=self.table)
        self.lane.ppm = ppm
        self.lane.recording = False
        dut.hold.value = 0
        dut.ref_enable.value = 1
        dut.ref_half_ps.value = 0.5e12 / REF_HZ
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        await FallingEdge(dut.clk500)
        dut.rst_n.value = 0
        self.start_time = self.now()
        reset_codes = (63, 32)
        for _ in range(RESET_WORDS):
            self.set_clock(*reset_codes, 0)
            data, edge = self.lane.step(*reset_codes, 0)
            dut.word_next.value = data | (edge << 16)
            await FallingEdge(dut.clk500)
        dut.rst_n.value = 1

    async def word(self):
        """One word: read the RTL, step the lane at its codes, hand its word to the harness."""
        coarse, fine, prop_en, locked, status = self.observe()
        self.set_clock(coarse, fine, prop_en)
        data, edge = self.lane.step(coarse, fine, prop_en)
        self.dut.word_next.value = data | (edge << 16)
        await FallingEdge(self.dut.clk500)
        return coarse, fine, prop_en, locked, status & 7

    async def write(self, address, value):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await self.word()
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        await self.word()
        await self.word()

    # TRAINING

    async def train(self, limit_s, hold_s):
        """Run from power-up until LOCKED has held for hold_s, CAL_FAIL, or limit_s.

        The lock time is the start of the LOCKED stretch that held.
        """
        since = None
        codes = Counter()
        states = []
        while True:
            elapsed = self.now() - self.start_time
            coarse, fine, prop_en, locked, state = await self.word()
            if not states or states[-1][1] != state:
                states.append((round(elapsed * 1e6, 3), state))
            if state == CAL_FAIL:
                return {"locked": False, "stopped_s": elapsed, "end": "CAL_FAIL", "states": states,
                        "codes": [coarse, fine]}
            if locked and state == LOCKED:
                if since is None:
                    since = elapsed
                    codes.clear()
                    self.lane.clear_record()
                    self.lane.recording = True
                codes[(coarse, fine)] += 1
                if elapsed - since >= hold_s:
                    phases = self.lane.phase_errors()
                    (coarse, fine), _ = codes.most_common(1)[0]
                    return {"locked": True, "lock_s": since, "stopped_s": elapsed, "end": "LOCKED",
                            "codes": [coarse, fine], "states": states,
                            "code_counts": [[*key, count] for key, count in sorted(codes.items())],
                            "phase_ui": float(phases.mean()), "phase_rms_ui": float(phases.std())}
            else:
                since = None
                self.lane.recording = False
            if elapsed >= limit_s:
                return {"locked": False, "stopped_s": elapsed, "end": "limit", "states": states,
                        "codes": [coarse, fine]}

    # JITTER TOLERANCE

    async def run_amplitude(self, uipp, hz, curve):
        """Settle, record, then run on to the sine's next upward zero, where the next one starts.

        The amplitude fails if LOCKED drops at any word of it.
        """
        lane = self.lane
        lane.set_sinusoidal_jitter(uipp, hz)
        start = lane.time
        stay_locked = True
        for periods in (SETTLE_PERIODS, RECORD_PERIODS):
            lane.clear_record()
            stop = lane.time + periods / hz
            while lane.time < stop:
                stay_locked &= bool((await self.word())[3])
        record = lane.phase_errors()
        cycle = math.floor((lane.time - start) * hz)
        while math.floor((lane.time - start) * hz) == cycle:
            stay_locked &= bool((await self.word())[3])
        if not stay_locked:
            return {"uipp": uipp, "locked": False, "ber": 1.0}
        return {"uipp": uipp, "locked": True, "ber": float(curve.estimate(record)),
                "peak_error_ui": float(max(record.max(), -record.min()))}

    async def sweep(self, job):
        """Amplitudes in rising steps until one misses the limit, then the midpoint below it.

        The midpoint runs only while the loop is still LOCKED, because a loop that dropped
        would have to train again first.
        """
        await self.write(CONTROL, PRBS31_SELECT)
        lane = self.lane
        lane.source = "prbs31"
        lane.set_random_jitter(job["rj_ui"])
        # The assumed noise and random jitter drive the loop's own decisions as well. The record
        # holds no random jitter, so the estimate adds it once.
        noise_v = job["noise_in_arms"] * abs(lane.frontend.transimpedance)
        for sampler in lane.samplers:
            sampler.noise_rms = noise_v
        curve = budget.ber_curve(self.params, frontend=lane.frontend, i_pp=lane.i_pp,
                                 noise_in_arms=job["noise_in_arms"], random_ui=job["rj_ui"],
                                 offset_v=job["offset_v"])
        results = []
        step = job["step_uipp"]
        for index in range(1, round(job["top_uipp"] / step) + 1):
            result = await self.run_amplitude(round(index * step, 4), job["hz"], curve)
            results.append(result)
            if not result["locked"] or result["ber"] > job["ber_limit"]:
                if result["locked"] and index > 1:
                    middle = round((index - 0.5) * step, 4)
                    results.append(await self.run_amplitude(middle, job["hz"], curve))
                break
        return results


@cocotb.test()
async def model_run(dut):
    job = json.loads(Path(os.environ[JOB_VARIABLE]).read_text())
    params = model_params.load(job["params"])
    table = Table(params)
    loop = Loop(dut, params, table)
    cpu = time.process_time()
    runs = []
    for run in job["runs"]:
        await loop.start(run["ppm"], job["seed"])
        result = await loop.train(job["limit_s"], job["hold_s"])
        result.update({"ppm": run["ppm"], "fmax_hz": loop.fmax_hz})
        if result["locked"] and run.get("sweep"):
            result["sweep"] = await loop.sweep(job["sweep"])
            result["fmax_hz"] = loop.fmax_hz
        runs.append(result)
        loop.fmax_hz = 0.0
        # one run that never locked settles the figures, so the others are not worth their time
        if not result["locked"]:
            break
    output = {"runs": runs, "cpu_s": time.process_time() - cpu}
    Path(job["output"]).write_text(json.dumps(output, indent=1))
