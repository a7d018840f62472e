import numpy as np

from heltock import model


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
