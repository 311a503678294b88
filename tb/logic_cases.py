import csv
import json
import math
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cdr, params as model_params  # noqa: E402
from model.dco import Table  # noqa: E402
from orx8 import prbs  # noqa: E402
from run_logic import NOT_RUN  # noqa: E402

# CLOCKS AND LIMITS
REF_HZ = 125e6
TARGET_HZ = 32 * REF_HZ
WORD_S = 8 / TARGET_HZ
WINDOW_K8_S = 256 / REF_HZ
LOCK_LIMIT_S = 50e-6
# The flow times the logic for a 4.5 GHz DCO. The model bench's search_fmax row holds training
# 5 % under it, and every case here is held to the same line.
CEILING_HZ = 4.5e9 / 1.05
TARGET_MAX = 4096  # rtl/registers.sv
RANGE_TOP_HZ = 3.9e9  # the DCO's top in the case that can't reach the target
REFERENCE_LIMIT_S = 5e-6
RANGE_LIMIT_S = 20e-6
RETRY_CLEAR_S = 1e-3
LOCKED_PPM = 2000
GUARD = (8, 55)
RESET_WORDS = 8
IDLE_POLL_S = 0.5e-6
CODE_MASK = (1 << 63) - 1
CORNERS = ("tt", "ss", "ff")
PAYLOAD_S = 100e-6
STEP_PPM = 3000
LEAVE_LIMIT_S = 2 * WINDOW_K8_S + 4 * WORD_S  # the first whole k = 8 window after the step
LOSSES = 4
HOLD_BEFORE_LOSS = (3,)  # one 1 ms hold clears the count of the first two losses
DRIFT_PPM_PER_US = 1000  # about a ninth of what the integral path slews at its reset gain
DRIFT_POLL_S = 1e-6
DRIFT_LIMIT_S = 80e-6
DRIFT_AFTER_S = 5e-6
PLANTED_MASKS = [1 << 3, 0, 0, 1 << 11, 0, 0, 0, 1 << 15, 0, 0, (1 << 0) | (1 << 9), 0, 0, 1 << 6]
PLANTED_REPEATS = 3
TRACE_TAIL_S = 5e-6  # LOCKED kept after a traced case, so the plot shows the settled codes
TRACE_COLUMNS = ("time_us", "state", "coarse", "fine", "prop_en", "locked", "dco_hz", "error_ppm",
                 "data_ppm")

# REGISTERS
CONTROL, STATUS, COARSE_CODE, FINE_CODE, FREQ_COUNT, PRBS_ERRORS = 0, 1, 2, 3, 4, 5
TARGET, RATIO, RECENTRES, LOCK_LOSSES, INTEGRAL_SHIFT = 6, 7, 8, 9, 10
RESTART, PRBS31_SELECT, PRBS_CLEAR = 1, 2, 4
COARSE, FINE, TRACK, LOCKED, CAL_FAIL = range(5)
REASON_NONE, REASON_RANGE, REASON_RETRIES, REASON_REFERENCE = range(4)
STATE_NAMES = ("COARSE", "FINE", "TRACK", "LOCKED", "CAL_FAIL", "5", "6", "7")


# STOP AFTER FAILURES
class NotRun(AssertionError):
    pass


class Stop:
    """Failed cases of this simulator's group. Once limit of them have failed, every later case
    is recorded as not run and fails without simulating (no limit: every case runs)."""

    def __init__(self, limit=None):
        if limit is not None and (not isinstance(limit, int) or limit < 1):
            raise ValueError(f"stop after {limit!r} failures")
        self.limit = limit
        self.failed = 0

    def reason(self):
        if self.limit is not None and self.failed >= self.limit:
            return NOT_RUN.format(self.limit)
        return None

    def count(self, passed):
        self.failed += not passed


def stop_from_environment():
    # The runner sets LOGIC_STOP_AFTER; a value it cannot read stops the import, so the group
    # gives no results and the run breaks.
    value = os.environ.get("LOGIC_STOP_AFTER", "")
    return Stop(int(value) if value else None)


STOP = stop_from_environment()


def write_record(figures):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(figures) + "\n")


def parameter_set(corner):
    folder = Path(os.environ.get("LOGIC_PARAMS", ROOT / "tests" / "cases"))
    return model_params.load(folder / f"model_params_{corner}.json")


