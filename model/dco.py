import numpy as np

from model.params import CODE_MAX, DIRECTIONS, LANES, check_points

# Period terms in order of preference: constant, coarse, fine, coarse^2, coarse x fine. The
# ring's period is C V / I with C linear in both banks, and the coarse units load the ring
# enough to bend it, so period is quadratic in coarse and linear in fine.
TERMS = ("1", "c", "f", "c2", "cf")


def _columns(coarse, fine):
    c = np.asarray(coarse, float) / CODE_MAX
    f = np.asarray(fine, float) / CODE_MAX
    return {"1": np.ones_like(c), "c": c, "f": f, "c2": c * c, "cf": c * f}


def thermometer_code(value, units=CODE_MAX):
    """Code of a thermometer word (bit i high when code > i); anything else raises."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise ValueError(f"thermometer word must be a non-negative integer, got {value!r}")
    value = int(value)
    if value >= 1 << units or value & (value + 1):
        raise ValueError(f"not a {units}-unit thermometer word: {value:#x}")
    return value.bit_length()


class Table:
    """DCO frequency against coarse and fine code, from the measured ring points.

    A period law fitted to every point carries the table between points, and the law's error
    at each point is interpolated between neighbours, so that a measured code returns its own
    frequency. scale multiplies every frequency (drift and shifted-table cases).
    """

    def __init__(self, params, scale=1.0):
        self.prop_hz = dict(params.dco.prop_hz)
        self.prop_delay_cycles = params.dco.prop_delay_cycles
        self.scale = float(scale)
        self._points = {}
        self.add_points(params.dco.points)

    # MEASURED POINTS

    @property
    def points(self):
        return [(coarse, fine, frequency) for (coarse, fine), frequency in sorted(self._points.items())]

    def add_points(self, points):
        """Add (coarse, fine, f_hz) points, a repeated code replacing the older one, and refit."""
        for coarse, fine, frequency in check_points(list(points), "points"):
            self._points[(coarse, fine)] = frequency
        self._fit()

    def _fit(self):
        codes = np.array(list(self._points), float)
        periods = 1.0 / np.array(list(self._points.values()))
        columns = _columns(codes[:, 0], codes[:, 1])

        # keep only the terms that the points determine
        chosen = []
        for term in TERMS:
            trial = np.column_stack([columns[name] for name in chosen + [term]])
            if np.linalg.matrix_rank(trial, tol=1e-9) == len(chosen) + 1:
                chosen.append(term)
        design = np.column_stack([columns[name] for name in chosen])
        self._terms = chosen
        self._weights = np.linalg.lstsq(design, periods, rcond=None)[0]

        # law's error at each point, gathered by coarse code
        residual = periods - design @ self._weights
        self._coarse = np.unique(codes[:, 0])
        self._profiles = []
        for coarse in self._coarse:
            mine = codes[:, 0] == coarse
            order = np.argsort(codes[mine, 1])
            self._profiles.append((codes[mine, 1][order], residual[mine][order]))
        self._cache = {}

    # PERIOD LAW

    def law_period(self, coarse, fine):
        columns = _columns(coarse, fine)
        return sum(weight * columns[term] for term, weight in zip(self._terms, self._weights))

    def _correction(self, coarse, fine):
        def profile(index):
            fines, residuals = self._profiles[index]
            return np.interp(fine, fines, residuals)

        upper = int(np.searchsorted(self._coarse, coarse))
        if upper == 0:
            return profile(0)
        if upper == len(self._coarse):
            return profile(upper - 1)
        low, high = self._coarse[upper - 1], self._coarse[upper]
        weight = (coarse - low) / (high - low)
        return (1 - weight) * profile(upper - 1) + weight * profile(upper)

    def period(self, coarse, fine):
        """Unscaled period in s at the codes, measured points returned exactly."""
        for name, code in (("coarse", coarse), ("fine", fine)):
            if not 0 <= code <= CODE_MAX:
                raise ValueError(f"{name} code must be 0..{CODE_MAX}, got {code!r}")
        return float(self.law_period(coarse, fine) + self._correction(coarse, fine))

    def frequency(self, coarse, fine):
        """DCO frequency in Hz at the codes, times scale."""
        key = (coarse, fine)
        if key not in self._cache:
            period = self.period(coarse, fine)
            if period <= 0:
                raise ValueError(f"the period law gives no positive period at {key}")
            self._cache[key] = 1.0 / period
        return self.scale * self._cache[key]

    # PROPORTIONAL PATH

    def prop_step(self, lane, direction):
        """Frequency change in Hz that one decision applies: up adds its step, dn takes its off.

        The steps were measured through the phase detector with the intended direction positive,
        so a swapped decision comes out as a negative step and pushes the wrong way here.
        """
        if lane not in LANES or direction not in DIRECTIONS:
            raise ValueError(f"lane must be one of {LANES} and direction one of {DIRECTIONS}")
        step = self.prop_hz[(lane, direction)]
        return step if direction == "up" else -step
