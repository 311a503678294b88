import math
from array import array

import numpy as np

from model.dco import Table
from model.frontend import BIT_RATE, FrontEnd
from model.sampler import SAMPLERS, Sampler, draw_offsets
from orx8.prbs import prbs7, prbs31

WORD_CYCLES = 8
QUARTERS = 4 * WORD_CYCLES  # samples a word: D0, E90, D180, E270 each cycle
CHUNK_BITS = 4096  # sampler-input rows computed at once
KEEP_ROWS = 64  # rows kept behind a new chunk
PATTERN_TAPS = 8  # taps looked up by pattern, 256 patterns
LOOKUP = 256  # phases a UI in the pattern table, nearest taken
DRAW_WORDS = 256  # words of noise drawn at once
SWITCH_MARGIN = 4  # bits after the sampling point before a new source takes over
I_PP = 50e-6
SOURCES = {"prbs7": (prbs7, 7, 0x7F), "prbs31": (prbs31, 31, 0x7FFFFFFF), "random": None}


class Lane:
    """The analog side of the receive loop, one clk500 word a step.

    The data arrive at their own rate with sinusoidal and random jitter. The DCO runs at the
    table's frequency for the RTL's codes, plus the proportional steps that the model's own
    Alexander decisions switch in (with the measured signs and delay, while prop_en is high).
    Each DCO cycle takes D0, E90, D180 and E270 samples a quarter cycle apart from the front
    end's sampler-input waveform. The integral path and the sequencer belong to the RTL.

    Positions are in UI on the output's bit grid (bit n's eye centre at n + 0.5), and the
    recorded phase error of each data sample is its distance from that centre, positive late.
    """

    def __init__(self, params, seed=0, data_source="prbs7", i_pp=I_PP, phase_ui=0.0,
                 offsets_v=None, noise_in_arms=None, frontend=None, table=None,
                 bit_rate=BIT_RATE):
        self.params = params
        self.frontend = frontend if frontend is not None else FrontEnd(params, bit_rate)
        self.table = table if table is not None else Table(params)
        self.bit_rate = float(bit_rate)
        self.unit_interval = 1.0 / self.bit_rate
        self.i_pp = float(i_pp)
        self.powerup_s = params.frontend.powerup_s
        streams = np.random.SeedSequence(seed).spawn(4)
        self._data_rng = np.random.default_rng(streams[0])
        self._jitter_rng = np.random.default_rng(streams[1])

        # SAMPLERS
        if offsets_v is None:
            offsets_v = draw_offsets(params, streams[2])
        if len(offsets_v) != len(SAMPLERS) or not np.all(np.isfinite(offsets_v)):
            raise ValueError(f"offsets_v must hold {len(SAMPLERS)} finite values")
        self.offsets_v = [float(value) for value in offsets_v]
        if noise_in_arms is None:
            noise_in_arms = params.frontend.noise_in_arms
        noise_v = noise_in_arms * abs(self.frontend.transimpedance)
        # An offset at the LA output moves the threshold by its image through the limiting curve.
        self.samplers = [Sampler(-float(self.frontend.to_linear(-offset)), noise_v)
                         for offset in self.offsets_v]
        self._noise_rng = np.random.default_rng(streams[3])
        self._thresholds, self._random, self._drawn, self._drawn_for = [], [], 0, None

        # CLOCK AND DATA TIMING
        self.time = 0.0  # s, of the next D0 sample since the supply came up
        self.word_seconds = 0.0
        self._ppm = 0.0
        self._rate = self.bit_rate
        self._anchor_time = 0.0
        self._anchor_position = 0.5 + float(phase_ui)
        self._jitter_peak_ui = 0.0
        self._jitter_omega = 0.0
        self._jitter_start = 0.0
        self.rj_ui = 0.0

        # PROPORTIONAL PATH
        self._delay_quarters = max(2, round(4 * self.table.prop_delay_cycles))
        # shift (UI) that each quarter cycle of this word and the next takes from the path
        self._ring = [0.0] * (QUARTERS + self._delay_quarters + 8)
        self._pending_b = None
        self.decisions = {"up_a": 0, "dn_a": 0, "up_b": 0, "dn_b": 0}

        # DATA
        self._bits = np.zeros(0, np.int8)
        self._bits_first = 0
        self._planted = set()
        self._build_table()
        self._rows_first = 0
        self._patterns, self._bases, self._tails = [], [], []
        self._tail_next = 0.0
        self._source = None
        self.source = data_source

        self.recording = True
        self.record = array("d")  # position of every data sample, UI; see phase_errors()
        self.word_bits = []  # sent-bit index of each data sample of the last word

    # SETTINGS

    @property
    def source(self):
        return self._source

    @source.setter
    def source(self, name):
        """Switch the data source a few bits after the sampling point; a PRBS starts from its seed."""
        if name not in SOURCES:
            raise ValueError(f"data source must be one of {sorted(SOURCES)}, got {name!r}")
        switch = max(0, math.floor(self.position()) + SWITCH_MARGIN) if self._source else 0
        self._source = name
        self._state = SOURCES[name][2] if SOURCES[name] else None
        self._bits = self._bits[:max(0, switch - self._bits_first)]
        self._invalidate(switch)

    @property
    def ppm(self):
        return self._ppm

    @ppm.setter
    def ppm(self, value):
        """Data rate offset from the nominal bit rate, positive faster, from now on."""
        if not math.isfinite(value):
            raise ValueError(f"ppm must be finite, got {value!r}")
        self._anchor_position = self._steady_position(self.time)
        self._anchor_time = self.time
        self._ppm = float(value)
        self._rate = self.bit_rate * (1 + 1e-6 * self._ppm)

    def set_sinusoidal_jitter(self, uipp, hz):
        """Sinusoidal jitter of the data, peak to peak in UI of the data, starting from zero now."""
        if not (math.isfinite(uipp) and uipp >= 0 and math.isfinite(hz) and hz >= 0):
            raise ValueError(f"jitter must be finite and non-negative, got {uipp!r} UI, {hz!r} Hz")
        self._jitter_peak_ui = uipp / 2
        self._jitter_omega = 2 * math.pi * hz
        self._jitter_start = self.time

    def set_random_jitter(self, rms_ui):
        if not (math.isfinite(rms_ui) and rms_ui >= 0):
            raise ValueError(f"random jitter must be finite and non-negative, got {rms_ui!r}")
        self.rj_ui = float(rms_ui)

    def plant_errors(self, indices):
        """Flip the sent bits at these indices of the data stream; past bits raise."""
        indices = sorted({int(index) for index in indices})
        if indices and indices[0] < math.floor(self.position()) + SWITCH_MARGIN:
            raise ValueError(f"bit {indices[0]} is already on its way to the samplers")
        self._planted.update(indices)
        end = self._bits_first + self._bits.size
        present = [index for index in indices if index < end]
        for index in present:
            self._bits[index - self._bits_first] ^= 1
        if present:
            self._invalidate(present[0])

    # STATE

    def dco_hz(self, coarse, fine):
        return self.table.frequency(coarse, fine)

    @property
    def powered(self):
        return self.time >= self.powerup_s

    def _steady_position(self, time):
        return self._anchor_position + (time - self._anchor_time) * self._rate

    def position(self, time=None):
        """Output-grid position in UI that a sample at time sees, jitter included."""
        time = self.time if time is None else time
        jitter = self._jitter_peak_ui * math.sin(self._jitter_omega * (time - self._jitter_start))
        return self._steady_position(time) - jitter

    @property
    def phase_ui(self):
        """Phase error of the next D0 sample, UI, positive late."""
        position = self.position()
        return position - math.floor(position) - 0.5

    def sampler_input(self, position):
        """Linear sampler-input value (V) at an output-grid position, as step() looks it up."""
        bit_index = math.floor(position)
        self._ensure_rows(bit_index + 1)
        row = bit_index - self._rows_first
        if row < 0:
            raise ValueError(f"position {position!r} is behind the rows still kept")
        column = int((position - bit_index) * LOOKUP + 0.5)
        return self._table[self._patterns[row] + column] + self._bases[row]

    def sent_bits(self, first, count):
        """Bits as sent (planted errors included) from stream index first."""
        self._extend_bits(first + count)
        start = first - self._bits_first
        if start < 0:
            raise ValueError(f"bits before {self._bits_first} are no longer kept")
        return self._bits[start:start + count].astype(int)

    def phase_errors(self):
        """Phase error of every recorded data sample, UI from its bit's eye centre, positive late."""
        positions = np.frombuffer(self.record, dtype=float)
        return positions - np.floor(positions) - 0.5

    def clear_record(self):
        self.record = array("d")

    def hold(self, seconds):
        """Let time pass with the phase held, as a locked loop does, and the stream paused.

        For long steady stretches that a harness replays without the model: the data resume
        with the next bit and the same phase, so no bit is lost or repeated.
        """
        if not (math.isfinite(seconds) and seconds >= 0):
            raise ValueError(f"hold time must be finite and non-negative, got {seconds!r}")
        self.time += seconds
        self._anchor_time += seconds
        self._jitter_start += seconds
        self._ring = [0.0] * len(self._ring)

    # DATA STREAM

    def _generate(self, count):
        if self._state is None:
            return self._data_rng.integers(0, 2, count, dtype=np.int8)
        generator, degree, _ = SOURCES[self._source]
        bits = generator(count, self._state)
        self._state = sum(bit << place for place, bit in enumerate(reversed(bits[-degree:])))
        return np.array(bits, np.int8)

    def _extend_bits(self, end):
        have = self._bits_first + self._bits.size
        if end <= have:
            return
        fresh = self._generate(max(end - have, CHUNK_BITS))
        for index in self._planted:
            if have <= index < have + fresh.size:
                fresh[index - have] ^= 1
        self._bits = np.concatenate((self._bits, fresh))

    def _invalidate(self, index):
        """Drop the rows that a changed bit at index reaches."""
        cut = max(self._rows_first, index + int(self._taps[0]))
        keep = cut - self._rows_first
        if keep < len(self._patterns):
            self._tail_next = self._tails[keep]
            for rows in (self._patterns, self._bases, self._tails):
                del rows[keep:]

    # PATTERN TABLE

    def _build_table(self):
        """Sampler-input values by the bit pattern on the taps nearest the cursor, at every phase.

        step() looks values up in plain lists, because numpy's cost per element would take
        most of its time. Taps outside the pattern are few and small, so they are added per
        row at mid phase, with the tail.
        """
        taps = self.frontend.taps
        table = self.frontend.phase_table(LOOKUP)
        strength = np.max(np.abs(table), axis=0)
        near = np.arange(taps.size)
        if taps.size > PATTERN_TAPS:
            first = int(np.argmax(np.convolve(strength, np.ones(PATTERN_TAPS), "valid")))
            near = near[first:first + PATTERN_TAPS]
        far = np.setdiff1d(np.arange(taps.size), near)
        self._taps = taps
        self._near = taps[near]
        self._far = taps[far]
        self._far_middle = table[LOOKUP // 2, far]

        # pattern p holds bit i of p at tap near[i]
        patterns = np.arange(1 << near.size)
        signs = 2.0 * ((patterns[:, None] >> np.arange(near.size)) & 1) - 1.0
        values = (signs * (self.i_pp / 2)) @ table[:, near].T
        self._table = values.ravel().tolist()

    def _ensure_rows(self, last):
        """Rows (pattern place, far taps less the tail) for every bit up to last."""
        taps = self._taps
        history, ahead = int(taps[-1]), max(0, -int(taps[0]))
        while self._rows_first + len(self._patterns) <= last:
            start = self._rows_first + len(self._patterns)
            self._extend_bits(start + CHUNK_BITS + ahead)

            # Before the stream the line idles on alternate bits, which keep the mean and so
            # leave the offset loop's tail at rest.
            low = start - history
            lead = max(0, self._bits_first - low)
            sent = self._bits[low + lead - self._bits_first:start + CHUNK_BITS + ahead - self._bits_first]
            idle = np.arange(low, low + lead) & 1
            sent = np.concatenate((idle, sent)).astype(np.int64)
            levels = (2.0 * sent - 1.0) * (self.i_pp / 2)

            def at_tap(tap):
                return slice(history - tap, history - tap + CHUNK_BITS)

            pattern = np.zeros(CHUNK_BITS, np.int64)
            for place, tap in enumerate(self._near):
                pattern |= sent[at_tap(tap)] << place
            far = np.zeros(CHUNK_BITS)
            for tap, weight in zip(self._far, self._far_middle):
                far += weight * levels[at_tap(tap)]
            tails, after = self.frontend.tail(levels[history:history + CHUNK_BITS], self._tail_next)

            self._patterns += (pattern * (LOOKUP + 1)).tolist()
            self._bases += (far - tails).tolist()
            self._tails += tails.tolist()
            self._tail_next = after

            # rows and bits that no sample can reach any more
            behind = math.floor(self.position()) - KEEP_ROWS - self._rows_first
            drop = min(len(self._patterns) - CHUNK_BITS - KEEP_ROWS, behind)
            if drop > 0:
                for rows in (self._patterns, self._bases, self._tails):
                    del rows[:drop]
                self._rows_first += drop
            spare = self._rows_first - history - SWITCH_MARGIN - self._bits_first
            if spare > CHUNK_BITS:
                self._bits = self._bits[spare:]
                self._bits_first += spare

    def _draw(self, settings):
        """Sampler thresholds and unit jitter draws for the next words, from (offset, noise) a sampler.

        A change to a sampler's offset or noise draws afresh at the next word.
        """
        count = DRAW_WORDS * QUARTERS
        offsets, noise = (np.tile(values, count // len(SAMPLERS)) for values in zip(*settings))
        self._thresholds = (offsets + noise * self._noise_rng.standard_normal(count)).tolist()
        self._random = self._jitter_rng.standard_normal(count).tolist()
        self._drawn = 0
        self._drawn_for = settings

    # ONE WORD

    def step(self, coarse, fine, prop_en):
        """Advance one clk500 word at the codes; return (data16, edge16), bit 0 the earliest."""
        frequency = self.table.frequency(coarse, fine)
        quarter_s = 0.25 / frequency
        start_time = self.time
        powered = start_time >= self.powerup_s
        prop_en = bool(prop_en) and powered
        rate = self._rate
        start = self._anchor_position + (start_time - self._anchor_time) * rate
        advance = quarter_s * rate  # UI a quarter cycle
        jitter_peak = self._jitter_peak_ui
        omega = self._jitter_omega
        jitter_time = start_time - self._jitter_start

        if not powered:
            if self.recording:
                for index in range(0, QUARTERS, 2):
                    position = start + index * advance
                    if jitter_peak:
                        position -= jitter_peak * math.sin(omega * (jitter_time + index * quarter_s))
                    self.record.append(position)
            self._pending_b = None
            self.word_bits = []
            self._finish(start_time + QUARTERS * quarter_s)
            return 0, 0

        # Room for a word at the fastest the ring can run here, and the jitter's reach.
        reach = QUARTERS * advance * 1.1 + jitter_peak * min(2.0, omega * QUARTERS * quarter_s) + 8
        self._ensure_rows(math.floor(self.position()) + int(reach) + 1)
        settings = [(sampler.offset, sampler.noise_rms) for sampler in self.samplers]
        if len(self._thresholds) - self._drawn < QUARTERS or settings != self._drawn_for:
            self._draw(settings)
        drawn = self._drawn
        self._drawn += QUARTERS
        thresholds = self._thresholds[drawn:drawn + QUARTERS]
        random = [self.rj_ui * value for value in self._random[drawn:drawn + QUARTERS]] \
            if self.rj_ui else None
        table, patterns, bases = self._table, self._patterns, self._bases
        first = self._rows_first
        up_a, dn_a = self.table.prop_step("a", "up"), self.table.prop_step("a", "dn")
        up_b, dn_b = self.table.prop_step("b", "up"), self.table.prop_step("b", "dn")
        ring = self._ring
        delay = self._delay_quarters
        pending_b = self._pending_b
        floor, sin = math.floor, math.sin
        remember = self.record.append if self.recording else [].append

        def quarter_shift(change):
            """Move (UI) of every later sample from one quarter cycle at frequency + change."""
            return (0.25 / (frequency + change) - quarter_s) * rate

        count_up_a = count_dn_a = count_up_b = count_dn_b = 0
        data = edge = d0 = e90 = d180 = 0
        shift = 0.0  # UI, of the proportional path since the word began
        bit_indices = []

        # The jitter is taken at the sample times without the proportional path's shift, an
        # error of well under 1e-6 UI.
        for index in range(QUARTERS):
            kind = index & 3
            steady = position = start + index * advance + shift
            if jitter_peak:
                steady = position = position - jitter_peak * sin(omega * (jitter_time + index * quarter_s))
            if random is not None:
                position += random[index]

            # sampler input from the pattern table
            bit_index = floor(position)
            row = bit_index - first
            value = table[patterns[row] + int((position - bit_index) * LOOKUP + 0.5)] + bases[row]
            bit = value + thresholds[index] > 0

            # Alexander decisions: lane a on D0, E90, D180; lane b on D180, E270, next D0
            if kind == 0:
                data |= bit << (index >> 1)
                bit_indices.append(bit_index)
                remember(steady)
                if pending_b is not None:
                    previous, middle, edge_index = pending_b
                    up, dn = middle ^ previous, middle ^ bit
                    count_up_b += up
                    count_dn_b += dn
                    if prop_en and (up or dn):
                        moved = quarter_shift(up * up_b + dn * dn_b)
                        for later in range(edge_index + delay, edge_index + delay + 4):
                            ring[later] += moved
                d0 = bit
            elif kind == 1:
                edge |= bit << (index >> 1)
                e90 = bit
            elif kind == 2:
                data |= bit << (index >> 1)
                bit_indices.append(bit_index)
                remember(steady)
                d180 = bit
                up, dn = e90 ^ d0, e90 ^ d180
                count_up_a += up
                count_dn_a += dn
                if prop_en and (up or dn):
                    moved = quarter_shift(up * up_a + dn * dn_a)
                    for later in range(index - 1 + delay, index - 1 + delay + 4):
                        ring[later] += moved
            else:
                edge |= bit << (index >> 1)
                pending_b = (d180, bit, index)

            # quarter cycle to the next sample, at the ring's frequency of the moment
            shift += ring[index]

        counts = self.decisions
        counts["up_a"] += count_up_a
        counts["dn_a"] += count_dn_a
        counts["up_b"] += count_up_b
        counts["dn_b"] += count_dn_b
        # the last cycle's lane b decision waits for the next word's first D0
        self._pending_b = (pending_b[0], pending_b[1], pending_b[2] - QUARTERS)
        self.word_bits = bit_indices
        self._ring = ring[QUARTERS:] + [0.0] * QUARTERS
        self._finish(start_time + QUARTERS * quarter_s + shift / rate)
        return data, edge

    def _finish(self, time):
        self.word_seconds = time - self.time
        self.time = time
