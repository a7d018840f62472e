import numpy as np
import pytest
from conftest import write_wrdata

from heltock import deadband
from heltock.waves import MeasureError

KDIFF = 100e6   # Hz/V
OFFSET = 30e3   # Hz


def locked(inputs, band):
    """fp - fn of rings that read equal within +-band."""
    return [OFFSET if abs(v) <= band else OFFSET + KDIFF * v for v in inputs]


def test_straight_line_has_no_error():
    figures = deadband.deviation(deadband.INPUTS, [OFFSET + KDIFF * v for v in deadband.INPUTS])
    assert figures["error_khz"] == pytest.approx(0, abs=1e-6)
    assert figures["kdiff_mhz_per_v"] == pytest.approx(100, rel=1e-9)
    assert figures["offset_khz"] == pytest.approx(30, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_lock_band_shows(reverse):
    inputs = deadband.INPUTS[::-1] if reverse else deadband.INPUTS
    figures = deadband.deviation(inputs, locked(inputs, 0.005))
    # locked at +-5 mV: 500 kHz, or 5 mV input-referred
    assert figures["error_khz"] == pytest.approx(500, rel=1e-9)
    assert figures["error_mv"] == pytest.approx(5, rel=1e-9)


def test_swapped_rings_fail():
    with pytest.raises(MeasureError):
        deadband.deviation(deadband.INPUTS, [-KDIFF * v for v in deadband.INPUTS])


def test_deadband_file(tmp_path):
    time = np.cumsum(np.random.default_rng(3).uniform(5e-12, 40e-12, 110000))
    time = time[time < 1.9e-6]
    starts = [0.0] + deadband.ENDS[:-1]
    segment = np.searchsorted(starts, time, side="right") - 1
    differences = np.array(locked(deadband.INPUTS, 0.002))
    f_p = 50e6 + differences[segment] / 2
    f_n = 50e6 - differences[segment] / 2
    step = np.diff(time, prepend=0)
    path = write_wrdata(tmp_path / "deadband.txt", time,
                        tap_p=np.sin(2 * np.pi * np.cumsum(f_p * step)),
                        tap_n=np.sin(2 * np.pi * np.cumsum(f_n * step)))
    figures = deadband.measure(path)
    assert figures["error_khz"] == pytest.approx(200, abs=2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        deadband.measure(tmp_path / "deadband.txt")
