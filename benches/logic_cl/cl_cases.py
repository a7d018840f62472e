import re
from dataclasses import dataclass, field

import numpy as np

from heltock import cl_dsp, loop

SEED = 5
START_RESET = 4                  # samples held in reset at the start
SEGMENTS = (                     # name, clocks, input in V (None for the tone)
    ("dc +0.20", 1000, 0.2),
    ("tone", 2500, None),
    ("dc -0.36", 600, -0.36),
    ("burst +1.5", 200, 1.5),
    ("after +1.5", 1200, 0.2),
    ("burst -1.5", 200, -1.5),
    ("after -1.5", 1200, 0.2),
)
TONE_PEAK = 0.283                # -3 dBFS
RESET_AT = 6300                  # sample of the mid-run reset, after the last burst
RESET_LENGTH = 7


class BenchError(Exception):
    """The stimulus or a result file is not what the bench needs."""


@dataclass
class Run:
    """Retimed bits in sample order, with rst_n for each and the case each belongs to."""

    rp: list = field(default_factory=list)
    rn: list = field(default_factory=list)
    running: list = field(default_factory=list)
    case: list = field(default_factory=list)

    def __len__(self):
        return len(self.rp)


def stimulus():
    blocks = loop.nominal()
    hertz = 299.3e3
    levels, names = [], []
    clock = 0
    for name, clocks, level in SEGMENTS:
        if level is None:
            times = (clock + np.arange(clocks)) / blocks.fs
            levels.append(TONE_PEAK * np.sin(2 * np.pi * hertz * times))
        else:
            levels.append(np.full(clocks, level))
        names += [name] * clocks
        clock += clocks
    vin = np.concatenate(levels)
    result = loop.run(blocks, vin, len(vin), seed=SEED)

    run = Run()
    run.rp = [int(result.rp[0])] * START_RESET + [int(b) for b in result.rp]
    run.rn = [int(result.rn[0])] * START_RESET + [int(b) for b in result.rn]
    run.running = [False] * START_RESET + [True] * len(vin)
    run.case = ["start"] * START_RESET + names
    for k in range(RESET_AT, RESET_AT + RESET_LENGTH):
        run.running[k] = False
    return run


# REFERENCE
def expected(run):
    """Outputs of heltock_cl_dsp after each rising edge, from the copy of the logic.

    Sample k is driven 2 ns after rising edge k and rising edge k + 1 takes
    it, so entry k is Logic.step(sample k) as read after edge k + 1. A sample
    driven with rst_n low gives reset outputs, and the first one driven with
    rst_n high is the first step of a new Logic().
    """
    logic = cl_dsp.Logic()
    outputs = []
    for rp, rn, running in zip(run.rp, run.rn, run.running):
        if running:
            code, valid, overload, settle = logic.step(rp, rn)
            outputs.append((code, bool(valid), bool(overload), bool(settle)))
        else:
            logic = cl_dsp.Logic()
            outputs.append((0, False, False, False))
    return outputs


def bits(outputs):
    """Outputs as the simulator prints them: code, valid, overload, settle."""
    code, valid, overload, settle = outputs
    return (format(code & 0xFFF, "012b"), str(int(valid)), str(int(overload)), str(int(settle)))


def count_mismatches(reference, observed):
    if len(reference) != len(observed):
        raise BenchError(f"{len(observed)} edges observed against {len(reference)} expected")
    return sum(bits(want) != tuple(got) for want, got in zip(reference, observed))


# STIMULUS CHECKS
# These look at the reference alone, so a broken stimulus stops the bench
# while a broken RTL still gets its count.
def check_stimulus(run, reference):
    def words(name):
        found = [(out[0], out[2]) for out, case in zip(reference, run.case) if case == name and out[1]]
        if not found:
            raise BenchError(f"{name}: no valid words")
        codes, flags = zip(*found)
        return np.array(codes), np.array(flags)

    full = loop.full_scale_word()
    for name, level in (("dc +0.20", 0.2), ("dc -0.36", -0.36)):
        codes, flags = words(name)
        if flags.any() or abs(codes[4:].mean() - level / 0.4 * full) > 0.02 * full:
            raise BenchError(f"{name}: mean word {codes[4:].mean():.1f}")
    for name, code in (("burst +1.5", cl_dsp.CODE_MAX), ("burst -1.5", cl_dsp.CODE_MIN)):
        codes, flags = words(name)
        if not flags.any() or not (codes[flags] == code).all():
            raise BenchError(f"{name}: words not flagged and saturated at {code}")
    for name in ("after +1.5", "after -1.5"):
        codes, flags = words(name)
        if flags[-4:].any():
            raise BenchError(f"{name}: the flag never cleared")
    if not any(out[3] for out in reference):
        raise BenchError("settle never asserted")
    if not any(out[1] for out in reference[:RESET_AT]):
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