def over_ceiling(frequency):
    """Why a highest visited frequency fails, or None."""
    if not frequency <= CEILING_HZ:
        return (f"the DCO reached {frequency / 1e9:.4f} GHz, above the {CEILING_HZ / 1e9:.4f} GHz "
                "that the flow is timed for with margin")
    return None


def thermometer(value):
    """Code of a thermometer word, or None when it is not one."""
    code = value.bit_count()
    return code if value == (1 << code) - 1 else None


class Status:
    def __init__(self, value):
        self.state = value & 7
        self.reason = (value >> 4) & 3
        self.sync = (value >> 6) & 1
        self.reference = (value >> 7) & 1
        self.retries = (value >> 8) & 15


class Observed:
    """The harness's observe vector as text, most significant bit first: rx_edge, rx_data,
    reg_rdata, rx_valid, locked, prop_en, fine, coarse. Unknown fields read None."""

    WIDTH = 177

    def __init__(self, text):
        if len(text) != self.WIDTH:
            raise ValueError(f"observe vector of {len(text)} bits, not {self.WIDTH}")
        known = text.isdigit()
        words, rdata, valid, controls = text[:-145], text[-145:-129], text[-129], text[-128:]
        self.unknown = not known and (not text[-145:].isdigit() or (valid == "1" and not words.isdigit()))
        self.rdata = int(rdata, 2) if rdata.isdigit() else None
        self.codes = self.controls = None
        if controls.isdigit():
            value = int(controls, 2)
            self.controls = ((value >> 126) & 1, (value >> 127) & 1)
            coarse = thermometer(value & CODE_MASK)
            fine = thermometer((value >> 63) & CODE_MASK)
            if coarse is not None and fine is not None:
                self.codes = (coarse, fine)


# FILLER WORDS
class Prbs:
    """Endless PRBS7 or PRBS31 bit stream."""

    def __init__(self, degree, seed=None):
        self.degree = degree
        self.tap = {7: 6, 31: 28}[degree]
        self.state = seed or (1 << degree) - 1

    def bits(self, count):
        out = prbs.lfsr(count, self.state, self.degree, self.tap)
        for bit in out:
            self.state = ((self.state << 1) | bit) & ((1 << self.degree) - 1)
        return out


class Pending:
    """A result that one word callback hands to a waiting case."""

    def __init__(self):
        self.event = Event()
        self.result = None

    def set(self, result):
        self.result = result
        self.event.set()

    async def wait(self):
        await self.event.wait()
        return self.result


