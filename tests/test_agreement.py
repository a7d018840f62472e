import numpy as np
import pytest

from conftest import CASES, write_wrdata
from heltock import agreement, dsp
from heltock.waves import MeasureError


def logic_waves(path, rate_p, rate_n, clocks=260):
    """Test outputs of the logic: phases move on the falling edge, sampled
    by the rising one."""
    step = 0.1e-9
    time = np.arange(int(clocks * 10e-9 / step)) * step
    clock = np.where(np.mod(time, 10e-9) < 5e-9, 1.8, 0.0)
    falls = np.floor((time - 5e-9) / 10e-9) + 1     # falling edges so far
    columns = {"clk_logic": clock}
    for ring, rate in (("p", rate_p), ("n", rate_n)):
        taps = np.array([dsp.taps_of(int(rate * f) % 22) for f in falls])
        for k in range(11):
            columns[f"test_{ring}{k}"] = ((taps >> k) & 1).astype(float)
    return write_wrdata(path, time, **columns)


def test_mean_count_from_test_outputs(tmp_path):
    counts = agreement.mean_count(logic_waves(tmp_path / "w.txt", 13, 8), 1.8)
    assert counts == pytest.approx(5.0, abs=1e-9)


def test_sign_of_the_count(tmp_path):
    counts = agreement.mean_count(logic_waves(tmp_path / "w.txt", 7, 16), 1.8)
    assert counts == pytest.approx(-9.0, abs=1e-9)


def test_too_short_fails(tmp_path):
    with pytest.raises(MeasureError):
        agreement.mean_count(logic_waves(tmp_path / "w.txt", 13, 8, clocks=80), 1.8)


def test_missing_test_output_fails(tmp_path):
    path = tmp_path / "w.txt"
    time = np.arange(100) * 1e-9
    write_wrdata(path, time, clk_logic=np.zeros(100), test_p0=np.zeros(100))
    with pytest.raises(MeasureError):
        agreement.mean_count(path, 1.8)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        agreement.mean_count(CASES / "garbled_wrdata.txt", 1.8)


def test_worst_error_either_order():
    assert agreement.worst_error([10, -30], [0, 0], 1000) == pytest.approx(3.0)
    assert agreement.worst_error([-30, 10], [0, 0], 1000) == pytest.approx(3.0)
    assert agreement.worst_error([100, 200], [90, 250], 2000) == pytest.approx(2.5)


def test_worst_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        agreement.worst_error([1, 2], [1], 100)
    with pytest.raises(MeasureError):
        agreement.worst_error([1, 2], [1, 2], 0)
    with pytest.raises(MeasureError):
        agreement.worst_error([1, float("nan")], [1, 2], 100)


def test_deck_sets_input_and_length():
    text = agreement.deck(-0.18, "/h/header.spice", "/h/cells.spice")
    assert ".param vin = -0.18" in text
    assert f".tran 100p {agreement.STOP}" in text
    assert ".include common/harness.spice" not in text
    assert ".subckt heltock_core" in text
    assert "$ROOT" not in text


def test_tags_keep_the_sign():
    assert agreement.tag(-0.36) == "m036"
    assert agreement.tag(0.18) == "p018"
    assert agreement.tag(0.0) == "p000"
