# ======================================================================
# test_rawfile.py   Truncated, garbled and missing raw files
# ======================================================================

import shutil

import numpy as np
import pytest

from meas import Refusal
from meas.rawfile import read_vectors
from support import assert_refused

S_NAMES = ["s_1_1", "s_2_1", "s_4_3"]


def read_sp(path):
    return read_vectors(path, "frequency", S_NAMES, complex_data=True)


def damaged_copy(source, target, damage):
    content = source.read_bytes()
    target.write_bytes(damage(content))
    return target


def binary_start(content):
    return content.index(b"Binary:\n") + len(b"Binary:\n")


# ----------------------------------------------------------------------
# Sound files
# ----------------------------------------------------------------------

def test_binary_and_ascii_agree(pad_run, pad_ascii_run):
    assert b"Binary:" in (pad_run / "sp.raw").read_bytes()
    assert b"Values:" in (pad_ascii_run / "sp.raw").read_bytes()
    binary = read_sp(pad_run / "sp.raw")
    text = read_sp(pad_ascii_run / "sp.raw")
    assert len(binary["frequency"]) == 300
    for name in ["frequency", *S_NAMES]:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-9)


def test_names_match_without_case(pad_run):
    vectors = read_vectors(pad_run / "sp.raw", "frequency", ["S_2_1"], complex_data=True)
    assert len(vectors["S_2_1"]) == 300


def test_voltage_vector_found_under_its_written_name(func_run):
    assert b"v(vout)" in (func_run / "func.raw").read_bytes()
    vectors = read_vectors(func_run / "func.raw", "time", ["vout"])
    assert np.all(np.isreal(vectors["vout"]))


# ----------------------------------------------------------------------
# Damaged files
# ----------------------------------------------------------------------

BINARY_DAMAGE = {
    "cut in data":        lambda content: content[:-1000],
    "cut by one byte":    lambda content: content[:-1],
    "cut in header":      lambda content: content[:200],
    "empty":              lambda content: b"",
    "extra bytes":        lambda content: content + bytes(16),
    "points garbled":     lambda content: content.replace(b"No. Points: 300", b"No. Points: 3O0"),
    "points too many":    lambda content: content.replace(b"No. Points: 300", b"No. Points: 301"),
    "variables too many": lambda content: content.replace(b"No. Variables: 61", b"No. Variables: 62"),
    "data not a number":  lambda content: content[:binary_start(content) + 64] + b"\xff" * 64
                                          + content[binary_start(content) + 128:],
    "not a raw file":     lambda content: b"\x13\x37garbage\n" * 200,
}

ASCII_DAMAGE = {
    "cut in data":        lambda content: content[:-3000],
    "value garbled":      lambda content: content.replace(b"\t1.000000000000000e+09,", b"\t1.00000x000000000e+09,", 1),
    "points too many":    lambda content: content.replace(b"No. Points: 300", b"No. Points: 301"),
}


@pytest.mark.parametrize("damage", BINARY_DAMAGE.values(), ids=BINARY_DAMAGE.keys())
def test_damaged_binary_refused(pad_run, tmp_path, damage):
    path = damaged_copy(pad_run / "sp.raw", tmp_path / "sp.raw", damage)
    assert path.read_bytes() != (pad_run / "sp.raw").read_bytes()
    with pytest.raises(Refusal):
        read_sp(path)


@pytest.mark.parametrize("damage", ASCII_DAMAGE.values(), ids=ASCII_DAMAGE.keys())
def test_damaged_ascii_refused(pad_ascii_run, tmp_path, damage):
    path = damaged_copy(pad_ascii_run / "sp.raw", tmp_path / "sp.raw", damage)
    assert path.read_bytes() != (pad_ascii_run / "sp.raw").read_bytes()
    with pytest.raises(Refusal):
        read_sp(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(Refusal, match="missing"):
        read_sp(tmp_path / "sp.raw")


def test_missing_vector_refused(pad_run):
    with pytest.raises(Refusal, match="s_5_1"):
        read_vectors(pad_run / "sp.raw", "frequency", ["s_5_1"], complex_data=True)


def test_wrong_axis_refused(pad_run):
    with pytest.raises(Refusal, match="axis"):
        read_vectors(pad_run / "sp.raw", "time", ["s_1_1"], complex_data=True)


def test_real_data_where_complex_expected_refused(func_run):
    with pytest.raises(Refusal, match="complex"):
        read_vectors(func_run / "func.raw", "time", ["vout"], complex_data=True)


# ----------------------------------------------------------------------
# Modules
# ----------------------------------------------------------------------

@pytest.mark.parametrize("module", ["sp", "noise", "p1db", "func"])
def test_module_without_its_raw_file_refused(func_run, reduce, tmp_path, module):
    shutil.copy(func_run / "run.log", tmp_path / "run.log")
    if module == "p1db":
        with open(tmp_path / "run.log", "a") as log:
            log.write("pin_dbm_0 = -40\npin_dbm_1 = -20\n")
    assert_refused(reduce(module, tmp_path), "missing" if module != "p1db" else "raw files")


def test_module_with_cut_file_refused(pad_run, reduce, tmp_path):
    shutil.copy(pad_run / "run.log", tmp_path / "run.log")
    damaged_copy(pad_run / "sp.raw", tmp_path / "sp.raw", BINARY_DAMAGE["cut in data"])
    assert_refused(reduce("sp", tmp_path), "sp.raw")


def test_module_without_run_folder_refused(reduce, tmp_path):
    assert_refused(reduce("sp", tmp_path / "absent"), "no such run folder")
