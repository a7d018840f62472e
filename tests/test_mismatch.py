import math
import shutil

import pytest
from conftest import CASES

from heltock import mismatch
from heltock.waves import MeasureError


def write_samples(folder, values, full=None):
    """post.log of each sample; full holds (dB, mV) at +0.36 V."""
    full = full or [(20.0, 9.0)] * len(values)
    for sample, ((db, mv), (fs_db, fs_mv)) in enumerate(zip(values, full), start=1):
        path = folder / f"tt_sample_{sample}"
        path.mkdir()
        (path / "post.log").write_text(
            f"rejection_db = {db}\ncommon_shift_mhz = 0.5\nmismatch_pct = 10\n"
            f"input_referred_mv = {mv}\nkdiff_mhz_per_v = 55\nrejection_fs_db = {fs_db}\n"
            f"input_referred_fs_mv = {fs_mv}\nshift_ratio_fs = 1.9\n")


@pytest.mark.parametrize("values", [[(40.0, 1.0), (33.0, 3.0), (36.0, 2.0)],
                                    [(36.0, 2.0), (33.0, 3.0), (40.0, 1.0)]])
def test_summary_known_answer(tmp_path, values):
    write_samples(tmp_path, values)
    text = mismatch.summarize(tmp_path, "tt", 3)
    assert "worst_rejection_db = 33.00" in text
    assert "mean_error_mv = 2.000" in text
    assert "sigma_error_mv = 1.000" in text
    assert f"rms_error_mv = {math.sqrt(14 / 3):.3f}" in text
    assert text.count("\n") == 1 + 3 + 6


@pytest.mark.parametrize("full", [[(30.0, 2.8), (17.9, 11.5), (24.0, 5.7)],
                                  [(24.0, 5.7), (30.0, 2.8), (17.9, 11.5)]])
def test_summary_full_scale(tmp_path, full):
    write_samples(tmp_path, [(40.0, 1.0)] * 3, full)
    text = mismatch.summarize(tmp_path, "tt", 3)
    assert "worst_rejection_fs_db = 17.90" in text
    assert f"rms_error_fs_mv = {math.sqrt((2.8 ** 2 + 11.5 ** 2 + 5.7 ** 2) / 3):.3f}" in text


def test_summary_post_log_without_full_scale_fails(tmp_path):
    for sample in (1, 2):
        path = tmp_path / f"tt_sample_{sample}"
        path.mkdir()
        (path / "post.log").write_text("rejection_db = 40\ninput_referred_mv = 1\n")
    with pytest.raises(MeasureError):
        mismatch.summarize(tmp_path, "tt", 2)


def test_summary_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [(40.0, 1.0), (33.0, 3.0)])
    with pytest.raises(MeasureError):
        mismatch.summarize(tmp_path, "tt", 3)


@pytest.mark.parametrize("case", ["garbled_psr_post.log", "failed_psr_post.log"])
def test_summary_bad_sample_fails(tmp_path, case):
    write_samples(tmp_path, [(40.0, 1.0), (33.0, 3.0)])
    shutil.copy(CASES / case, tmp_path / "tt_sample_2" / "post.log")
    with pytest.raises(MeasureError):
        mismatch.summarize(tmp_path, "tt", 2)


@pytest.mark.parametrize("count", ["twenty", "1", ""])
def test_summary_bad_count_fails(tmp_path, count):
    write_samples(tmp_path, [(40.0, 1.0), (33.0, 3.0)])
    assert mismatch.main([str(tmp_path), "tt", count, str(tmp_path / "out.txt")]) != 0
    assert not (tmp_path / "out.txt").exists()


def test_summary_written(tmp_path):
    write_samples(tmp_path, [(40.0, 1.0), (33.0, 3.0)])
    output = tmp_path / "summary" / "psr.txt"
    assert mismatch.main([str(tmp_path), "tt", "2", str(output)]) == 0
    assert "sigma_error_mv = 1.414" in output.read_text()
