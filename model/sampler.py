import numpy as np

SAMPLERS = ("d0", "e90", "d180", "e270")


class Sampler:
    """One StrongARM decision: 1 when v + offset + noise is above zero.

    offset and noise_rms are in the units of the values it decides on.
    """

    def __init__(self, offset=0.0, noise_rms=0.0, rng=0):
        if not np.isfinite(offset) or not np.isfinite(noise_rms) or noise_rms < 0:
            raise ValueError(f"offset must be finite and noise_rms finite and >= 0, got "
                             f"{offset!r}, {noise_rms!r}")
        self.offset = float(offset)
        self.noise_rms = float(noise_rms)
        self.rng = np.random.default_rng(rng)

    def noise(self, count):
        if self.noise_rms == 0:
            return np.zeros(count)
        return self.noise_rms * self.rng.standard_normal(count)

    def decide(self, values):
        values = np.asarray(values, float)
        return (values + self.offset + self.noise(values.size).reshape(values.shape) > 0).astype(int)


def draw_offsets(params, rng, count=len(SAMPLERS)):
    """Offsets in V at the sampler input: each sampler's own draw plus the LA's residual."""
    sampler = params.sampler
    rng = np.random.default_rng(rng)
    return sampler.offset_mean_v + sampler.offset_sigma_v * rng.standard_normal(count) \
        + params.la_residual_v


def offset_limits(params, sigmas=3.0):
    """Offset at the sampler input that the budget assumes: |mean| + 3 sigma, plus the LA's residual."""
    sampler = abs(params.sampler.offset_mean_v) + sigmas * params.sampler.offset_sigma_v
    return {"sampler_v": sampler, "la_v": params.la_residual_v,
            "total_v": sampler + params.la_residual_v}