def pack(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def balanced_words(bits):
    """Words of a periodic bit stream, with edge samples that alternate up and dn per transition."""
    count = len(bits)
    edges = []
    up = True
    for index, bit in enumerate(bits):
        after = bits[(index + 1) % count]
        if bit != after:
            edges.append(after if up else bit)  # up: the edge sample differs from D(n)
            up = not up
        else:
            edges.append(bit)
    return [pack(bits[first:first + 16]) | pack(edges[first:first + 16]) << 16
            for first in range(0, count, 16)]


# BENCH
class Bench:
    """One case: the RTL in the harness, its loop closed around the model's lane."""

    def __init__(self, dut, name, corner="tt"):
        reason = STOP.reason()
        if reason:
            write_record({"case": name, "corner": corner, "passed": False, "not_run": True,
                          "failed_checks": [reason], "cpu_s": 0.0})
            raise NotRun(reason)
        self.dut = dut
        self.name = name
        self.corner = corner
        self.params = parameter_set(corner)
        self.failures = []
        self.figures = {"case": name, "corner": corner}
        self.cpu_start = time.process_time()
        self.sim_start = get_sim_time(unit="ps") * 1e-12
        self.lane = None
        self.direct = None
        self.filler = []
        self.task = None
        self.waiters = []
        self.bus = []
        self.bus_pending = None
        self.addr_driven = STATUS
        self.rdata = None
        self.status = None
        self.codes = (63, 32)
        self.prop_en = 0
        self.locked = 0
        self.half_ps = None
        self.words = 0
        self.model_words = 0
        self.unknown_words = 0
        self.thermometer_errors = 0
        self.flip = []
        self.fmax_hz = 0.0
        # Both lanes of the proportional path can raise the ring in the same cycle.
        table = Table(self.params)
        self.raise_hz = sum(max(0.0, table.prop_step(lane, "up"), table.prop_step(lane, "dn"))
                            for lane in ("a", "b"))
        self.after_search = None
        self.drift_per_word = 0.0
        self.reset_time = 0.0
        self.trace_rows = [] if os.environ.get("LOGIC_TRACE") else None
        self.monitors = []

    async def __aenter__(self):
        return self

    async def __aexit__(self, kind, error, trace):
        self.figures["cpu_s"] = round(time.process_time() - self.cpu_start, 2)
        self.figures["sim_us"] = us(self.now() - self.sim_start)
        self.figures["callbacks"] = self.words
        self.figures["model_words"] = self.model_words
        self.figures["unknown_outputs"] = self.unknown_words
        self.figures["fmax_ghz"] = round(self.fmax_hz / 1e9, 4)
        above = over_ceiling(self.fmax_hz)
        if above:
            self.failures.append(above)
        if self.thermometer_errors:
            self.failures.append(f"{self.thermometer_errors} words with a code that is not a thermometer")
        if error is not None:
            self.failures.append(f"{kind.__name__}: {error}")
        self.figures["passed"] = not self.failures
        self.figures["failed_checks"] = self.failures
        if self.trace_rows is not None:
            await self.write_trace(error)
        if self.task is not None:
            self.task.cancel()
        write_record(self.figures)
        STOP.count(self.figures["passed"])
        if self.failures and error is None:
            raise AssertionError("; ".join(self.failures))
        return False

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error("%s: %s", self.name, message)
        return condition

    def now(self):
        return get_sim_time(unit="ps") * 1e-12

    def since_reset(self):
        return self.now() - self.reset_time

    # START AND RESET
    async def start(self, ppm=0.0, source="prbs7", seed=1, table_scale=1.0, direct=None):
        """Reset the RTL and close the loop, or drive it from a PRBS at the target when direct."""
        dut = self.dut
        if direct is None:
            self.lane = cdr.Lane(self.params, seed, source)
            self.lane.ppm = ppm
            self.lane.table.scale = table_scale
        else:
            self.direct = direct
        dut.hold.value = 0
        dut.ref_enable.value = 1
        dut.ref_half_ps.value = 0.5e12 / REF_HZ
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        self.codes = (63, 32)
        self.set_clock()
        await FallingEdge(dut.clk500)
        dut.rst_n.value = 0
        for _ in range(RESET_WORDS):
            await FallingEdge(dut.clk500)
            dut.word_next.value = self.next_word()
        dut.rst_n.value = 1
        self.reset_time = self.now()
        self.task = cocotb.start_soon(self.drive())
        if self.trace_rows is not None and self.direct is None:
            signals = (dut.dut.state, dut.coarse, dut.fine, dut.prop_en, dut.locked)
            self.trace_row(signals)
            self.monitors = [cocotb.start_soon(self.monitor(signal, signals)) for signal in signals]

        # The bus takes writes once the reset has passed the clk500 synchroniser
        await self.until(lambda: self.words >= RESET_WORDS, 1e-6)

    def dco_hz(self, coarse, fine):
        if self.direct is not None:
            return TARGET_HZ
        return self.lane.dco_hz(coarse, fine)

    def set_clock(self):
        frequency = self.dco_hz(*self.codes)
        half = round(1e15 / frequency) / 1000  # the harness runs to 1 fs
        self.fmax_hz = max(self.fmax_hz, frequency + (self.raise_hz if self.prop_en else 0.0))
        if half != self.half_ps:
            self.dut.clk2g_half_ps.value = half
            self.half_ps = half

    def clk2g_hz(self):
        return 0.5e12 / self.half_ps

    # ONE CALLBACK A WORD
    async def drive(self):
        edge = FallingEdge(self.dut.clk500)
        while True:
            await edge
            self.word()
            if self.can_idle():
                await self.idle()

    def can_idle(self):
        """No data needed, no bus traffic and nothing waited on but locked or the time."""
        return (not self.model_needed() and self.direct is None and not self.bus
                and self.bus_pending is None and all(idle for _, _, _, idle in self.waiters))

    async def idle(self):
        # The harness sends idle words by itself until the RTL moves a code, prop_en or locked,
        # a deadline comes, or IDLE_POLL_S passes (STATUS is read again then).
        dut = self.dut
        since = self.now()
        deadlines = [deadline for _, deadline, _, _ in self.waiters]
        wait = min([IDLE_POLL_S] + [deadline - since for deadline in deadlines])
        words = int(wait * self.dco_hz(*self.codes) / 8) - 1
        if words > 1:
            dut.idle_words.value = words
            await ValueChange(dut.wake)
            self.lane.hold(max(0.0, self.now() - since - 8 / self.dco_hz(*self.codes)))

    def word(self):
        self.words += 1
        self.sample()
        self.serve_bus()
        self.dut.word_next.value = self.next_word()
        self.set_clock()
        for waiter in list(self.waiters):
            predicate, deadline, pending, _ = waiter
            if predicate():
                pending.set(True)
                self.waiters.remove(waiter)
            elif self.now() >= deadline:
                pending.set(False)
                self.waiters.remove(waiter)

    def sample(self):
        """Codes, prop_en, locked and the bus from the harness's observe vector."""
        observed = Observed(str(self.dut.observe.value))
        if observed.unknown and self.words > RESET_WORDS:
            self.unknown_words += 1
        self.rdata = observed.rdata
        if observed.codes is None:
            if observed.controls is not None:
                self.thermometer_errors += 1
            return
        self.codes = observed.codes
        self.prop_en, self.locked = observed.controls

    def model_needed(self):
        return self.prop_en or self.status is None or self.status.state in (TRACK, LOCKED)

    def next_word(self):
        # In COARSE, FINE and CAL_FAIL the RTL takes no decision from the data (prop_en low,
        # integral path off). There the lane's time moves on without sampling and the line is
        # idle, which saves the model and most of the RTL's event load in Icarus.
        if self.direct is not None:
            if not self.filler:
                self.filler = balanced_words(self.direct.bits(64 * 16))
            word = self.filler.pop(0)
        elif self.model_needed():
            if self.drift_per_word:
                self.lane.table.scale *= 1 - self.drift_per_word
            data, edge = self.lane.step(*self.codes, self.prop_en)
            word = data | edge << 16
            self.model_words += 1
        else:
            self.lane.hold(8 / self.dco_hz(*self.codes))
            word = 0
        if self.flip:
            word ^= self.flip.pop(0)
        return word

    # REGISTER BUS
    def serve_bus(self):
        dut = self.dut
        value = self.rdata
        if self.addr_driven == STATUS and value is not None:
            status = Status(value)
            if self.status is not None and self.status.state == FINE and status.state == TRACK:
                self.after_search = self.codes
            self.status = status
        if self.bus_pending is not None:
            kind, pending = self.bus_pending
            self.bus_pending = None
            if kind == "write":
                dut.reg_write.value = 0
            pending.set(value if kind == "read" else True)
        if self.bus:
            kind, address, data, pending = self.bus.pop(0)
            dut.reg_addr.value = address
            if kind == "write":
                dut.reg_wdata.value = data
                dut.reg_write.value = 1
            self.bus_pending = (kind, pending)
            self.addr_driven = address
        else:
            dut.reg_addr.value = STATUS
            self.addr_driven = STATUS

    async def read(self, address):
        pending = Pending()
        self.bus.append(("read", address, None, pending))
        value = await pending.wait()
        if value is None:
            raise AssertionError(f"register {address:#x} reads an unknown value")
        return value

    async def write(self, address, data):
        pending = Pending()
        self.bus.append(("write", address, data, pending))
        await pending.wait()

    async def until(self, predicate, limit_s, idle=False):
        """True once predicate holds at a word, False after limit_s of simulated time. A
        predicate on locked alone may be idle, so that the training can run without Python."""
        pending = Pending()
        self.waiters.append((predicate, self.now() + limit_s, pending, idle))
        return await pending.wait()

    async def run_for(self, duration_s):
        await self.until(lambda: False, duration_s, idle=True)

    def state(self):
        return None if self.status is None else self.status.state

    async def lock(self, limit_s=LOCK_LIMIT_S, since=None):
        """Wait for locked, limit_s from since (default now); returns (locked, time taken)."""
        since = self.now() if since is None else since
        locked = await self.until(lambda: self.locked == 1, limit_s - (self.now() - since), idle=True)
        return locked, self.now() - since

    def record_codes(self, prefix=""):
        self.figures[prefix + "coarse"] = self.codes[0]
        self.figures[prefix + "fine"] = self.codes[1]

    # TRACE
    # With LOGIC_TRACE naming a folder, every case on the lane writes CASE.csv there (slashes
    # in the name become underscores), one row at every change of the sequencer state, a code,
    # prop_en or locked, with the time since reset and the DCO frequency at the codes. The bench
    # runs without it. A traced case checks and reports the same, and one that passed locked
    # runs TRACE_TAIL_S on after its figures are taken.
    async def monitor(self, signal, signals):
        change = ValueChange(signal)
        while True:
            await change
            self.trace_row(signals)

    def trace_row(self, signals):
        values = [str(signal.value) for signal in signals]
        if not all(value.isdigit() for value in values):
            return
        state, coarse, fine, prop_en, locked = (int(value, 2) for value in values)
        coarse, fine = thermometer(coarse), thermometer(fine)
        if coarse is None or fine is None:
            return
        frequency = self.dco_hz(coarse, fine)
        row = [round(1e6 * self.since_reset(), 6), state, coarse, fine, prop_en, locked,
               round(frequency), round(1e6 * (frequency / TARGET_HZ - 1), 1), self.lane.ppm]
        rows = self.trace_rows
        if rows and rows[-1][0] == row[0]:
            rows.pop()
        if not rows or rows[-1][1:6] != row[1:6]:
            rows.append(row)

    async def write_trace(self, error):
        if not self.trace_rows:
            return
        if error is None and not self.failures and self.locked:
            await self.run_for(TRACE_TAIL_S)
        for task in self.monitors:
            task.cancel()

        # A last row at the end time, so that the stretch held last has a length
        last = self.trace_rows[-1]
        end = round(1e6 * self.since_reset(), 6)
        if end > last[0]:
            self.trace_rows.append([end] + last[1:])
        folder = Path(os.environ["LOGIC_TRACE"])
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / (self.name.replace("/", "_") + ".csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(TRACE_COLUMNS)
            writer.writerows(self.trace_rows)

    # HELD PATTERN
    async def hold(self, duration_s=None, during=None):
        """Replay a balanced pattern in the harness, with the clock held, for duration_s or
        while the coroutine during runs; returns the code changes and drops of locked seen."""
        dut = self.dut
        self.task.cancel()
        self.task = None

        # One word of the lane's own next bits, its edges balanced round the word
        first = math.floor(self.lane.position())
        pattern = balanced_words(self.lane.sent_bits(first, 16).tolist())
        for index, word in enumerate(pattern):
            dut.pattern[index].value = word
        dut.pattern_length.value = len(pattern)
        dut.pattern_index.value = 0
        dut.hold_code_changes.value = 0
        dut.hold_lock_drops.value = 0

        await FallingEdge(dut.clk500)
        dut.hold.value = 1
        since = self.now()
        if during is None:
            await Timer(round(duration_s * 1e12), unit="ps")
        else:
            await during()
        await FallingEdge(dut.clk500)
        dut.hold.value = 0
        self.lane.hold(self.now() - since)
        changes = int(dut.hold_code_changes.value)
        drops = int(dut.hold_lock_drops.value)
        self.word()
        self.task = cocotb.start_soon(self.drive())
        return changes, drops

    async def held_read(self, address):
        """A register read while the harness replays its pattern and no word callback runs."""
        dut = self.dut
        await FallingEdge(dut.clk500)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk500)
        value = dut.reg_rdata.value
        dut.reg_addr.value = STATUS
        if not value.is_resolvable:
            raise AssertionError(f"register {address:#x} reads an unknown value")
        return value.to_unsigned()


def best_fine(bench, coarse):
    """Fine code whose clock is nearest the target at this coarse code."""
    errors = [abs(bench.dco_hz(coarse, fine) - TARGET_HZ) for fine in range(64)]
    return errors.index(min(errors))


def us(seconds):
    return None if seconds is None else round(seconds * 1e6, 3)


# CASES
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ppm=(200, -200))
async def cold_lock(dut, corner, ppm):
    async with Bench(dut, f"cold_lock/corner={corner}/ppm={ppm}", corner) as bench:
        await bench.start(ppm=ppm)
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        bench.record_codes()
        bench.check(locked, f"not LOCKED within {us(LOCK_LIMIT_S)} us")
        bench.check(bench.after_search is not None, "no FINE to TRACK step seen")
        if bench.after_search is not None:
            coarse, found = bench.after_search
            best = best_fine(bench, coarse)
            bench.figures["fine_after_search"] = found
            bench.figures["fine_best"] = best
            bench.check(abs(found - best) <= 1, f"fine {found} after FINE, best {best}")


