import numpy as np
import pytest

from heltock import transfer


def test_unity_at_dc_and_notch_at_word_rate():
    assert transfer.comb(0.0, 2) == pytest.approx(1.0)
    assert transfer.comb(transfer.WORD_RATE, 3) == pytest.approx(0.0, abs=1e-12)


def test_droop_at_band_edge_by_closed_form():
    single = 1 / (50 * np.sin(np.pi / 100))
    assert transfer.db(transfer.comb(1e6, 2)) == pytest.approx(20 * np.log10(single ** 2), abs=1e-6)
    assert transfer.db(transfer.comb(1e6, 3)) == pytest.approx(-11.76, abs=0.01)
    assert transfer.db(transfer.comb(1e6, 2)) == pytest.approx(-7.84, abs=0.01)


def test_image_folds_about_word_rate():
    assert transfer.image(0.3e6) == pytest.approx(1.7e6)
    assert transfer.db(transfer.comb(1.7e6, 2)) == pytest.approx(-30.8, abs=0.1)


def test_table_orders_by_mode():
    rows = transfer.table()
    open_loop = [row for row in rows if "sinc²" in row[0]]
    closed_loop = [row for row in rows if "sinc³" in row[0]]
    assert len(open_loop) == len(closed_loop) == len(transfer.POINTS)
    for first, second in zip(open_loop, closed_loop):
        assert second[2] < first[2] < 0


def test_bad_order_fails():
    with pytest.raises(ValueError):
        transfer.comb(1e6, 0)
