import re
from dataclasses import dataclass, field

import numpy as np

from heltock import RATIO, SAMPLE_RATE, STATES, dsp, model

# REPRESENTATIVE RINGS
# Typical-corner curves of the size the ring bench gives (about 22 to 62 MHz
# over -0.4 to +0.4 V, 45 MHz at zero), typed here as this bench's own input.
# They are representative, not fitted to any run.
CURVE_P = (45.0e6, 50.0e6, -18.0e6, 4.0e6)
CURVE_N = (45.3e6, -49.4e6, -18.5e6, -3.6e6)
OVER_RANGE_HZ = 94e6             # 20.7 states a sample
BEYOND_WORD_HZ = (89e6, 20e6)    # 15.2 states a sample apart, no overload
KAPPA = 3e-8                     # sqrt(s)
SEED = 11
VDD = 1.8

# Even and odd taps cross at different levels on the extracted pair, so the
# boundary errors alternate in sign, with a small spread on top.
SPREAD = np.random.default_rng(SEED).normal(0.0, 4e-12, (2, STATES))
ERRORS_P = 12e-12 * (-1.0) ** np.arange(STATES) + SPREAD[0]
ERRORS_N = -9e-12 * (-1.0) ** np.arange(STATES) + SPREAD[1]

# CASES
DC_INPUTS = (-0.36, -0.18, 0.0, 0.18, 0.36)
DC_WORDS = 16
TONE_PEAK = 0.283                # -3 dBFS
TONE_HZ = 300e3
TONE_WORDS = 400
OVER_WORDS = 8
EXTREMES = {                     # ring centres at zero input
    "over range p": (OVER_RANGE_HZ, None),
    "over range n": (None, OVER_RANGE_HZ),
    "over range both": (OVER_RANGE_HZ, OVER_RANGE_HZ),
    "beyond the word": BEYOND_WORD_HZ,
}
RESET_WORDS = 12
RESET_AT = 3 * RATIO + 23        # samples into the reset case
RESET_LENGTH = 7
START_RESET = 4                  # samples held in reset at the start
SETTLE_WORDS = 3                 # words of a case still holding the case before


class BenchError(Exception):
    """The stimulus or a result file is not what the bench needs."""


@dataclass
class Run:
    """Tap samples in the order the samplers give them, with rst_n for
    each and the case each belongs to."""

    taps_p: list = field(default_factory=list)
    taps_n: list = field(default_factory=list)
    running: list = field(default_factory=list)
    case: list = field(default_factory=list)

    def add(self, name, taps_p, taps_n, running=None):
        count = len(taps_p)
        if len(taps_n) != count:
            raise BenchError(f"{name}: {count} samples of ring_p against {len(taps_n)} of ring_n")
        self.taps_p += [int(t) for t in taps_p]
        self.taps_n += [int(t) for t in taps_n]
        self.running += [True] * count if running is None else [bool(r) for r in running]
        self.case += [name] * count

    def __len__(self):
        return len(self.taps_p)


def converter(centre_p=None, centre_n=None):
    curve_p = CURVE_P if centre_p is None else (centre_p, *CURVE_P[1:])
    curve_n = CURVE_N if centre_n is None else (centre_n, *CURVE_N[1:])
    return model.Converter(model.Ring(model.Tuning(curve_p), ERRORS_P.copy()),
                           model.Ring(model.Tuning(curve_n), ERRORS_N.copy()),
                           kappa=KAPPA, seed=SEED)


def stimulus():
    run = Run()
    supply = model.constant(VDD)
    typical = converter()
    idle = typical.taps(model.constant(0.0), supply, START_RESET)
    run.add("start", *idle, running=[False] * START_RESET)

    for v in DC_INPUTS:
        run.add(f"dc {v:+.2f}", *typical.taps(model.constant(v), supply, DC_WORDS * RATIO))
    run.add("tone", *typical.taps(model.sine(TONE_PEAK, TONE_HZ), supply, TONE_WORDS * RATIO))
    for name, centres in EXTREMES.items():
        run.add(name, *converter(*centres).taps(model.constant(0.0), supply, OVER_WORDS * RATIO))

    # reset in mid-run, part-way through a window
    samples = RESET_WORDS * RATIO
    running = np.ones(samples, bool)
    running[RESET_AT:RESET_AT + RESET_LENGTH] = False
    run.add("reset", *typical.taps(model.constant(0.18), supply, samples), running=running)
    return run