@cocotb.test()
@cocotb.parametrize(side=("high", "low"))
async def range_fail(dut, side):
    async with Bench(dut, f"range_fail/side={side}") as bench:
        if side == "high":
            # A DCO whose top is below the reset target: the climb runs out of codes under it.
            top = Table(bench.params).frequency(0, 0)
            await bench.start(table_scale=RANGE_TOP_HZ / top)
            since = bench.reset_time
            bench.figures["target"] = await bench.read(TARGET)
            bench.check(bench.figures["target"] == 4096, f"target {bench.figures['target']} after reset")
        else:
            await bench.start()
            target = round(4096 * 0.9 * bench.lane.dco_hz(63, 63) / TARGET_HZ)
            await bench.write(TARGET, target)
            bench.figures["target"] = await bench.read(TARGET)
            bench.check(bench.figures["target"] == target, f"target {bench.figures['target']}, "
                        f"{target} written")
            await bench.write(CONTROL, RESTART)
            since = bench.now()
        failed = await bench.until(lambda: bench.state() == CAL_FAIL, RANGE_LIMIT_S)
        bench.figures["fail_us"] = us(bench.now() - since)
        bench.check(failed, f"no CAL_FAIL within {us(RANGE_LIMIT_S)} us")
        if failed:
            bench.check(bench.status.reason == REASON_RANGE, f"reason {bench.status.reason}, not range")
            end = 0 if side == "high" else 63
            bench.check(bench.codes[0] == end, f"CAL_FAIL at coarse {bench.codes[0]}, not {end}")
        bench.record_codes()


