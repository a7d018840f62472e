from dataclasses import dataclass, field

import numpy as np

from heltock import SAMPLE_RATE, STATES, dsp, word_from_counts

TAPS = STATES // 2
PERIOD = 1 / SAMPLE_RATE


# TUNING CURVE
@dataclass
class Tuning:
    """f(v) = c0 + c1 v + c2 v^2 + c3 v^3 + kdd (vdd - vdd0), v the
    differential input, f in Hz."""

    c: tuple
    kdd: float = 0.0
    vdd0: float = 1.8

    def frequency(self, v, vdd=None):
        c0, c1, c2, c3 = self.c
        f = c0 + v * (c1 + v * (c2 + v * c3))
        if vdd is not None:
            f = f + self.kdd * (np.asarray(vdd) - self.vdd0)
        return f

    @property
    def kvco(self):
        """Slope at zero input, Hz/V."""
        return self.c[1]

    @classmethod
    def fit(cls, v, f, kdd=0.0, vdd0=1.8):
        c3, c2, c1, c0 = np.polyfit(np.asarray(v, float), np.asarray(f, float), 3)
        return cls((c0, c1, c2, c3), kdd, vdd0)


# RING
@dataclass
class Ring:
    """One ring: its tuning curve and the timing error of each of its 22
    state boundaries (seconds, late positive). Boundary j lies between
    states j and j + 1: tap j rises there for j < 11, tap j - 11 falls
    there otherwise."""

    tuning: Tuning
    errors: np.ndarray = field(default_factory=lambda: np.zeros(STATES))

    def taps(self, phase, frequency):
        """Sampled tap patterns for phases in cycles and the ring's
        frequency at the sampling instants."""
        x = STATES * np.mod(phase, 1.0)
        boundary = np.arange(1, STATES + 1) + STATES * np.outer(frequency, self.errors)
        rise, fall = boundary[:, :TAPS], boundary[:, TAPS:]
        high = np.mod(x[:, None] - rise, STATES) < (fall - rise)
        return high.astype(np.int64) @ (1 << np.arange(TAPS))


# CONVERTER
@dataclass
class Converter:
    """Two rings, each with its own curve of the differential input,
    sampled at 100 MHz and decoded by the copy of the logic.
    kappa is white FM jitter in sqrt(s), from a .noise estimate."""

    ring_p: Ring
    ring_n: Ring
    kappa: float = 0.0
    seed: int = 1
    substeps: int = 4

    def phases(self, vin, vdd, samples):
        """Ring phases in cycles at each sampling instant and the frequencies
        there. vin and vdd are functions of time in seconds."""
        fine = np.arange(samples * self.substeps + 1) * (PERIOD / self.substeps)
        v, supply = vin(fine), vdd(fine)
        rng = np.random.default_rng(self.seed)
        result = []
        for ring in (self.ring_p, self.ring_n):
            f = ring.tuning.frequency(v, supply)
            step = 0.5 * (f[1:] + f[:-1]) * (PERIOD / self.substeps)
            phase = np.concatenate([[0.0], np.cumsum(step)])[::self.substeps][1:]
            rate = f[::self.substeps][1:]

            # white FM: the timing error walks with variance kappa^2 t
            walk = rng.standard_normal(samples) * self.kappa * np.sqrt(PERIOD)
            phase = phase + rate * np.cumsum(walk)
            result.append((phase, rate))
        return result

    def taps(self, vin, vdd, samples):
        (phase_p, rate_p), (phase_n, rate_n) = self.phases(vin, vdd, samples)
        return self.ring_p.taps(phase_p, rate_p), self.ring_n.taps(phase_n, rate_n)

    def words(self, vin, vdd, count):
        """The first count valid words and their overload flags."""
        samples = (count + 4) * dsp.RATIO
        words, flags = dsp.convert(*self.taps(vin, vdd, samples))
        if len(words) < count:
            raise ValueError(f"only {len(words)} valid words of {count}")
        return words[:count], flags[:count]

    def mean_code(self, v, vdd=None):
        """Mean word at a DC input, through the decimator's DC gain."""
        counts = STATES * (self.ring_p.tuning.frequency(v, vdd) - self.ring_n.tuning.frequency(v, vdd)) / SAMPLE_RATE
        return word_from_counts(counts)


def constant(value):
    return lambda t: np.full_like(np.asarray(t, float), value)


def sine(amplitude, hertz, offset=0.0):
    return lambda t: offset + amplitude * np.sin(2 * np.pi * hertz * np.asarray(t))
