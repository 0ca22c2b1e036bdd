# ======================================================================
# test_plots.py   Datasheet plots from a run of known networks
# ======================================================================

import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from support import ROOT

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
EXTRACTED_CELLS = "* The cells of bench\n* snola_core, extracted by Magic\n"


def load_script():
    spec = importlib.util.spec_from_file_location("plot_corners", ROOT / "doc" / "plot_corners.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def case_runs(simulate, tmp_path_factory):
    sp = simulate(tmp_path_factory.mktemp("plots_sp"), "views_ports.sp")
    noise = simulate(tmp_path_factory.mktemp("plots_noise"), "noise_pad.sp")
    assert (sp / "sp.raw").is_file(), (sp / "run.log").read_text()
    assert (noise / "noise.raw").is_file(), (noise / "run.log").read_text()
    return sp, noise


@pytest.fixture
def fake_run(case_runs, tmp_path):
    sp, noise = case_runs
    run = tmp_path / "run"
    for corner in CORNERS:
        for bench, source, names in [("sp", sp, ["sp.raw", "run.log"]),
                                     ("noise", noise, ["noise.raw", "ac.raw", "run.log"])]:
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            for name in names:
                shutil.copy(source / name, folder / name)
            (folder / "cells.spice").write_text(EXTRACTED_CELLS)
    return run


def plot(run, out):
    return subprocess.run([sys.executable, "doc/plot_corners.py", str(run), "case run", "--out", str(out)],
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True, timeout=300, check=False)


def test_noise_figure_of_pad_is_its_loss(fake_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    frequency, nf_db = load_script().noise_figure_db(fake_run, "tt")
    assert len(frequency) == 11
    np.testing.assert_allclose(nf_db, 6.0, atol=0.01)


def test_both_figures_drawn(fake_run, tmp_path):
    result = plot(fake_run, tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    for name in ["sparams.png", "nf.png"]:
        size = (tmp_path / "plots" / name).stat().st_size
        assert 10_000 < size < 120_000


@pytest.mark.parametrize("damage, reason", [
    (lambda run: (run / "spec/noise/slow_cold/ac.raw").write_bytes(
        (run / "spec/noise/slow_cold/ac.raw").read_bytes()[:-500]), "ac.raw"),
    (lambda run: (run / "spec/sp/fast_hot/sp.raw").unlink(), "sp.raw: missing"),
    (lambda run: shutil.rmtree(run / "spec/noise/fast_cold"), "fast_cold: missing"),
    (lambda run: (run / "spec/sp/tt/cells.spice").write_text("* snola_core\n"), "not the extracted core"),
    (lambda run: (run / "spec/noise/tt/run.log").write_text("istage1_ma = 5\nistage2_ma = 0.2\n"), "collapsed"),
], ids=["cut raw", "missing raw", "missing corner", "schematic core", "collapsed bias"])
def test_damaged_run_refused(fake_run, tmp_path, damage, reason):
    damage(fake_run)
    result = plot(fake_run, tmp_path / "plots")
    assert result.returncode != 0
    assert reason in result.stderr
    assert not (tmp_path / "plots").exists()


def test_missing_run_refused(tmp_path):
    result = plot(tmp_path / "absent", tmp_path / "plots")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