@cocotb.test()
async def target_ceiling(dut):
    async with Bench(dut, "target_ceiling") as bench:
        await bench.start()
        reads = {}
        for value in (TARGET_MAX - 96, TARGET_MAX + 1, 0xFFFF):
            await bench.write(TARGET, value)
            reads[value] = await bench.read(TARGET)
        bench.figures["target_reads"] = {str(value): read for value, read in reads.items()}
        for value, read in reads.items():
            bench.check(read == min(value, TARGET_MAX), f"target {read} after writing {value}")

        # Training at the saturated target
        await bench.write(CONTROL, RESTART)
        locked, elapsed = await bench.lock()
        bench.figures["lock_us"] = us(elapsed)
        bench.check(locked, f"not LOCKED within {us(LOCK_LIMIT_S)} us at the saturated target")
        bench.record_codes()


@cocotb.test()
@cocotb.parametrize(during=("locked", "coarse"))
async def missing_reference(dut, during):
    async with Bench(dut, f"missing_reference/during={during}") as bench:
        await bench.start()
        if during == "locked":
            locked, elapsed = await bench.lock(since=bench.reset_time)
            bench.figures["lock_us"] = us(elapsed)
            if not bench.check(locked, "not LOCKED before the reference was removed"):
                return
        else:
            await bench.run_for(0.5e-6)
            bench.check(bench.state() == COARSE, f"state {bench.state()} before removal, not COARSE")
        dut.ref_enable.value = 0
        since = bench.now()
        failed = await bench.until(lambda: bench.state() == CAL_FAIL, REFERENCE_LIMIT_S)
        bench.figures["fail_us"] = us(bench.now() - since)
        bench.check(failed, f"no CAL_FAIL within {us(REFERENCE_LIMIT_S)} us")
        if failed:
            bench.check(bench.status.reason == REASON_REFERENCE,
                        f"reason {bench.status.reason}, not reference")
        bench.record_codes()


