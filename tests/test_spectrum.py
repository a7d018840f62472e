import numpy as np
import pytest

from heltock import spectrum
from heltock.spectrum import SpectrumError

N = spectrum.RECORD
INDEX = np.arange(N)


def tone(amplitude, bin_, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * INDEX / N + phase)


def test_tone_reads_back_exactly():
    words = 700.0 + tone(1000.0, 613)
    assert spectrum.amplitude(words, 613) == pytest.approx(1000.0, abs=1e-6)
    assert spectrum.amplitude(words, 612) == pytest.approx(0.0, abs=1e-6)
    assert spectrum.dbfs(spectrum.amplitude(words, 613), 2000.0) == pytest.approx(-6.0206, abs=1e-3)


def test_coherent_frequency_and_band():
    assert spectrum.coherent(613, 2e6) == pytest.approx(299316.40625)
    assert spectrum.band_bin(1e6, 2e6) == 2048
    assert spectrum.band_bin(0.5e6, 2e6) == 1024


def test_harmonic_sets_the_sndr():
    words = tone(1000.0, 613) + tone(10.0, 1839, phase=1.1) + tone(1.0, 1000)
    assert spectrum.sndr(words, 613) == pytest.approx(40.0, abs=0.5)
    # a 0.8 MHz band leaves the harmonic out
    assert spectrum.sndr(words, 613, last_bin=1638) == pytest.approx(60.0, abs=0.01)


def test_harmonic_level_either_way_round():
    strong = tone(1000.0, 613) + tone(100.0, 1839)
    weak = tone(100.0, 613) + tone(1000.0, 1839)
    assert spectrum.sndr(strong, 613) == pytest.approx(20.0, abs=0.5)
    assert spectrum.sndr(weak, 613) == pytest.approx(-20.0, abs=0.5)
    assert spectrum.sndr(weak, 1839) == pytest.approx(20.0, abs=0.5)


def test_white_noise_floor():
    rng = np.random.default_rng(5)
    sigma = 3.0
    words = tone(1000.0, 613) + rng.normal(0.0, sigma, N)
    expected = 10 * np.log10(1000.0 ** 2 / 2 / sigma ** 2)
    assert spectrum.sndr(words, 613) == pytest.approx(expected, abs=0.3)
    # half the band holds half the noise
    assert spectrum.sndr(words, 613, last_bin=1024) == pytest.approx(expected + 3.01, abs=0.3)


def test_nyquist_bin_is_not_doubled():
    words = 5.0 * np.cos(np.pi * INDEX)
    power = spectrum.powers(words)
    assert power[N // 2] == pytest.approx(25.0)
    assert np.sum(power[1:]) == pytest.approx(np.mean(words ** 2))


@pytest.mark.parametrize("words", [
    np.zeros(N - 1),
    np.zeros(N + 1),
    np.zeros((2, N // 2)),
    np.where(INDEX == 7, np.nan, 1.0),
    np.where(INDEX == 9, np.inf, 1.0),
    ["12"] * (N - 1) + ["x"],
    None,
])
def test_garbled_record_fails(words):
    with pytest.raises(SpectrumError):
        spectrum.sndr(words, 613)


def test_bins_outside_the_band_fail():
    words = tone(1000.0, 613)
    for bin_ in (0, 2049):
        with pytest.raises(SpectrumError):
            spectrum.sndr(words, bin_)
    with pytest.raises(SpectrumError):
        spectrum.amplitude(words, N // 2)
    with pytest.raises(SpectrumError):
        spectrum.dbfs(0.0, 2048)
