import numpy as np
import pytest
from conftest import CASES, tone, write_wrdata

from heltock.waves import (MeasureError, centred_mean, frequency, read_wrdata, rising_crossings,
                           words_at_valid)


def test_frequency_of_known_tone(uneven_time):
    value = tone(uneven_time, 47e6)
    assert frequency(uneven_time, value, 0.2e-6, 1.5e-6) == pytest.approx(47e6, rel=1e-4)


def test_rising_edge_not_falling():
    time = np.linspace(0, 100e-9, 20001)
    up = rising_crossings(time, np.sin(2 * np.pi * 50e6 * time + 0.1))
    down = rising_crossings(time, -np.sin(2 * np.pi * 50e6 * time + 0.1))
    # a falling edge would land half a period away
    assert up[0] == pytest.approx((2 * np.pi - 0.1) / (2 * np.pi * 50e6), abs=2e-12)
    assert down[0] - up[0] == pytest.approx(-10e-9, abs=2e-12) or down[0] - up[0] == pytest.approx(10e-9, abs=2e-12)


def test_too_few_crossings_fail(uneven_time):
    value = tone(uneven_time, 5e6)
    with pytest.raises(MeasureError):
        frequency(uneven_time, value, 0.2e-6, 0.4e-6)


def test_words_signed_and_ordered():
    time = np.arange(0, 2e-6, 1e-9)
    wanted = [547, -684, 2047, -2048]
    bits = np.zeros((12, len(time)))
    valid = np.zeros(len(time))
    for n, word in enumerate(wanted):
        span = slice(100 + 400 * n, 110 + 400 * n)
        valid[span] = 1.0
        for k in range(12):
            bits[k, span] = (word & (1 << (11 - k))) > 0
    got = [w for _, w in words_at_valid(time, list(bits), valid)]
    assert got == wanted


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "ragged_wrdata.txt", "empty_wrdata.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["tap_p"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["tap_p"])


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-6, 100)
    path = write_wrdata(tmp_path / "w.txt", time, tap_p=np.sin(time))
    with pytest.raises(MeasureError):
        read_wrdata(path, ["tap_p", "tap_n"])


def test_centred_mean_on_an_uneven_grid():
    # A ramp keeps its value under a centred mean (a trailing one would lag
    # by half the width); a step reads half way at its own instant.
    time = np.sort(np.concatenate([np.linspace(0, 100e-9, 301), np.linspace(40e-9, 60e-9, 97)]))
    ramp = 2e6 * time
    mean = centred_mean(time, ramp, 10e-9)
    inner = (time > 6e-9) & (time < 94e-9)
    assert np.max(np.abs(mean[inner] - ramp[inner])) < 1e-4   # a lag would be 0.01
    step = (time >= 50e-9).astype(float)
    assert np.interp(50e-9, time, centred_mean(time, step, 10e-9)) == pytest.approx(0.5, abs=0.02)
    assert np.interp(44e-9, time, centred_mean(time, step, 10e-9)) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(53e-9, time, centred_mean(time, step, 10e-9)) == pytest.approx(0.8, abs=0.02)
