# ======================================================================
# test_guard.py   Stage-current guard on the simulator log
# ======================================================================

import shutil

import pytest

from meas import Refusal
from meas.guard import check_log
from support import assert_refused

SOUND = "istage1_ma = 5.02\nistage2_ma = 6.10\n"


def guard(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return check_log(tmp_path)


@pytest.mark.parametrize("text", [
    SOUND,
    "istage1_ma = 2.5\nistage2_ma = 3.0\n",
    "  istage1_ma          =  5.000000e+00\n  istage2_ma          =  6.000000e+00\n",
    "Note: start\nISTAGE1_MA = 5\nistage2_ma = 6\nistage1_ma = 4.9\n",
], ids=["nominal", "at half nominal", "ngspice measure layout", "repeated lines"])
def test_sound_currents_pass(tmp_path, text):
    guard(tmp_path, text)


@pytest.mark.parametrize("text, reason", [
    ("istage2_ma = 6.1\n", "no line 'istage1_ma"),
    ("istage1_ma = 5.0\n", "no line 'istage2_ma"),
    ("istage1_ma = five\nistage2_ma = 6.1\n", "does not parse"),
    ("istage1_ma = \nistage2_ma = 6.1\n", "does not parse"),
    ("istage1_ma = 5.0\nistage2_ma = nan\n", "not finite"),
    ("istage1_ma = 2.499\nistage2_ma = 6.1\n", "below 2.5"),
    ("istage1_ma = 5.0\nistage2_ma = 2.999\n", "below 3.0"),
    ("istage1_ma = -5.0\nistage2_ma = 6.1\n", "below 2.5"),
    ("istage1_ma = 5.0\nistage2_ma = 6.1\nistage1_ma = 0\n", "below 2.5"),
    ("istage1_ma_p = 5.0\nistage2_ma = 6.1\n", "no line 'istage1_ma"),
], ids=["stage 1 missing", "stage 2 missing", "word", "empty", "nan",
        "stage 1 under half", "stage 2 under half", "negative", "one run collapsed", "other name"])
def test_unsound_currents_refused(tmp_path, text, reason):
    with pytest.raises(Refusal, match=reason):
        guard(tmp_path, text)


def test_missing_log_refused(tmp_path):
    with pytest.raises(Refusal, match="run.log"):
        check_log(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("istage1_ma = 5.0", ""),
    ("istage2_ma = 6.0", "istage2_ma = 6.O"),
    ("istage2_ma = 6.0", "istage2_ma = 2.99"),
], ids=["missing", "garbled", "under half"])
def test_module_prints_nothing_on_a_bad_log(pad_run, reduce, tmp_path, old, new):
    shutil.copy(pad_run / "sp.raw", tmp_path / "sp.raw")
    log = (pad_run / "run.log").read_text()
    assert old in log
    (tmp_path / "run.log").write_text(log.replace(old, new))
    assert_refused(reduce("sp", tmp_path), "refused")
