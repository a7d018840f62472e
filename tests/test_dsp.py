import numpy as np
import pytest

from heltock import dsp


def ramp(rate, samples, start=0.0):
    """Taps of a ring advancing a fixed number of states a sample."""
    return [dsp.taps_of(int(np.floor(start + rate * k))) for k in range(samples)]


# DECODE
def test_every_state_decodes_to_itself():
    assert [dsp.decode(dsp.taps_of(s)) for s in range(22)] == list(range(22))


def test_thermometer_edges():
    assert dsp.taps_of(0) == 0
    assert dsp.taps_of(11) == 0x7FF
    assert dsp.taps_of(12) == 0x7FE
    assert dsp.taps_of(21) == 0x400


def test_bubble_costs_one_state():
    assert dsp.decode(dsp.taps_of(7) ^ (1 << 3)) == 6


# WORD
def test_rounding_and_saturation():
    assert dsp.word_of(128) == 7
    assert dsp.word_of(-128) == -7
    assert dsp.word_of(10) == 1            # 70/128 rounds up
    assert dsp.word_of(9) == 0             # 63/128 rounds down
    assert dsp.word_of(10 ** 5) == 2047
    assert dsp.word_of(-10 ** 5) == -2048


@pytest.mark.parametrize("rate_p, rate_n", [(11.0, 11.0), (15.4, 6.6), (6.6, 15.4), (13.3, 8.1)])
def test_mean_word_follows_the_counts(rate_p, rate_n):
    words, flags = dsp.convert(ramp(rate_p, 1500), ramp(rate_n, 1500, 3.5))
    expected = (rate_p - rate_n) * 2500 * 7 / 128
    assert len(words) == 27
    assert not flags.any()
    assert abs(words.mean() - expected) < 1.5
    assert np.sign(words.mean()) == np.sign(expected) or expected == 0


def test_first_valid_word_is_settled():
    words, _ = dsp.convert(ramp(15.0, 400, 9.0), ramp(7.0, 400))
    assert abs(words[0] - 8 * 2500 * 7 / 128) <= 1


def test_overload_saturates_the_right_way():
    fast = ramp(21.0, 600)
    slow = ramp(8.0, 600)
    words, flags = dsp.convert(fast, slow)
    assert flags.all() and (words == 2047).all()
    words, flags = dsp.convert(slow, fast)
    assert flags.all() and (words == -2048).all()


def test_no_words_from_nothing():
    words, flags = dsp.convert([], [])
    assert len(words) == 0 and len(flags) == 0