@cocotb.test()
async def payload_not_prbs(dut):
    async with Bench(dut, "payload_not_prbs") as bench:
        await bench.start(source="prbs31")
        await bench.write(CONTROL, PRBS31_SELECT)
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        if not bench.check(locked, "not LOCKED on PRBS31"):
            return
        bench.lane.source = "random"
        since = bench.now()
        left = await bench.until(lambda: bench.locked == 0 or bench.state() != LOCKED, PAYLOAD_S)
        bench.figures["locked_us"] = us(bench.now() - since)
        bench.check(not left, f"left LOCKED {us(bench.now() - since)} us into the random payload")
        bench.record_codes()


async def leave_and_relock(bench, label=""):
    """Step the data rate by 3000 ppm in LOCKED, step it back once the lock is lost, relock."""
    bench.lane.ppm = STEP_PPM
    since = bench.now()
    left = await bench.until(lambda: bench.locked == 0, LEAVE_LIMIT_S)
    leave = bench.now() - since
    bench.figures[label + "leave_us"] = us(leave)
    bench.check(left, f"{label}still LOCKED {us(leave)} us after a {STEP_PPM} ppm step")
    if not left:
        await bench.until(lambda: bench.locked == 0, 10 * WINDOW_K8_S)
    bench.lane.ppm = 0
    locked, elapsed = await bench.lock()
    bench.figures[label + "relock_us"] = us(elapsed)
    bench.check(locked, f"{label}no relock within {us(LOCK_LIMIT_S)} us")
    return locked


