# ======================================================================
# test_views.py   Touchstone files and model cards read back
# ======================================================================

import itertools
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from meas import Refusal
from meas.rawfile import read_vectors
from meas.views import check_example, renamed_card, touchstone_comments, write_card, write_touchstone
from support import CASES, ROOT

PORTS = 4
S_NAMES = [f"s_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]


@pytest.fixture(scope="module")
def ports_run(simulate, tmp_path_factory):
    folder = simulate(tmp_path_factory.mktemp("views_ports"), "views_ports.sp")
    assert (folder / "sp.raw").is_file(), (folder / "run.log").read_text()
    return folder


def raw_matrix(path):
    sweep = read_vectors(path, "frequency", S_NAMES, complex_data=True)
    matrix = np.empty((len(sweep["frequency"]), PORTS, PORTS), dtype=complex)
    for row, column in itertools.product(range(PORTS), repeat=2):
        matrix[:, row, column] = sweep[f"s_{row + 1}_{column + 1}"]
    return sweep["frequency"], matrix


def exchanged(matrix, first, second):
    order = list(range(PORTS))
    order[first], order[second] = second, first
    return matrix[:, order][:, :, order]


# ----------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------

def test_touchstone_reads_back(ports_run, tmp_path):
    path = write_touchstone(ports_run / "sp.raw", tmp_path / "ports.s4p", ["case"])
    network = skrf.Network(str(path))
    frequency, matrix = raw_matrix(ports_run / "sp.raw")

    assert path.name == "ports.s4p"
    assert network.nports == PORTS
    np.testing.assert_allclose(network.f, frequency, rtol=1e-12)
    np.testing.assert_allclose(network.z0, 50.0)
    assert np.max(abs(network.s - matrix)) < 1e-6


@pytest.mark.parametrize("first, second", list(itertools.combinations(range(PORTS), 2)))
def test_exchanged_ports_are_caught(ports_run, tmp_path, first, second):
    path = write_touchstone(ports_run / "sp.raw", tmp_path / "ports.s4p", ["case"])
    network = skrf.Network(str(path))
    _, matrix = raw_matrix(ports_run / "sp.raw")
    assert np.max(abs(exchanged(network.s, first, second) - matrix)) > 1e-2


def test_header_names_corner_commit_and_core(ports_run, tmp_path):
    path = write_touchstone(ports_run / "sp.raw", tmp_path / "ports.s4p",
                            touchstone_comments("slow_hot", "0123abc"))
    header = [line for line in path.read_text().splitlines() if line.startswith("!")]
    text = "\n".join(header)
    assert "Corner slow_hot: process ss, vdd 2.375 V, 85 C" in text
    assert "Commit 0123abc" in text
    assert "extracted core" in text
    assert "1 inp, 2 inn, 3 outp, 4 outn" in text


def test_unknown_corner_refused():
    with pytest.raises(Refusal, match="corner"):
        touchstone_comments("typical", "0123abc")


def test_missing_raw_refused(tmp_path):
    with pytest.raises(Refusal, match="missing"):
        write_touchstone(tmp_path / "sp.raw", tmp_path / "ports.s4p", ["case"])
    assert not (tmp_path / "ports.s4p").exists()


def test_truncated_raw_refused(ports_run, tmp_path):
    content = (ports_run / "sp.raw").read_bytes()
    (tmp_path / "sp.raw").write_bytes(content[:-1000])
    with pytest.raises(Refusal, match="sp.raw"):
        write_touchstone(tmp_path / "sp.raw", tmp_path / "ports.s4p", ["case"])
    assert not (tmp_path / "ports.s4p").exists()


# ----------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------

def card_case(tmp_path, old=None, new=None):
    text = (CASES / "views_lna.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "lna.spice").write_text(text)
    return tmp_path / "lna.spice"


def test_card_renamed(tmp_path):
    card = renamed_card(card_case(tmp_path), "snola_lna_tt")
    assert card.startswith(".model snola_lna_tt snola_lna gm1=0.05 isat1=0.06 ")
    assert card.endswith(" in2=1e-10")


def test_card_file_names_corner(tmp_path):
    output = write_card(card_case(tmp_path), tmp_path / "snola_lna_fast_cold.spice", "fast_cold", "0123abc")
    text = output.read_text()
    assert "process ff, vdd 2.625 V, -40 C" in text
    assert "commit 0123abc" in text
    assert text.splitlines()[-1].startswith(".model snola_lna_fast_cold snola_lna ")


@pytest.mark.parametrize("old, new, reason", [
    ("gm1=0.05", "gm1=0.o5", "numeric"),
    ("gm1=0.05", "gm1=nan", "finite"),
    ("gm1=0.05", "gm3=0.05", "parameters"),
    (" in2=1e-10", "", "parameters"),
    ("in2=1e-10", "in2=1e-10 in2=2e-10", "parameters"),
    ("snola_fit snola_lna", "snola_fit snola_amp", "expected"),
    ("snola_fit snola_lna", "snola_lna", "expected"),
    ("in2=1e-10\n", "in2=1e-10\n+ rin=100\n", "card lines"),
])
def test_garbled_card_refused(tmp_path, old, new, reason):
    with pytest.raises(Refusal, match=reason):
        renamed_card(card_case(tmp_path, old, new), "snola_lna_tt")


def test_missing_card_refused(tmp_path):
    with pytest.raises(Refusal, match="missing"):
        renamed_card(tmp_path / "lna.spice", "snola_lna_tt")


# ----------------------------------------------------------------------
# Example deck
# ----------------------------------------------------------------------

BENCH_LOG = "gm1_ms = 50.8\ns21_140_db = 15.769\namp_s21_140_db = 15.8016\n"


def example_logs(tmp_path, example_text, bench_text=BENCH_LOG):
    (tmp_path / "example.log").write_text(example_text)
    (tmp_path / "command.log").write_text(bench_text)
    return tmp_path / "example.log", tmp_path / "command.log"


def test_example_agrees_with_bench(tmp_path):
    example = "No. of Data Rows : 101\ns21_140_db          =  1.576905e+01\n"
    assert check_example(*example_logs(tmp_path, example)) == pytest.approx(15.76905)


@pytest.mark.parametrize("example, bench", [
    ("s21_140_db = 15.80\n", BENCH_LOG),
    ("s21_140_db = 15.769\n", "s21_140_db = 15.80\namp_s21_140_db = 15.769\n"),
    ("s21_140_db = -15.769\n", BENCH_LOG),
], ids=["example high", "bench high", "sign"])
def test_example_off_the_bench_refused(tmp_path, example, bench):
    with pytest.raises(Refusal, match="model bench"):
        check_example(*example_logs(tmp_path, example, bench))


@pytest.mark.parametrize("example, bench, reason", [
    ("Error: no such model\n", BENCH_LOG, "no line"),
    ("s21_140_db = failed\n", BENCH_LOG, "does not parse"),
    ("s21_140_db = 15.769\n", "amp_s21_140_db = 15.769\n", "no line"),
])
def test_example_without_gain_refused(tmp_path, example, bench, reason):
    with pytest.raises(Refusal, match=reason):
        check_example(*example_logs(tmp_path, example, bench))


def test_example_log_missing_refused(tmp_path):
    example, bench = example_logs(tmp_path, "s21_140_db = 15.769\n")
    example.unlink()
    with pytest.raises(Refusal, match="missing"):
        check_example(example, bench)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

EXTRACTED_CELLS = "* The cells of bench sp\n* snola_core, extracted by Magic\n.subckt snola_core inp\n"
SCHEMATIC_CELLS = "* The cells of bench sp\n* snola_core\n.subckt snola_core inp\n"


def fake_run(folder, ports_run, corners):
    for corner in corners:
        sp = folder / "spec" / "sp" / corner
        model = folder / "spec" / "model" / corner
        sp.mkdir(parents=True)
        model.mkdir(parents=True)
        shutil.copy(ports_run / "sp.raw", sp / "sp.raw")
        shutil.copy(ports_run / "run.log", sp / "run.log")
        shutil.copy(CASES / "views_lna.spice", model / "lna.spice")
        (sp / "cells.spice").write_text(EXTRACTED_CELLS)
        (model / "cells.spice").write_text(EXTRACTED_CELLS)
    return folder


def views(run, out, *corners):
    return subprocess.run([sys.executable, "-m", "meas.views", "write", str(run), str(out), "0123abc", *corners],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, check=False)


def test_command_writes_every_corner(ports_run, tmp_path):
    run = fake_run(tmp_path / "run", ports_run, ["tt", "slow_cold"])
    result = views(run, tmp_path / "out", "tt", "slow_cold")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == [
        "snola_lna_slow_cold.spice", "snola_lna_tt.spice", "snola_slow_cold.s4p", "snola_tt.s4p"]


def test_command_without_a_card_fails(ports_run, tmp_path):
    run = fake_run(tmp_path / "run", ports_run, ["tt", "slow_cold"])
    (run / "spec" / "model" / "slow_cold" / "lna.spice").unlink()
    result = views(run, tmp_path / "out", "tt", "slow_cold")
    assert result.returncode != 0
    assert "lna.spice: missing" in result.stderr


@pytest.mark.parametrize("bench", ["sp", "model"])
def test_command_on_schematic_core_fails(ports_run, tmp_path, bench):
    run = fake_run(tmp_path / "run", ports_run, ["tt"])
    (run / "spec" / bench / "tt" / "cells.spice").write_text(SCHEMATIC_CELLS)
    result = views(run, tmp_path / "out", "tt")
    assert result.returncode != 0
    assert "not the extracted core" in result.stderr


def test_command_on_collapsed_bias_fails(ports_run, tmp_path):
    run = fake_run(tmp_path / "run", ports_run, ["tt"])
    (run / "spec" / "sp" / "tt" / "run.log").write_text("istage1_ma = 0.01\nistage2_ma = 6.0\n")
    result = views(run, tmp_path / "out", "tt")
    assert result.returncode != 0
    assert "collapsed" in result.stderr


def test_command_without_run_folder_fails(tmp_path):
    result = views(tmp_path / "absent", tmp_path, "tt")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