# REFERENCE
def expected(run):
    """Outputs of heltock_dsp after each rising edge, from the copy of the logic.

    Sample k is driven 2 ns after rising edge k, the falling edge 5 ns later
    puts it on test_phase, and rising edge k + 1 acts on it, so entry k is
    Logic.step(sample k) as read after edge k + 1; rst_n is written with the
    sample, so a sample driven with rst_n low gives reset outputs and the first
    sample driven with rst_n high is the first step of a new Logic().
    """
    logic = dsp.Logic()
    outputs = []
    for taps_p, taps_n, running in zip(run.taps_p, run.taps_n, run.running):
        if running:
            code, valid, overload = logic.step(taps_p, taps_n)
            outputs.append((code, bool(valid), bool(overload), taps_p, taps_n))
        else:
            logic = dsp.Logic()
            outputs.append((0, False, False, 0, 0))
    return outputs


def bits(outputs):
    """Outputs as the simulator prints them: code, valid, overload, test_phase_p, test_phase_n."""
    code, valid, overload, taps_p, taps_n = outputs
    return (format(code & 0xFFF, "012b"), str(int(valid)), str(int(overload)),
            format(taps_p, "011b"), format(taps_n, "011b"))


def count_mismatches(reference, observed):
    """Edges at which any output differs from the reference."""
    if len(reference) != len(observed):
        raise BenchError(f"{len(observed)} edges observed against {len(reference)} expected")
    return sum(bits(want) != tuple(got) for want, got in zip(reference, observed))


# STIMULUS CHECKS
# These look at the reference words only, so a broken stimulus stops the
# bench while a broken RTL still gets its count.
def case_words(run, reference, name):
    words = [(out[0], out[2]) for out, case in zip(reference, run.case) if case == name and out[1]]
    if len(words) <= SETTLE_WORDS:
        raise BenchError(f"{name}: {len(words)} valid words")
    codes, flags = zip(*words[SETTLE_WORDS:])
    return np.array(codes), np.array(flags)


def tone_amplitude(codes):
    """Amplitude of the tone in the words, least squares at its own frequency."""
    n = np.arange(len(codes)) * RATIO / SAMPLE_RATE
    basis = np.column_stack([np.sin(2 * np.pi * TONE_HZ * n), np.cos(2 * np.pi * TONE_HZ * n), np.ones(len(n))])
    fit = np.linalg.lstsq(basis, codes.astype(float), rcond=None)[0]
    return float(np.hypot(fit[0], fit[1]))


def check_stimulus(run, reference):
    typical = converter()
    for v in DC_INPUTS:
        codes, flags = case_words(run, reference, f"dc {v:+.2f}")
        want = typical.mean_code(v)
        if flags.any() or abs(codes.mean() - want) > 2.0:
            raise BenchError(f"dc {v:+.2f}: mean word {codes.mean():.2f} against {want:.2f}")

    codes, flags = case_words(run, reference, "tone")
    droop = (np.sin(np.pi * TONE_HZ * RATIO / SAMPLE_RATE) / (RATIO * np.sin(np.pi * TONE_HZ / SAMPLE_RATE))) ** 2
    want = droop * (typical.mean_code(TONE_PEAK) - typical.mean_code(-TONE_PEAK)) / 2
    if flags.any() or abs(tone_amplitude(codes) / want - 1) > 0.03:
        raise BenchError(f"tone: amplitude {tone_amplitude(codes):.1f} against {want:.1f}")

    for name, code, overload in (("over range p", dsp.CODE_MAX, True), ("over range n", dsp.CODE_MIN, True),
                                 ("beyond the word", dsp.CODE_MAX, False)):
        codes, flags = case_words(run, reference, name)
        if (flags != overload).any() or (codes != code).any():
            raise BenchError(f"{name}: words do not saturate at {code} with overload {overload}")
    codes, flags = case_words(run, reference, "over range both")
    if not flags.all() or not np.isin(codes, (dsp.CODE_MIN, dsp.CODE_MAX)).all():
        raise BenchError("over range both: words do not saturate with overload")

    low = [k for k, (case, running) in enumerate(zip(run.case, run.running)) if case == "reset" and not running]
    if not low or not any(out[1] for out in reference[run.case.index("reset"):low[0]]):
        raise BenchError("reset: not asserted after valid words")


# SUMMARY
def write_summary(path, mismatches, edges):
    with open(path, "w") as handle:
        handle.write(f"mismatches = {mismatches}\nedges = {edges}\n")


def read_summary(path, edges):
    """Mismatch count from the bench's summary, which must cover every edge."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"no summary: {error}") from None
    figures = dict(re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE))
    if set(figures) != {"mismatches", "edges"}:
        raise BenchError(f"{path}: unreadable summary")
    if int(figures["edges"]) != edges:
        raise BenchError(f"{path}: {figures['edges']} edges compared of {edges}")
    return int(figures["mismatches"])
