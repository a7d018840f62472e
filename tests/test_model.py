import numpy as np
import pytest

from heltock import dsp, model, modelbench


def linear(kvco=100e6, centre=50e6):
    return model.Converter(model.Ring(model.Tuning((centre, kvco, 0, 0))),
                           model.Ring(model.Tuning((centre, -kvco, 0, 0))))


def test_dc_word_from_the_curves():
    converter = linear()
    assert abs(converter.mean_code(0.2) - 1203.125) < 1e-6
    assert abs(converter.mean_code(-0.2) + 1203.125) < 1e-6
    words, flags = converter.words(model.constant(0.2), model.constant(1.8), 20)
    assert abs(words.mean() - 1203.125) < 1 and not flags.any()


def test_sign_follows_the_input():
    words, _ = linear().words(model.constant(-0.1), model.constant(1.8), 8)
    assert abs(words.mean() + 601.6) < 1


def test_supply_term():
    tuning = model.Tuning((50e6, 100e6, 0, 0), kdd=20e6, vdd0=1.8)
    assert abs(tuning.frequency(0.0, 1.9) - 52e6) < 1


def test_fit_returns_the_polynomial():
    v = np.linspace(-0.4, 0.4, 9)
    f = 50e6 + 90e6 * v - 20e6 * v ** 2 + 40e6 * v ** 3
    fitted = model.Tuning.fit(v, f)
    assert np.allclose(fitted.c, (50e6, 90e6, -20e6, 40e6), rtol=1e-6)


def test_late_boundary_delays_its_tap():
    ring = model.Ring(model.Tuning((50e6, 0, 0, 0)), np.zeros(22))
    x = np.array([3.05]) / 22                  # just past boundary 2 (tap 2 rises at state 3)
    assert ring.taps(x, np.array([50e6]))[0] == 0b111
    ring.errors[2] = 0.1 / (22 * 50e6)         # a tenth of a state late
    assert ring.taps(x, np.array([50e6]))[0] == 0b011


# MODEL BENCH
def test_signal_transfer():
    assert modelbench.signal_transfer(0.0) == 1.0
    assert modelbench.signal_transfer(2e6) < 1e-12
    expected = (1 / (50 * np.sin(np.pi / 100))) ** 2 * np.sinc(0.01)
    assert modelbench.signal_transfer(1e6) == pytest.approx(expected, rel=1e-9)


def test_ripple_lands_on_a_clean_bin():
    assert abs(modelbench.RIPPLE - 5e6) < 1e3
    alias = np.mod(modelbench.RIPPLE, modelbench.WORD_RATE)
    assert alias / (modelbench.WORD_RATE / 4096) == pytest.approx(2047)


def test_decoded_matches_the_logic():
    states = np.arange(22)
    taps = [dsp.taps_of(s) for s in states]
    assert list(modelbench.decoded(taps)) == list(states)


def test_tone_of_a_planted_cubic():
    c3 = 100e6
    converter = model.Converter(model.Ring(model.Tuning((50e6, 36e6, 0, c3))),
                                model.Ring(model.Tuning((50e6, -36e6, 0, 0))))
    figures, words = modelbench.tone_figures(converter, 1.8)
    a = modelbench.AMPLITUDE
    f = modelbench.TONE
    ratio = (c3 * a ** 3 / 4) / (72e6 * a + 0.75 * c3 * a ** 3)
    expected = 20 * np.log10(ratio * modelbench.signal_transfer(3 * f) / modelbench.signal_transfer(f))
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(-expected, abs=1.5)
    assert len(words) == 4096 and figures["overload_words"] == 0
    tone = (72e6 * a + 0.75 * c3 * a ** 3) * modelbench.signal_transfer(f) / (72e6 * 0.4 + c3 * 0.4 ** 3)
    assert figures["tone_dbfs"] == pytest.approx(20 * np.log10(tone), abs=0.1)


def test_linear_converter_is_limited_by_quantisation():
    figures, _ = modelbench.tone_figures(linear(36e6, 50e6), 1.8)
    assert 55 < figures["sndr_db"] < 80
    assert figures["full_scale_lsb"] == pytest.approx(0.4 * 72e6 * 22 / 100e6 * 2500 * 7 / 128)


def test_ripple_of_a_supply_mismatch():
    kdd = 400e6
    converter = model.Converter(model.Ring(model.Tuning((50e6, 36e6, 0, 0), kdd=kdd, vdd0=1.8)),
                                model.Ring(model.Tuning((50e6, -36e6, 0, 0), kdd=0, vdd0=1.8)))
    figures, _ = modelbench.ripple_figures(converter, 1.8)
    counts = 22 * kdd * modelbench.RIPPLE_PEAK / 100e6
    word = counts * 2500 * 7 / 128 * modelbench.signal_transfer(modelbench.RIPPLE)
    span = 0.4 * 72e6 * 22 / 100e6 * 2500 * 7 / 128
    assert figures["ripple_dbfs"] == pytest.approx(20 * np.log10(word / span), abs=0.3)
    unfiltered = 20 * np.log10(kdd * modelbench.RIPPLE_PEAK / 72e6 / 0.4)
    assert figures["ripple_unfiltered_dbfs"] == pytest.approx(unfiltered, abs=0.3)
