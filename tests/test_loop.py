import dataclasses
import math

import numpy as np
import pytest

from heltock import cl_dsp, loop


@pytest.fixture(scope="module")
def ideal():
    return loop.nominal().quiet().matched()


def with_fields(blocks, **changes):
    return dataclasses.replace(blocks, **changes)


# NOISE SHAPING
def test_quantisation_noise_follows_the_second_order_formula(ideal):
    # c = gap + e with e the difference of two floors (variance 1/6 state^2),
    # shaped by 1/L, which is s^2 / K in the band, K = 2 I_u 22 Kv / C
    record, skip = 204800, 2000
    result = loop.run(ideal, loop.tone(0.4 * 10 ** (-3 / 20)), record + skip)
    counts = result.c[skip:].astype(float)
    power = np.abs(np.fft.rfft(counts)) ** 2 / record ** 2
    power[1:] *= 2
    last = int(1e6 / ideal.fs * record)
    noise = power[1:last + 1].sum() - power[loop.TONE_BIN]
    k = 2 * ideal.i_u * 22 * ideal.kv / ideal.c
    expected = (2 / 6 / ideal.fs) * (2 * math.pi) ** 4 * 1e6 ** 5 / (5 * k ** 2)
    assert 10 * np.log10(noise / expected) == pytest.approx(0.0, abs=1.0)
    assert power[loop.TONE_BIN] == pytest.approx((0.4 * 10 ** (-3 / 20) / 0.112) ** 2 / 2, rel=0.03)


# LOCK POINT
@pytest.mark.parametrize("vd", [0.2, -0.3])
def test_dc_locks_at_the_dac_balance(ideal, vd):
    result = loop.run(ideal, vd, 12000)
    assert result.c[2000:].mean() == pytest.approx(5.5 + vd / (2 * 28e3 * 2e-6), abs=0.003)


def test_source_mismatch_moves_the_lock_point(ideal):
    offset = with_fields(ideal, cm_error=np.array([0.01, -0.01]))
    mean = loop.run(offset, 0.0, 12000).c[2000:].mean()
    assert mean == pytest.approx(5.5 + 5.5 * 0.02 / 2, abs=0.003)


@pytest.mark.parametrize("vd", [0.36, -0.18])
def test_mean_code_of_the_ideal_loop(ideal, vd):
    assert loop.mean_code(ideal, vd) == pytest.approx(vd / 0.112 * cl_dsp.WORD_PER_COUNT, abs=1.0)


def test_excursion_at_full_scale(ideal):
    figures = loop.excursion(ideal, clocks=6000)
    assert set(figures) == {"+0.4 V DC", "-0.4 V DC", "0 dBFS tone"}
    for value in figures.values():
        assert 0.4 / 0.112 < value < 5.5


# SPECTRUM
def test_sndr_follows_the_amplitude(ideal):
    # noise-limited, so 6 dB less signal costs 6 dB
    assert loop.sndr(ideal, -3.0) - loop.sndr(ideal, -9.0) == pytest.approx(6.0, abs=1.0)


def test_mismatch_is_not_shaped_at_half_the_clock():
    blocks = loop.nominal().quiet()
    blocks = with_fields(blocks, unit_error=np.random.default_rng(3).normal(0, 0.01, 11))
    away, half = loop.sweep_f0(blocks, (0.437 * blocks.fs, 0.5 * blocks.fs))
    assert away[1] - half[1] > 5.0


# OVER RANGE
def test_over_range_recovers_with_the_switch():
    figures = loop.over_range(loop.nominal())
    assert figures.total == 0
    assert all(count > 0 for count in figures.flagged.values())
    assert all(clocks is not None and clocks <= 300 for clocks in figures.relock.values())


def test_over_range_beats_on_without_the_switch():
    figures = loop.over_range(with_fields(loop.nominal(), r_settle=1e15))
    assert figures.relock[1.5] is None


# PHASE MARGIN
@pytest.mark.parametrize("delay", [0.0, 4e-9])
def test_phase_margin_of_the_pure_double_integrator(ideal, delay):
    blocks = with_fields(ideal, r_in=1e15, delay=delay)
    crossing, margin = loop.phase_margin(blocks)
    w = 2 * math.pi * crossing
    gain = 2 * blocks.i_u * 22 * blocks.kv * math.hypot(blocks.r_z, 1 / (w * blocks.c)) / w
    assert gain == pytest.approx(1.0, rel=1e-3)
    lag = 360 * crossing * (delay + 5e-9)
    assert margin == pytest.approx(math.degrees(math.atan(w * blocks.r_z * blocks.c)) - lag, abs=0.1)


def test_longer_delay_costs_margin(ideal):
    short = loop.phase_margin(with_fields(ideal, delay=2e-9))[1]
    long = loop.phase_margin(with_fields(ideal, delay=6e-9))[1]
    assert short - long == pytest.approx(360 * 12e6 * 4e-9, rel=0.05)


# GARBLED INPUTS
@pytest.mark.parametrize("curve", [
    [[0.0, 44e6]],
    [[-0.1, 40e6], [0.0, float("nan")], [0.1, 48e6]],
    [[0.1, 48e6], [-0.1, 40e6], [0.0, 44e6]],
    [[-0.1, 40e6], [-0.1, 41e6]],
    [[-0.1, 40e6, 0], [0.1, 48e6, 0]],
    "curve",
])
def test_bad_curve_is_refused(curve):
    with pytest.raises(loop.LoopError):
        with_fields(loop.nominal(), curve_p=curve)


@pytest.mark.parametrize("changes", [
    {"unit_error": np.zeros(10)},
    {"unit_error": np.full(11, np.nan)},
    {"cm_error": np.zeros(3)},
    {"r_in": 0.0},
    {"c": float("nan")},
    {"delay": -1e-9},
    {"delay": 10e-9},
    {"dac_noise": -1.0},
])
def test_bad_field_is_refused(changes):
    with pytest.raises(loop.LoopError):
        with_fields(loop.nominal(), **changes)


def test_curves_that_never_cross_are_refused(ideal):
    blocks = with_fields(ideal, curve_p=ideal.curve_p + [0.0, 20e6])
    with pytest.raises(loop.LoopError):
        loop.run(blocks, 0.0, 100)


@pytest.mark.parametrize("vin", [np.zeros(99), np.array([0.0] * 99 + [np.nan]), lambda t: np.zeros(3)])
def test_bad_input_is_refused(ideal, vin):
    with pytest.raises(loop.LoopError):
        loop.run(ideal, vin, 100)