@cocotb.test()
async def rate_step(dut):
    async with Bench(dut, "rate_step") as bench:
        await bench.start()
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        if not bench.check(locked, "not LOCKED before the step"):
            return
        await bench.run_for(2e-6)
        await leave_and_relock(bench)
        bench.record_codes()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, tenths=tuple(range(10)))
async def coarse_sweep(dut, corner, tenths):
    async with Bench(dut, f"coarse_sweep/corner={corner}/tenths={tenths}", corner) as bench:
        table = Table(bench.params)
        coarse = min(range(63), key=lambda code: abs(table.frequency(code, 32) - TARGET_HZ))
        step = table.frequency(coarse, 32) / table.frequency(coarse + 1, 32)
        await bench.start(table_scale=step ** (tenths / 10))
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        bench.record_codes()
        bench.check(locked, f"not LOCKED within {us(LOCK_LIMIT_S)} us")
        fine = bench.codes[1]
        bench.check(GUARD[0] <= fine <= GUARD[1], f"fine {fine} at lock, within 8 of an end")


@cocotb.test()
async def temperature_drift(dut):
    async with Bench(dut, "temperature_drift") as bench:
        await bench.start()
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        if not bench.check(locked, "not LOCKED before the drift"):
            return
        await bench.write(CONTROL, PRBS_CLEAR)
        await bench.run_for(1e-6)
        before = await bench.read(PRBS_ERRORS)
        bench.check(bench.status.sync == 1, "no PRBS7 sync before the drift")
        bench.record_codes("start_")

        # The table slows a little every word, far below a proportional step
        start = bench.now()
        bench.drift_per_word = 1e-6 * DRIFT_PPM_PER_US * WORD_S * 1e6
        recentres = 0
        left = False
        settled = None
        while bench.now() - start < DRIFT_LIMIT_S:
            await bench.run_for(DRIFT_POLL_S)
            if bench.locked == 0 or bench.state() != LOCKED:
                left = True
                break
            recentres = await bench.read(RECENTRES)
            if recentres >= 2 and settled is None:
                bench.figures["second_recentre_us"] = us(bench.now() - start)
                settled = bench.now() + DRIFT_AFTER_S
            if settled is not None and bench.now() >= settled:
                break
        bench.drift_per_word = 0.0
        errors = await bench.read(PRBS_ERRORS)
        bench.figures["recentres"] = recentres
        bench.figures["prbs_errors"] = errors
        bench.figures["drift_pct"] = round(100 * (1 - bench.lane.table.scale), 3)
        bench.figures["drift_us"] = us(bench.now() - start)
        bench.record_codes("end_")
        bench.check(not left, f"left LOCKED {us(bench.now() - start)} us into the drift")
        bench.check(recentres >= 2, f"{recentres} re-centrings, fewer than 2")
        bench.check(before == 0 and errors == 0, f"PRBS7 errors {before} before, {errors} after")
        bench.check(bench.status.sync == 1, "PRBS7 sync lost in the drift")


