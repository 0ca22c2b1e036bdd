# ======================================================================
# test_func.py   Transient gain of a known linear amplifier
# ======================================================================

import shutil

import pytest

from support import assert_refused


def test_linear_gain(func_run, reduce):
    result = reduce("func", func_run)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"gain_db": pytest.approx(20.0, abs=0.01)}


def test_missing_source_power_refused(func_run, reduce, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(func_run, folder)
    log = (folder / "run.log").read_text()
    assert "source_dbm = -40" in log
    (folder / "run.log").write_text(log.replace("source_dbm = -40", ""))
    assert_refused(reduce("func", folder), "source_dbm")


def test_garbled_source_power_refused(func_run, reduce, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(func_run, folder)
    log = (folder / "run.log").read_text()
    (folder / "run.log").write_text(log.replace("source_dbm = -40", "source_dbm = -4O"))
    assert_refused(reduce("func", folder), "does not parse")
