import math
from dataclasses import dataclass, field, replace

import numpy as np

from heltock import RATIO, STATES, cl_dsp, spectrum
from heltock.dsp import taps_of

TAPS = STATES // 2
BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.4                     # V, differential peak
TONE_BIN = 613                       # 299.3 kHz in 4096 words at 2 MS/s
BAND = 1e6
SEED = 1


class LoopError(ValueError):
    pass


# BLOCKS
def _curve(name, points):
    """Tuning curve as an (n, 2) array of (v1, f), checked."""
    try:
        array = np.asarray(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise LoopError(f"{name}: the points are not numbers") from error
    if array.ndim != 2 or array.shape[1] != 2 or len(array) < 2:
        raise LoopError(f"{name}: at least two (v1, f) points are needed, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise LoopError(f"{name}: a point is not finite")
    if not np.all(np.diff(array[:, 0]) > 0):
        raise LoopError(f"{name}: v1 does not rise from point to point")
    if not np.all(array[:, 1] > 0):
        raise LoopError(f"{name}: a frequency is not positive")
    return array


@dataclass
class Blocks:
    """Figures of the closed-loop blocks at one corner and sample.

    The rings' curves are f(v1) in Hz as points, interpolated linearly and
    held flat beyond their ends, so loop_gm's limit is part of the curve.
    Noise densities are one-sided and are applied as white sources sampled
    once a clock (held for the clock, so their band is fs/2).
    """

    fs: float                        # Hz
    i_u: float                       # A, DAC unit
    unit_error: np.ndarray           # relative error of each of the 11 units
    cm_error: np.ndarray             # relative error of the p and n 5.5 I_u sources
    r_in: float                      # ohm, each pin
    r_z: float                       # ohm, each side
    c: float                         # F, each side
    curve_p: np.ndarray              # (v1 in V, f in Hz) points of ring_p
    curve_n: np.ndarray              # (v1 in V, f in Hz) points of ring_n
    delay: float                     # s, sampling edge to DAC switching
    r_settle: float = 2e3            # ohm, switch between the capacitors' top plates
    temperature: float = 300.15      # K, resistors' thermal noise, 0 for none
    dac_noise: float = 0.0           # A/sqrt(Hz), DAC units into each node
    cm_noise: float = 0.0            # A/sqrt(Hz), each 5.5 I_u source
    gm_noise: float = 0.0            # V/sqrt(Hz), loop_gm input-referred

    def __post_init__(self):
        self.unit_error = np.asarray(self.unit_error, dtype=float)
        self.cm_error = np.asarray(self.cm_error, dtype=float)
        if self.unit_error.shape != (TAPS,) or not np.all(np.isfinite(self.unit_error)):
            raise LoopError(f"unit_error needs {TAPS} finite values, got {self.unit_error}")
        if self.cm_error.shape != (2,) or not np.all(np.isfinite(self.cm_error)):
            raise LoopError(f"cm_error needs 2 finite values, got {self.cm_error}")
        for name in ("fs", "i_u", "r_in", "r_z", "c", "r_settle"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} = {value} is not a positive number")
        for name in ("delay", "temperature", "dac_noise", "cm_noise", "gm_noise"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise LoopError(f"{name} = {value} is not a number of at least 0")
        if self.delay >= 1 / self.fs:
            raise LoopError(f"delay {self.delay} s is a clock or more")
        self.curve_p = _curve("curve_p", self.curve_p)
        self.curve_n = _curve("curve_n", self.curve_n)

    @property
    def kv(self):
        """d(fp - fn)/dv1 at v1 = 0, Hz/V."""
        h = 1e-4
        return float((self.difference(h) - self.difference(-h)) / (2 * h))

    @property
    def f0(self):
        return float((np.interp(0.0, *self.curve_p.T) + np.interp(0.0, *self.curve_n.T)) / 2)

    def difference(self, v1):
        return np.interp(v1, *self.curve_p.T) - np.interp(v1, *self.curve_n.T)

    def centred(self, f0):
        """The same blocks with both curves moved so that their mean at v1 = 0 is f0."""
        shift = np.array([0.0, f0 - self.f0])
        return replace(self, curve_p=self.curve_p + shift, curve_n=self.curve_n + shift)

    def quiet(self):
        """The same blocks with no noise."""
        return replace(self, temperature=0.0, dac_noise=0.0, cm_noise=0.0, gm_noise=0.0)

    def matched(self):
        """The same blocks with no DAC or common-mode source error."""
        return replace(self, unit_error=np.zeros(TAPS), cm_error=np.zeros(2))


def gm_curve(f0, kv, limit, v1=None):
    """Points of both rings about f0 for a differential slope kv (Hz/V),
    bending smoothly into a limit (Hz) of fp - fn."""
    v1 = np.linspace(-0.2, 0.2, 801) if v1 is None else np.asarray(v1, float)
    x = kv * v1 / limit
    swing = limit * x / (1 + x ** 4) ** 0.25
    return np.column_stack([v1, f0 + swing / 2]), np.column_stack([v1, f0 - swing / 2])


def nominal(seed=SEED):
    """Planning figures, to be replaced by the transistor blocks' own.

    The noise densities are square-law estimates (4kT gm with gm = 2I/0.2 V)
    of the DAC units and the common-mode sources, and of a loop_gm pair of
    100 uS, not .noise results.
    """
    i_u = 2e-6
    kt4 = 4 * BOLTZMANN * 300.15
    rng = np.random.default_rng(seed)
    unit_error = rng.normal(0.0, 0.003, TAPS)
    cm_error = rng.normal(0.0, 0.003 / math.sqrt(5.5), 2)
    curve_p, curve_n = gm_curve(44e6, 480e6, 10e6)
    return Blocks(fs=100e6, i_u=i_u, unit_error=unit_error, cm_error=cm_error,
                  r_in=28e3, r_z=1.8e3, c=22e-12, curve_p=curve_p, curve_n=curve_n,
                  delay=4e-9, temperature=300.15,
                  dac_noise=math.sqrt(5.5 * kt4 * 2 * i_u / 0.2),
                  cm_noise=math.sqrt(kt4 * 2 * 5.5 * i_u / 0.2),
                  gm_noise=math.sqrt(2 * kt4 / 100e-6))


# LOOP EQUATIONS
# Differential form, u = top-plate voltage difference of the two capacitors,
# J = differential current into the summing nodes from the DAC and sources:
#   (R_in + R_z) C du/dt = vd - u - e_z + R_in J   (settle adds -2u/R_settle C)
#   v1 = u + e_z + R_z (vd - u - e_z + R_in J) / (R_in + R_z)
#   d(phase)/dt = 22 f(v1 + e_gm) states a second, for each ring
def dac_table(blocks):
    """J for every pair of sampled states (22 x 22), and the count c."""
    weights = blocks.i_u * (1 + blocks.unit_error)
    sources = 5.5 * blocks.i_u * (blocks.cm_error[0] - blocks.cm_error[1])
    current = np.zeros((STATES, STATES))
    count = np.zeros((STATES, STATES), dtype=int)
    for sp in range(STATES):
        for sn in range(STATES):
            steer = taps_of(sp) ^ taps_of(sn)
            high = np.array([(steer >> k) & 1 for k in range(TAPS)], dtype=bool)
            current[sp, sn] = sources - np.sum(np.where(high, weights, -weights))
            count[sp, sn] = int(high.sum())
    return current, count


def lock_v1(blocks):
    """v1 at which the rings run at the same frequency."""
    grid = blocks.curve_p[:, 0]
    difference = blocks.difference(grid)
    if not (difference.min() < 0 < difference.max()):
        raise LoopError("the rings' curves never cross, so the loop has no lock point")
    k = int(np.argmax(difference > 0))
    return float(np.interp(0.0, difference[k - 1:k + 1], grid[k - 1:k + 1]))


def lock_gap(blocks, vd):
    """Lock point of c for a DC input, 5.5 + vd / (2 R_in I_u)."""
    return 5.5 + vd / (2 * blocks.r_in * blocks.i_u)


@dataclass
class Run:
    """Per clock: c, rp, rn, the continuous phase difference at the sampling
    instant (states), v1 there, and the logic copy's outputs after the edge
    that takes that clock's bits. words and flags are the valid words, and
    word_clock the clock of each."""

    c: np.ndarray
    rp: np.ndarray
    rn: np.ndarray
    gap: np.ndarray
    v1: np.ndarray
    code: np.ndarray
    valid: np.ndarray
    overload: np.ndarray
    settle: np.ndarray
    words: np.ndarray = field(init=False)
    flags: np.ndarray = field(init=False)
    word_clock: np.ndarray = field(init=False)

    def __post_init__(self):
        self.word_clock = np.flatnonzero(self.valid)
        self.words = self.code[self.word_clock]
        self.flags = self.overload[self.word_clock]


def _input(vin, clocks, period, instants):
    """Input at each sub-step midpoint, shape (clocks, len(instants))."""
    if callable(vin):
        times = np.arange(clocks)[:, None] * period + np.asarray(instants)[None, :]
        values = np.asarray(vin(times), dtype=float)
        if values.shape != times.shape:
            raise LoopError(f"the input function gave shape {values.shape} for {times.shape}")
    else:
        per_clock = np.asarray(vin, dtype=float)
        if per_clock.ndim == 0:
            per_clock = np.full(clocks, float(per_clock))
        if per_clock.shape != (clocks,):
            raise LoopError(f"{per_clock.size} input values for {clocks} clocks")
        values = np.repeat(per_clock[:, None], len(instants), axis=1)
    if not np.all(np.isfinite(values)):
        raise LoopError("an input value is not finite")
    return values


def run(blocks, vin, clocks, seed=SEED, substeps=1):
    """The loop clock by clock from its lock point for vin (V, a constant,
    one value a clock, or a function of time in seconds), with the logic
    copy's settle driving the capacitor switch."""
    if clocks < 1:
        raise LoopError(f"{clocks} clocks")
    period = 1 / blocks.fs
    d = blocks.delay
    spans = [d / substeps] * substeps + [(period - d) / substeps] * substeps
    starts = np.concatenate([[0.0], np.cumsum(spans)[:-1]])
    vd = _input(vin, clocks, period, starts + np.array(spans) / 2)

    # noise, one draw a clock
    band = blocks.fs / 2
    kt4 = 4 * BOLTZMANN * blocks.temperature
    sigma_j = math.sqrt(2 * band * (kt4 / blocks.r_in + blocks.dac_noise ** 2 + blocks.cm_noise ** 2))
    sigma_z = math.sqrt(2 * band * kt4 * blocks.r_z)
    sigma_gm = math.sqrt(band) * blocks.gm_noise
    draws = np.random.default_rng(seed).standard_normal((clocks, 3)) * [sigma_j, sigma_z, sigma_gm]

    # curves on a uniform grid for a cheap lookup
    low = min(blocks.curve_p[0, 0], blocks.curve_n[0, 0])
    high = max(blocks.curve_p[-1, 0], blocks.curve_n[-1, 0])
    points = 8192
    step = (high - low) / (points - 1)
    grid = low + step * np.arange(points)
    f_p = (STATES * np.interp(grid, *blocks.curve_p.T)).tolist()
    f_n = (STATES * np.interp(grid, *blocks.curve_n.T)).tolist()
    last = points - 2

    def rates(v):
        x = (v - low) / step
        if x <= 0:
            return f_p[0], f_n[0]
        if x >= last + 1:
            return f_p[-1], f_n[-1]
        k = int(x)
        w = x - k
        return f_p[k] + w * (f_p[k + 1] - f_p[k]), f_n[k] + w * (f_n[k + 1] - f_n[k])

    # segment constants: free and with the switch closed
    tau = (blocks.r_in + blocks.r_z) * blocks.c
    share = blocks.r_z / (blocks.r_in + blocks.r_z)
    leak = {False: 1 / tau, True: 1 / tau + 2 / (blocks.r_settle * blocks.c)}
    decay = {key: [math.exp(-rate * h) for h in spans] for key, rate in leak.items()}
    pull = {key: (1 / tau) / rate for key, rate in leak.items()}

    table, counts = dac_table(blocks)
    table = table.tolist()
    counts = counts.tolist()
    taps = [taps_of(s) for s in range(STATES)]
    r_in = blocks.r_in

    # start at the lock point of the first input value
    v1_lock = lock_v1(blocks)
    phase_n = 0.3
    phase_p = phase_n + min(max(lock_gap(blocks, vd[0, 0]), 0.5), 10.5)
    u = v1_lock
    current = table[int(phase_p) % STATES][int(phase_n) % STATES]
    closed = False
    logic = cl_dsp.Logic()

    out_c = np.zeros(clocks, dtype=int)
    out_rp = np.zeros(clocks, dtype=int)
    out_rn = np.zeros(clocks, dtype=int)
    out_gap = np.zeros(clocks)
    out_v1 = np.zeros(clocks)
    out_code = np.zeros(clocks, dtype=int)
    out_valid = np.zeros(clocks, dtype=bool)
    out_overload = np.zeros(clocks, dtype=bool)
    out_settle = np.zeros(clocks, dtype=bool)
    vd_rows = vd.tolist()
    draw_rows = draws.tolist()

    for k in range(clocks):
        # sample
        sp = int(phase_p) % STATES
        sn = int(phase_n) % STATES
        out_rp[k], out_rn[k] = taps[sp], taps[sn]
        out_c[k] = counts[sp][sn]
        out_gap[k] = phase_p - phase_n
        noise_j, noise_z, noise_gm = draw_rows[k]
        values = vd_rows[k]
        out_v1[k] = u + noise_z + share * (values[0] - u - noise_z + r_in * current)

        # segments before and after the DAC switches
        fall = decay[closed]
        gain = pull[closed]
        for index in range(2 * substeps):
            if index == substeps:
                current = table[sp][sn]
            forcing = values[index] - noise_z + r_in * (current + noise_j)
            target = gain * forcing
            v_start = u + noise_z + share * (forcing - u) + noise_gm
            u = target + (u - target) * fall[index]
            v_end = u + noise_z + share * (forcing - u) + noise_gm
            rp_start, rn_start = rates(v_start)
            rp_end, rn_end = rates(v_end)
            h = spans[index] / 2
            phase_p += h * (rp_start + rp_end)
            phase_n += h * (rn_start + rn_end)

        # logic at the next rising edge
        code, valid, overload, settle = logic.step(out_rp[k], out_rn[k])
        out_code[k], out_valid[k], out_overload[k], out_settle[k] = code, valid, overload, settle
        closed = settle

    return Run(out_c, out_rp, out_rn, out_gap, out_v1, out_code, out_valid, out_overload, out_settle)


# MEASUREMENTS
SKIP_WORDS = 8                       # valid words dropped while the loop and filter settle


def full_scale_word():
    """Word of a full-scale DC input with ideal blocks, 1900 LSB nominal."""
    return cl_dsp.WORD_PER_COUNT * FULL_SCALE / (2 * 0.056)


def settled_words(result, count):
    words, flags = result.words[SKIP_WORDS:], result.flags[SKIP_WORDS:]
    if len(words) < count:
        raise LoopError(f"only {len(words)} settled words of {count}")
    return words[:count], flags[:count]


def clocks_for(words):
    return (words + SKIP_WORDS + 5) * RATIO


def mean_code(blocks, vd, words=24, seed=SEED):
    """Mean word at a DC input after settling, through the logic copy."""
    result = run(blocks, vd, clocks_for(words), seed)
    codes, flags = settled_words(result, words)
    if flags.any():
        raise LoopError(f"{int(flags.sum())} words flagged at {vd} V DC")
    return float(codes.mean())


def tone(amplitude, bin_=TONE_BIN, fs=100e6):
    hertz = spectrum.coherent(bin_, fs / RATIO)
    return lambda t: amplitude * np.sin(2 * np.pi * hertz * t)


def sndr(blocks, dbfs=-3.0, bin_=TONE_BIN, length=spectrum.RECORD, band=BAND, seed=SEED):
    """SNDR of a coherent tone in dB over the band."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    result = run(blocks, tone(amplitude, bin_, blocks.fs), clocks_for(length), seed)
    codes, flags = settled_words(result, length)
    if flags.any():
        raise LoopError(f"{int(flags.sum())} words flagged at {dbfs} dBFS")
    return spectrum.sndr(codes, bin_, spectrum.band_bin(band, blocks.fs / RATIO, length), length)


def excursion(blocks, clocks=20000, seed=SEED):
    """Largest |gap - 5.5| in states after settling at +0.4 V DC, -0.4 V DC
    and a 0 dBFS tone."""
    settle = SKIP_WORDS * RATIO
    cases = {"+0.4 V DC": FULL_SCALE, "-0.4 V DC": -FULL_SCALE, "0 dBFS tone": tone(FULL_SCALE, fs=blocks.fs)}
    figures = {}
    for name, vin in cases.items():
        gap = run(blocks, vin, clocks, seed).gap[settle:]
        figures[name] = float(np.max(np.abs(gap - 5.5)))
    return figures


@dataclass
class OverRange:
    reference: float                 # mean word at +0.2 V before the bursts
    misses: dict                     # burst: words neither flagged nor within tolerance
    flagged: dict                    # burst: flagged words
    relock: dict                     # burst: clocks from its end to the first unflagged word, None if never
    tolerance: float                 # LSB

    @property
    def total(self):
        return sum(self.misses.values())


BURSTS = (1.5, -1.5)
BURST_CLOCKS = 200
BETWEEN_CLOCKS = 2000
RESTING = 0.2                        # V


def over_range(blocks, seed=SEED):
    """Bursts of +1.5 V and -1.5 V, each followed by +0.2 V. Every word from
    the burst's start to the next burst must be flagged or within 2% of the
    full-scale span of the +0.2 V word."""
    lead = clocks_for(16)
    levels = [np.full(lead, RESTING)]
    marks = []
    for burst in BURSTS:
        marks.append(sum(map(len, levels)))
        levels += [np.full(BURST_CLOCKS, burst), np.full(BETWEEN_CLOCKS, RESTING)]
    vin = np.concatenate(levels)
    result = run(blocks, vin, len(vin), seed)

    before = result.word_clock < marks[0]
    words = result.words[before][SKIP_WORDS:]
    if len(words) < 8 or result.flags[before].any():
        raise LoopError("the +0.2 V lead did not give settled, unflagged words")
    reference = float(words.mean())
    tolerance = 0.02 * 2 * full_scale_word()
    misses, flagged, relock = {}, {}, {}
    ends = marks[1:] + [len(vin)]
    for burst, start, end in zip(BURSTS, marks, ends):
        inside = (result.word_clock >= start) & (result.word_clock < end)
        codes, flags = result.words[inside], result.flags[inside]
        misses[burst] = int(np.sum(~flags & (np.abs(codes - reference) > tolerance)))
        flagged[burst] = int(flags.sum())
        after = result.word_clock[inside & ~result.overload[result.word_clock]
                                  & (result.word_clock >= start + BURST_CLOCKS)]
        relock[burst] = int(after[0] - start - BURST_CLOCKS) if len(after) else None
    return OverRange(reference, misses, flagged, relock, tolerance)


CORNER_F0 = (0.95 * 44e6, 44e6, 1.05 * 44e6)


def sweep_f0(blocks, f0s=None, seed=SEED):
    """SNDR at -3 dBFS against the rings' common frequency: the corners'
    range, and fs/3, 3fs/8, 5fs/12 and fs/2, where the units' rotation
    repeats and their mismatch is not shaped."""
    if f0s is None:
        f0s = (blocks.fs / 3, 0.375 * blocks.fs, 5 / 12 * blocks.fs, *CORNER_F0, 0.48 * blocks.fs, blocks.fs / 2)
    return [(float(f0), sndr(blocks.centred(f0), seed=seed)) for f0 in f0s]


def loop_gain(blocks, hertz):
    """L(j 2 pi f) per state with the DAC's delay and its hold of half a clock."""
    s = 2j * np.pi * np.asarray(hertz, dtype=float)
    branch = blocks.r_z + 1 / (s * blocks.c)
    node = blocks.r_in * branch / (blocks.r_in + branch)
    lag = np.exp(-s * (blocks.delay + 0.5 / blocks.fs))
    return 2 * blocks.i_u * node * STATES * blocks.kv / s * lag


def phase_margin(blocks):
    """Crossing frequency (Hz) and phase margin (degrees)."""
    hertz = np.geomspace(1e4, blocks.fs / 2, 20001)
    magnitude = np.abs(loop_gain(blocks, hertz))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or len(below) == 0:
        raise LoopError("the loop gain does not cross unity below fs/2")
    k = below[0]
    crossing = float(np.exp(np.interp(0.0, np.log(magnitude[[k, k - 1]]), np.log(hertz[[k, k - 1]]))))
    # the delay's lag is added apart, because it can pass -180 degrees
    lag = blocks.delay + 0.5 / blocks.fs
    rest = loop_gain(blocks, crossing) * np.exp(2j * np.pi * crossing * lag)
    return crossing, float(180 + np.degrees(np.angle(rest)) - 360 * crossing * lag)
