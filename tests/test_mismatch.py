# ----------------------------------------------------------------------------
# test_mismatch.py    Mismatch spread and yield from sample folders
# ----------------------------------------------------------------------------
import math

import pytest

from brand import mismatch


def make_samples(tmp_path, corner, values, figure="s21_min_db", log="post.log"):
    for number, value in enumerate(values, 1):
        folder = tmp_path / f"{corner}_sample_{number}"
        folder.mkdir()
        (folder / log).write_text(f"other_db = 1.0\n{figure} = {value}\n")
    return tmp_path


# Known answers
def test_mean_sigma_and_yield(tmp_path):
    make_samples(tmp_path, "tt", [7.0, 9.0, 11.0])
    values = mismatch.load(tmp_path, "tt", "s21_min_db", 3)
    result = mismatch.summary(values, low=8)
    assert result["mean"] == pytest.approx(9.0)
    assert result["sigma"] == pytest.approx(2.0)
    assert result["mean_less_3sigma"] == pytest.approx(3.0)
    assert result["meeting_pct"] == pytest.approx(200 / 3)


def test_least_and_greatest_in_either_order():
    for values in ([8.5, 9.5, 8.0], [8.0, 9.5, 8.5]):
        result = mismatch.summary(values, low=8)
        assert result["least"] == 8.0 and result["greatest"] == 9.5


def test_upper_limit_counts_the_other_side():
    result = mismatch.summary([6.0, 7.5, 6.5, 7.0], high=7)
    assert result["meeting_pct"] == pytest.approx(75.0)


def test_sigma_doubles_with_the_spread():
    narrow = mismatch.summary([9.0, 10.0, 11.0], low=8)["sigma"]
    wide = mismatch.summary([8.0, 10.0, 12.0], low=8)["sigma"]
    assert wide == pytest.approx(2 * narrow)


def test_other_corners_are_not_counted(tmp_path):
    make_samples(tmp_path, "tt", [9.0, 9.2])
    make_samples(tmp_path, "slow_hot", [7.0, 7.2])
    assert mismatch.load(tmp_path, "tt", "s21_min_db", 2) == [9.0, 9.2]


def test_run_log_is_read(tmp_path):
    make_samples(tmp_path, "tt", [6.5, 6.7], figure="nf_26g_db", log="run.log")
    assert mismatch.load(tmp_path, "tt", "nf_26g_db", 2) == [6.5, 6.7]


# Missing or garbled input
def test_missing_sample_fails(tmp_path):
    make_samples(tmp_path, "tt", [9.0, 9.1, 9.2])
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(mismatch.MismatchError, match="no line"):
        mismatch.load(tmp_path, "tt", "s21_min_db", 3)


def test_too_few_samples_fail(tmp_path):
    make_samples(tmp_path, "tt", [9.0, 9.1])
    with pytest.raises(mismatch.MismatchError, match="2 samples"):
        mismatch.load(tmp_path, "tt", "s21_min_db", 3)


def test_garbled_value_fails(tmp_path):
    make_samples(tmp_path, "tt", [9.0, "nine"])
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.load(tmp_path, "tt", "s21_min_db", 2)


def test_nan_fails(tmp_path):
    make_samples(tmp_path, "tt", [9.0, math.nan])
    with pytest.raises(mismatch.MismatchError, match="not finite"):
        mismatch.load(tmp_path, "tt", "s21_min_db", 2)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="does not exist"):
        mismatch.load(tmp_path / "none", "tt", "s21_min_db", 2)


def test_command_line_needs_a_limit(tmp_path):
    make_samples(tmp_path, "tt", [9.0, 9.1])
    assert mismatch.main([str(tmp_path), "tt", "s21_min_db", "2", "8"]) == 1
    assert mismatch.main([str(tmp_path), "tt", "s21_min_db", "2", "min=8"]) == 0