@cocotb.test()
async def repeated_loss(dut):
    async with Bench(dut, "repeated_loss") as bench:
        await bench.start()
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        if not bench.check(locked, "not LOCKED at first"):
            return
        for loss in range(1, LOSSES + 1):
            if loss in HOLD_BEFORE_LOSS:
                # The RTL times the 1 ms in clk500 cycles, which LOCKED allows 2000 ppm slow
                changes, drops = await bench.hold(RETRY_CLEAR_S * (1 + 1e-6 * LOCKED_PPM) + 1e-6)
                bench.check(changes == 0 and drops == 0,
                            f"hold before loss {loss}: {changes} code changes, {drops} drops of locked")
                status = Status(await bench.read(STATUS))
                bench.figures[f"retries_after_hold_{loss}"] = status.retries
                bench.check(status.retries == 0, f"retry count {status.retries} after 1 ms LOCKED")
            if not await leave_and_relock(bench, f"loss_{loss}_"):
                break
        await bench.run_for(1e-6)
        status = Status(await bench.read(STATUS))
        losses = await bench.read(LOCK_LOSSES)
        bench.figures["lock_losses"] = losses
        bench.figures["retries"] = status.retries
        bench.figures["final_state"] = STATE_NAMES[status.state]
        bench.record_codes()
        bench.check(status.state == LOCKED, f"ends in {STATE_NAMES[status.state]}, not LOCKED")
        bench.check(losses >= LOSSES, f"LOCK_LOSSES {losses}, fewer than {LOSSES}")


@cocotb.test()
@cocotb.parametrize(degree=(7, 31))
async def prbs_errors(dut, degree):
    async with Bench(dut, f"prbs_errors/degree={degree}") as bench:
        select = PRBS31_SELECT if degree == 31 else 0
        await bench.start(direct=Prbs(degree))
        await bench.write(CONTROL, select)
        await bench.write(CONTROL, select | PRBS_CLEAR)
        await bench.run_for(1e-6)
        before = await bench.read(PRBS_ERRORS)
        bench.check(bench.status.sync == 1, "no sync on clean data")
        bench.check(before == 0, f"{before} errors on clean data")

        # Single bits in separate words and a pair in one word, repeated with clean words between
        bench.flip = [mask for _ in range(PLANTED_REPEATS) for mask in PLANTED_MASKS + [0] * 8]
        planted = PLANTED_REPEATS * sum(mask.bit_count() for mask in PLANTED_MASKS)
        await bench.run_for(1e-6)
        after = await bench.read(PRBS_ERRORS)
        bench.figures["planted"] = planted
        bench.figures["counted"] = after - before
        bench.check(after - before == planted, f"counted {after - before} of {planted} planted errors")
        bench.check(bench.status.sync == 1, "sync lost over the planted errors")


@cocotb.test()
async def reference_phase(dut):
    async with Bench(dut, "reference_phase") as bench:
        await bench.start()
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        if not bench.check(locked, "not LOCKED before the phase steps"):
            return
        expected = 256 * bench.clk2g_hz() / REF_HZ
        bench.figures["expected_count"] = round(expected, 3)
        readings = []

        # Each step delays the reference by a clk2g period and a sixteenth, so the 16 phases
        # lie across one DCO/32 period and take every sixteenth of a clk2g period once.
        step_ps = 2 * bench.half_ps * 17 / 16
        bench.figures["phase_step_ps"] = round(step_ps, 3)

        async def steps():
            # The reading whose window holds a step is skipped.
            for _ in range(16):
                dut.ref_shift_ps.value = step_ps
                await Timer(round(2 * WINDOW_K8_S * 1e12) + 100_000, unit="ps")
                readings.append(await bench.held_read(FREQ_COUNT))
                await Timer(round(WINDOW_K8_S * 1e12), unit="ps")
                readings.append(await bench.held_read(FREQ_COUNT))

        changes, drops = await bench.hold(during=steps)
        worst = max(abs(reading - expected) for reading in readings)
        bench.figures["readings"] = sorted(set(readings))
        bench.figures["worst_count_error"] = round(worst, 3)
        bench.check(worst <= 1, f"a reading {worst:.2f} counts from {expected:.2f}")
        bench.check(changes == 0 and drops == 0, f"{changes} code changes, {drops} drops of locked")
