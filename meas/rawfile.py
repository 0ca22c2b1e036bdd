# ======================================================================
# rawfile.py   Checked reading of ngspice raw files
# ======================================================================

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

from meas import Refusal

logging.getLogger("spicelib").setLevel(logging.ERROR)

BINARY_MARK = b"Binary:\n"


def open_raw(path):
    path = Path(path)
    if not path.is_file():
        raise Refusal(f"{path}: missing")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise Refusal(f"{path}: unreadable ({type(error).__name__}: {error})") from error
    if len(raw.plots) != 1:
        raise Refusal(f"{path}: holds {len(raw.plots)} plots, expected one")
    return raw


def header_count(raw, path, key):
    text = raw.get_raw_property(key)
    try:
        count = int(text)
    except (TypeError, ValueError) as error:
        raise Refusal(f"{path}: header '{key}' is '{text}'") from error
    if count < 1:
        raise Refusal(f"{path}: header '{key}' is {count}")
    return count


def check_size(raw, path, points, variables):
    # ngspice writes every binary value as a double, two for complex data,
    # so the header fixes the file length. This catches trailing bytes,
    # which spicelib skips.
    if raw.raw_type != "binary:":
        return
    content = path.read_bytes()
    start = content.find(BINARY_MARK)
    if start < 0:
        raise Refusal(f"{path}: no binary section")
    width = 16 if "complex" in raw.get_raw_property("Flags").lower() else 8
    expected = start + len(BINARY_MARK) + points * variables * width
    if len(content) != expected:
        raise Refusal(f"{path}: {len(content)} bytes, header needs {expected}")


def open_checked(path):
    """Raw file, point count and vector names, with the header and the
    file length checked against each other."""
    path = Path(path)
    raw = open_raw(path)
    points = header_count(raw, path, "No. Points")
    variables = header_count(raw, path, "No. Variables")
    names = list(raw.get_trace_names())
    if len(names) != variables:
        raise Refusal(f"{path}: {len(names)} variables, header says {variables}")
    check_size(raw, path, points, variables)
    return raw, points, names


def find_name(names, wanted, path):
    # ngspice writes a voltage vector made with let as v(name), a current
    # one as i(name)
    forms = {wanted.lower(), f"v({wanted.lower()})", f"i({wanted.lower()})"}
    matches = [name for name in names if name.lower() in forms]
    if len(matches) != 1:
        raise Refusal(f"{path}: vector '{wanted}' found {len(matches)} times in {names}")
    return matches[0]


def check_data(data, points, path, name):
    if len(data) != points:
        raise Refusal(f"{path}: '{name}' has {len(data)} points, header says {points}")
    if not np.all(np.isfinite(data)):
        raise Refusal(f"{path}: '{name}' holds values that are not finite")
    return data


def check_axis(axis, path):
    if np.iscomplexobj(axis):
        if np.any(axis.imag != 0):
            raise Refusal(f"{path}: axis is complex")
        axis = axis.real
    if not np.all(np.diff(axis) > 0):
        raise Refusal(f"{path}: axis does not rise strictly")
    return axis


def read_vectors(path, axis_name, names, complex_data=False, types=None):
    """Axis and named vectors of the one plot in an ngspice raw file.

    types maps a vector name to the type the raw header must declare.
    """
    path = Path(path)
    raw, points, stored = open_checked(path)
    if stored[0].lower() != axis_name:
        raise Refusal(f"{path}: axis is '{stored[0]}', expected '{axis_name}'")

    flags = raw.get_raw_property("Flags").lower()
    if ("complex" in flags) != complex_data:
        raise Refusal(f"{path}: flags '{flags}', expected {'complex' if complex_data else 'real'} data")

    vectors = {}
    try:
        axis = np.asarray(raw.get_axis())
        for wanted in names:
            trace = raw.get_trace(find_name(stored, wanted, path))
            if types and wanted in types and trace.whattype != types[wanted]:
                raise Refusal(f"{path}: '{wanted}' is of type '{trace.whattype}', expected '{types[wanted]}'")
            vectors[wanted] = np.asarray(trace.get_wave(0))
    except Refusal:
        raise
    except Exception as error:
        raise Refusal(f"{path}: unreadable ({type(error).__name__}: {error})") from error

    axis = check_axis(check_data(axis, points, path, stored[0]), path)
    vectors = {name: check_data(data, points, path, name) for name, data in vectors.items()}
    vectors[axis_name] = axis
    return vectors
