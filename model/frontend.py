import numpy as np
from scipy.signal import lfilter

from orx8 import measure
from orx8.prbs import prbs7

BIT_RATE = 8e9
EDGE_20_80 = 30e-12
EDGE_SHARE = 0.6  # of a linear edge between its 20 % and 80 % points
OVERSAMPLE = 64  # grid points a UI
RECORD_BITS = 512  # IFFT record, 64 ns at 8 Gb/s
LEAD_BITS = 16  # record ahead of the bit, for the interpolation's precursor
TAP_FLOOR = 1e-4  # of the pulse peak, where the taps end
DELAY_BAND = (1e8, 0.5)  # Hz, and share of the peak gain, for the bulk delay estimate
LATENCY_BITS = 3 * 127  # PRBS7, three periods


def prbs7_bits(count):
    return np.array(prbs7(count), dtype=np.int8)


class FrontEnd:
    """Photodiode current to sampler input: a linear response, then the LA's static curve.

    The measured transfer is split into the offset loop's first-order high-pass at the
    measured low corner, carried as one state a bit, and the fast remainder, whose pulse
    response comes from an inverse FFT. Positions on the output's bit grid are in UI: output
    bit n spans n to n + 1 and its eye centre is at n + 0.5.
    """

    def __init__(self, params, bit_rate=BIT_RATE, edge_20_80=EDGE_20_80, oversample=OVERSAMPLE):
        front = params.frontend
        self.unit_interval = 1.0 / bit_rate
        self.edge = edge_20_80 / EDGE_SHARE
        self.oversample = int(oversample)
        self.low_corner_hz = front.low_corner_hz
        self.noise_in_arms = front.noise_in_arms
        self.powerup_s = front.powerup_s
        self.v_linear = front.v_linear
        self.v_out = front.v_out
        if not self.edge < self.unit_interval:
            raise ValueError("the data edge does not fit in a unit interval")

        # FAST PART
        s = 2j * np.pi * front.freq_hz
        omega_low = 2 * np.pi * front.low_corner_hz
        fast = front.transimpedance * (s + omega_low) / s
        self.time, self.pulse = self._pulse(front.freq_hz, fast)
        self.transimpedance = float(self._dc)  # ohm, DC of the fast part

        # TAIL
        self.tail_alpha = 1.0 - np.exp(-omega_low * self.unit_interval)

        # TAPS
        peak = np.max(np.abs(self.pulse))
        if peak == 0:
            raise ValueError("the front end's pulse response is zero")
        alive = np.flatnonzero(np.abs(self.pulse) > TAP_FLOOR * peak)
        self.span = (self.time[alive[0]], self.time[alive[-1]])
        self.latency = self._latency()  # s, photodiode bit centre to output eye centre
        self.shift = self.latency / self.unit_interval  # output bit n starts at n + shift at the photodiode
        first = int(np.floor(self.span[0] / self.unit_interval - 1 - self.shift))
        last = int(np.ceil(self.span[1] / self.unit_interval - self.shift))
        self.taps = np.arange(first, last + 1)  # k in a(n - k)

    # PULSE RESPONSE

    def _transfer(self, freq_hz, fast, grid):
        """fast on the uniform grid, by log-magnitude and phase against log frequency.

        A bulk delay is taken out first so that the phase between the log-spaced points stays
        within a turn, and put back after. Above the last measured point the transfer is zero.
        """
        band = (freq_hz >= DELAY_BAND[0]) & (np.abs(fast) >= DELAY_BAND[1] * np.abs(fast).max())
        phase = np.unwrap(np.angle(fast))
        delay = 0.0
        if np.count_nonzero(band) >= 2:
            delay = -np.polyfit(2 * np.pi * freq_hz[band], phase[band], 1)[0]
        slow = fast * np.exp(2j * np.pi * freq_hz * delay)

        log_f = np.log(freq_hz)
        inside = (grid >= freq_hz[0]) & (grid <= freq_hz[-1])
        values = np.zeros(grid.size, complex)
        magnitude = np.interp(np.log(grid[inside]), log_f, np.log(np.abs(slow)))
        angle = np.interp(np.log(grid[inside]), log_f, np.unwrap(np.angle(slow)))
        values[inside] = np.exp(magnitude + 1j * angle - 2j * np.pi * grid[inside] * delay)
        # The record resolves nothing below its first bin, so DC takes that bin's level.
        values[0] = np.abs(values[1]) * np.sign(fast[0].real)
        return values

    def _pulse(self, freq_hz, fast):
        step = self.unit_interval / self.oversample
        count = RECORD_BITS * self.oversample
        grid = np.fft.rfftfreq(count, step)
        lead = LEAD_BITS * self.unit_interval

        # one bit of 1 A with linear edges centred on its boundaries, by its exact spectrum
        bit = (self.unit_interval * np.sinc(grid * self.unit_interval) * np.sinc(grid * self.edge)
               * np.exp(-2j * np.pi * grid * (lead + self.unit_interval / 2)))
        transfer = self._transfer(freq_hz, fast, grid)
        self._dc = transfer[0].real
        pulse = np.fft.irfft(transfer * bit, count) / step
        time = np.arange(count) * step - lead
        return time, pulse

    def pulse_at(self, time):
        """Pulse response in V/A of one bit that starts at t = 0, zero outside the record."""
        return np.interp(time, self.time, self.pulse, left=0.0, right=0.0)

    # LIMITING CURVE

    def limit(self, v_linear):
        """Wiener form: the static curve after the linear response, held at its ends."""
        return np.interp(v_linear, self.v_linear, self.v_out)

    def to_linear(self, v_out):
        """Inverse of limit, for small values such as an offset at the sampler input."""
        v_out = np.asarray(v_out, float)
        curve = np.maximum.accumulate(self.v_out)
        rising = np.concatenate(([True], np.diff(curve) > 0))
        if np.any(v_out <= curve[rising][0]) or np.any(v_out >= curve[rising][-1]):
            raise ValueError("value outside the limiting curve's range")
        return np.interp(v_out, curve[rising], self.v_linear[rising])

    # WAVEFORMS

    def levels(self, bits, i_pp):
        """Current of each bit about the mean, which the offset loop removes."""
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("bits must be a non-empty sequence of 0 and 1")
        return (2.0 * bits - 1.0) * (i_pp / 2)

    def tail(self, levels, start=0.0):
        """High-pass tail at the start of each output bit, and the state after the last."""
        drive = self.tail_alpha * self.transimpedance * np.asarray(levels, float)
        state, _ = lfilter([1.0], [1.0, -(1.0 - self.tail_alpha)], drive,
                           zi=[(1.0 - self.tail_alpha) * start])
        return np.concatenate(([start], state[:-1])), float(state[-1])

    def linear_waveform(self, bits, times, i_pp):
        """Sampler input before limiting at photodiode-referred times (bit 0 starts at t = 0)."""
        levels = self.levels(bits, i_pp)
        times = np.asarray(times, float)
        unit = self.unit_interval
        output = np.floor(times / unit - self.shift).astype(int)
        sent = output[:, None] - self.taps[None, :]
        valid = (sent >= 0) & (sent < levels.size)
        value = np.where(valid, levels[np.clip(sent, 0, levels.size - 1)], 0.0)
        value = np.sum(value * self.pulse_at(times[:, None] - sent * unit), axis=1)

        tails, after = self.tail(levels)
        decay = (1.0 - self.tail_alpha) ** np.maximum(output - levels.size, 0)
        tail = np.where(output < 0, 0.0,
                        np.where(output < levels.size, tails[np.clip(output, 0, levels.size - 1)],
                                 after * decay))
        return value - tail

    def waveform(self, bits, times, i_pp):
        """Sampler input (la_p - la_n) at photodiode-referred times."""
        return self.limit(self.linear_waveform(bits, times, i_pp))

    def phase_table(self, phases=OVERSAMPLE):
        """table[j, i] is the pulse at output phase j / phases of a bit taps[i] bits after it."""
        position = np.arange(phases + 1)[:, None] / phases + self.taps[None, :] + self.shift
        return self.pulse_at(position * self.unit_interval)

    def grid(self, levels, phases=OVERSAMPLE, before=None, tail_start=0.0):
        """Linear values at every output bit of levels and phase j / phases (rows of phases + 1).

        before holds the levels ahead of levels[0] (zero when None) for the ISI. Levels after
        the last are taken as zero, so the last rows lack their precursors. Returns the grid,
        the tail at each row, and the tail state after the last row.
        """
        levels = np.asarray(levels, float)
        history = self.taps[-1]
        ahead = max(0, -self.taps[0])
        start = np.zeros(0) if before is None or history == 0 else np.asarray(before, float)[-history:]
        start = np.concatenate((np.zeros(history - start.size), start))
        padded = np.concatenate((start, levels, np.zeros(ahead)))

        # Row n takes levels n - taps[0] down to n - taps[-1]. A sum over the taps, not a
        # matrix product, keeps BLAS threads off the shared cores.
        windows = np.lib.stride_tricks.sliding_window_view(padded, self.taps.size)[:levels.size]
        table = self.phase_table(phases)
        values = np.zeros((levels.size, phases + 1))
        for place in range(self.taps.size):
            values += windows[:, -1 - place, None] * table[None, :, place]
        tails, after = self.tail(levels, tail_start)
        return values - tails[:, None], tails, after

    # EYE

    def eye(self, bits, i_pp, first=0, linear=False):
        """Eye height (V) and width (UI) at the sampler input over bits[first:], folded on the sent bits.

        Bits before first run through the front end but are not folded. The definitions are
        those of the lane bench's eye.
        """
        bits = np.asarray(bits)
        unit = self.unit_interval
        compared = np.arange(first, bits.size)
        if compared.size < 2:
            raise ValueError("an eye needs at least two compared bits")
        centres = (compared + 0.5) * unit + self.latency
        step = unit / self.oversample
        time = np.arange(centres[0] - unit, centres[-1] + unit, step)
        value = self.linear_waveform(bits, time, i_pp)
        if not linear:
            value = self.limit(value)
        return measure.eye(time, value, centres, bits[first:], unit)

    def _latency(self):
        """Delay from a photodiode bit centre to the eye centre at the sampler input, as the lane bench finds it."""
        bits = prbs7_bits(LATENCY_BITS)
        unit = self.unit_interval
        # middle of the pulse above half its peak, a bit centre's image
        upright = self.pulse * np.sign(self.transimpedance)
        above = self.time[upright >= 0.5 * upright.max()]
        centre = 0.5 * (above[0] + above[-1]) - unit / 2

        # provisional taps on the photodiode's own bit grid
        self.shift = 0.0
        self.taps = np.arange(int(np.floor(self.span[0] / unit)) - 1,
                              int(np.ceil(self.span[1] / unit)) + 1)
        centres = (np.arange(127, 254) + 0.5) * unit
        step = unit / self.oversample
        time = np.arange(centres[0] - 3 * unit, centres[-1] + 3 * unit, step) + centre
        value = self.limit(self.linear_waveform(bits, time, 50e-6)) * np.sign(self.transimpedance)

        # The opening repeats every UI, so a top at one end of the search is looked for again
        # half a UI along.
        for attempt in range(2):
            search = centre + (np.linspace(-0.5, 0.5, 65) + 0.5 * attempt) * unit
            try:
                return measure.latency(time, value, centres, bits[127:254], unit, search)
            except ValueError:
                if attempt:
                    raise
