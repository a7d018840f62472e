import sys
from pathlib import Path

import numpy as np
import pytest

from heltock import dsp

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import logic_cases  # noqa: E402
from logic_cases import BenchError, Run  # noqa: E402

CASES = Path(__file__).parent / "cases"


def ramp(rate, samples, start=0.0):
    return [dsp.taps_of(int(np.floor(start + rate * k))) for k in range(samples)]


def ramp_run(held=4, samples=400):
    run = Run()
    run.add("ramp", ramp(15.0, samples), ramp(7.0, samples, 3.0),
            running=[False] * held + [True] * (samples - held))
    return run


# REFERENCE ALIGNMENT
def test_reset_samples_give_reset_outputs():
    reference = logic_cases.expected(ramp_run())
    assert reference[:4] == [(0, False, False, 0, 0)] * 4


def test_entry_echoes_its_own_sample():
    run = ramp_run()
    reference = logic_cases.expected(run)
    assert [out[3] for out in reference[4:]] == run.taps_p[4:]
    assert [out[4] for out in reference[4:]] == run.taps_n[4:]


def test_release_starts_a_fresh_logic():
    # the third word after reset is the first valid one, 150 samples on
    reference = logic_cases.expected(ramp_run())
    valid = [k for k, out in enumerate(reference) if out[1]]
    assert valid[0] == 4 + 150
    assert abs(reference[valid[0]][0] - 8 * 2500 * 7 / 128) <= 1


def test_reset_in_mid_run_restarts_the_words():
    run = ramp_run(held=0, samples=700)
    for k in range(230, 237):
        run.running[k] = False
    reference = logic_cases.expected(run)
    valid = [k for k, out in enumerate(reference) if out[1]]
    assert valid[:2] == [150, 200]
    assert valid[2] == 237 + 150


# COMPARISON
def test_bits_of_signed_codes():
    assert logic_cases.bits((-2048, True, True, 0, 0x7FF))[:3] == ("100000000000", "1", "1")
    assert logic_cases.bits((2047, False, False, 1, 0))[0] == "011111111111"
    assert logic_cases.bits((-1, False, False, 0, 0))[0] == "111111111111"
    assert logic_cases.bits((5, False, False, 0x400, 1))[3:] == ("10000000000", "00000000001")


def test_every_differing_edge_counts():
    reference = [(3, False, False, 1, 2), (-3, True, False, 3, 4), (7, True, True, 5, 6)]
    observed = [logic_cases.bits(out) for out in reference]
    assert logic_cases.count_mismatches(reference, observed) == 0
    observed[0] = logic_cases.bits((-3, False, False, 1, 2))
    observed[2] = logic_cases.bits((7, True, False, 5, 6))
    assert logic_cases.count_mismatches(reference, observed) == 2


def test_unknown_output_is_a_mismatch():
    reference = [(0, False, False, 0, 0)]
    observed = [("xxxxxxxxxxxx", "0", "0", "00000000000", "00000000000")]
    assert logic_cases.count_mismatches(reference, observed) == 1


def test_missing_edges_fail():
    reference = [(0, False, False, 0, 0)] * 3
    with pytest.raises(BenchError):
        logic_cases.count_mismatches(reference, [logic_cases.bits(reference[0])] * 2)


def test_unequal_rings_fail():
    with pytest.raises(BenchError):
        Run().add("short", [1, 2, 3], [1, 2])


# STIMULUS CHECKS
def test_tone_amplitude_known_answer():
    n = np.arange(400) * dsp.RATIO / 100e6
    for amplitude in (250.0, 500.0):
        codes = np.round(amplitude * np.sin(2 * np.pi * logic_cases.TONE_HZ * n + 0.7) + 12)
        assert logic_cases.tone_amplitude(codes) == pytest.approx(amplitude, abs=0.5)


@pytest.fixture(scope="module")
def bench_run():
    run = logic_cases.stimulus()
    return run, logic_cases.expected(run)


def test_bench_stimulus_passes(bench_run):
    logic_cases.check_stimulus(*bench_run)


def test_swapped_rings_fail(bench_run):
    run, _ = bench_run
    swapped = Run(list(run.taps_n), list(run.taps_p), list(run.running), list(run.case))
    with pytest.raises(BenchError, match="dc -0.36"):
        logic_cases.check_stimulus(swapped, logic_cases.expected(swapped))


def test_over_range_within_range_fails(bench_run):
    run, _ = bench_run
    tame = Run(list(run.taps_p), list(run.taps_n), list(run.running), list(run.case))
    first = run.case.index("over range p")
    tame.taps_p[first:first + 400] = run.taps_p[first - 400:first]
    with pytest.raises(BenchError, match="over range p"):
        logic_cases.check_stimulus(tame, logic_cases.expected(tame))


def test_reset_without_words_fails(bench_run):
    run, _ = bench_run
    early = Run(list(run.taps_p), list(run.taps_n), list(run.running), list(run.case))
    first = run.case.index("reset")
    early.running = [True] * len(run)
    early.running[first:first + 3] = [False] * 3
    with pytest.raises(BenchError, match="reset"):
        logic_cases.check_stimulus(early, logic_cases.expected(early))


# SUMMARY
def test_summary_round_trip(tmp_path):
    path = tmp_path / "summary.txt"
    logic_cases.write_summary(path, 17, 25404)
    assert logic_cases.read_summary(path, 25404) == 17


@pytest.mark.parametrize("name", ["garbled_logic_summary.txt", "short_logic_summary.txt", "absent_logic_summary.txt"])
def test_bad_summary_fails(name):
    with pytest.raises(BenchError):
        logic_cases.read_summary(CASES / name, 25404)
