# ======================================================================
# test_decoupling.py   RF model and legal size of every core plate
# ======================================================================

import math
import re

import numpy as np
import pytest

from meas.rawfile import read_vectors
from support import KIT, ROOT

CORE = ROOT / "netlist" / "snola_core.spice"
DECAP = ROOT / "netlist" / "snola_decap.spice"
OMEGA = 2 * math.pi * 140e9
MIM_F_PER_UM2 = 1.5e-15
LARGEST_PLATE_UM = 75.0
LARGEST_FEED_UM = 30.0
FEED_INSET_UM = 1.2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def plates(text, cell="snola_core"):
    """Every MIM of one subcircuit as (name, model, nodes, parameters in um)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    body = False
    seen = False
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            body = words[1] == cell
            seen = seen or body
        elif words[0].lower() == ".ends":
            body = False
        elif body and words[0][0].lower() == "c":
            found.append((words[0], "capacitor element", words[1:3], {"w": 0.0, "l": 0.0}))
        elif body and any(word.startswith("cap_") for word in words):
            model = next(word for word in words if word.startswith("cap_"))
            ports = {"cap_cmim": 2, "cap_rfcmim": 3}.get(model)
            if ports is None or words.index(model) != ports + 1:
                raise ValueError(f"unread capacitor line: {line}")
            values = dict(word.split("=", 1) for word in words[ports + 2:])
            if "w" not in values or "l" not in values:
                raise ValueError(f"capacitor without w and l: {line}")
            sizes = {key: number(value) / 1e-6 for key, value in values.items()}
            found.append((words[0], model, words[1:ports + 1], sizes))
    if not seen:
        raise ValueError(f"subcircuit {cell} not found")
    return found


def plate_faults(text, cell="snola_core"):
    faults = []
    for name, model, nodes, sizes in plates(text, cell):
        if "gnd" in nodes[:2] and model != "cap_rfcmim":
            faults.append(f"{name}: decoupling plate is {model}")
        if max(sizes["w"], sizes["l"]) > LARGEST_PLATE_UM:
            faults.append(f"{name}: {sizes['w']:g} x {sizes['l']:g} um is above the largest MIM")
        if model == "cap_rfcmim":
            largest_feed = min(LARGEST_FEED_UM, sizes["w"] - FEED_INSET_UM)
            if not 1.0 <= sizes.get("wfeed", 0.0) <= largest_feed + 1e-9:
                faults.append(f"{name}: wfeed outside 1 to {largest_feed:g} um")
    return faults


# ----------------------------------------------------------------------
# Core and top-level plates
# ----------------------------------------------------------------------

@pytest.mark.parametrize("path, cell, rails", [
    (CORE, "snola_core", {"cb1", "cb2", "v1", "v2"}),
    (DECAP, "snola_decap", {"cb1s", "cb2s", "bb1s", "bb3s", "vcc", "vd"}),
], ids=["core", "decap"])
def test_plates_are_rf_and_legal(path, cell, rails):
    text = path.read_text()
    decoupling = [plate for plate in plates(text, cell) if "gnd" in plate[2][:2]]
    assert rails <= {plate[2][0] for plate in decoupling}
    assert plate_faults(text, cell) == []


@pytest.mark.parametrize("old, new, fault", [
    ("xcvrfa vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u",
     "xcvrfa vcc   gnd   cap_cmim w=12u l=12u", "xcvrfa: decoupling plate is cap_cmim"),
    ("xcvda  vd    gnd   gnd   cap_rfcmim w=57.7u l=57.7u",
     "xcvda  vd    gnd   gnd   cap_rfcmim w=81.6u l=81.6u", "xcvda: 81.6 x 81.6 um"),
    ("xcvrfb vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u",
     "xcvrfb vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=11u", "wfeed outside 1 to 10.8 um"),
    ("xcvrfd vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u",
     "cvrfd  vcc   gnd   0.22p", "cvrfd: decoupling plate is capacitor element"),
], ids=["ideal_plate", "oversize_plate", "wide_feed", "spice_capacitor"])
def test_fault_is_reported(old, new, fault):
    text = DECAP.read_text()
    assert old in text
    faults = plate_faults(text.replace(old, new, 1), "snola_decap")
    assert len(faults) == 1 and fault in faults[0], faults


@pytest.mark.parametrize("old, new", [
    ("cap_rfcmim w=12u l=12u wfeed=10.8u", "cap_rfcmim l=12u wfeed=10.8u"),
    ("cap_rfcmim w=12u l=12u wfeed=10.8u", "cap_rfcmim w=12q l=12u wfeed=10.8u"),
    ("xccb1a cb1   gnd   gnd   cap_rfcmim", "xccb1a cb1   gnd   cap_rfcmim"),
    (".subckt snola_core", ".subckt snola_kern"),
], ids=["no_width", "bad_unit", "missing_port", "no_cell"])
def test_garbled_netlist_is_refused(old, new):
    text = CORE.read_text()
    assert old in text
    with pytest.raises(ValueError):
        plate_faults(text.replace(old, new, 1))


# ----------------------------------------------------------------------
# Plate impedance at 140 GHz
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def plate_z(simulate, pdk_root, tmp_path_factory):
    spiceinit = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    folder = simulate(tmp_path_factory.mktemp("plate_z"), "plate_z.sp", extra=[spiceinit],
                      environment={"PDK_ROOT": str(pdk_root), "PDK": KIT})
    names = ["z_plain", "z_ideal", "z_array", "z_small"]
    sweep = read_vectors(folder / "plate.raw", "frequency", names, complex_data=True)
    at_carrier = int(np.argmin(abs(sweep["frequency"] - 140e9)))
    assert sweep["frequency"][at_carrier] == pytest.approx(140e9)
    return {name: sweep[name][at_carrier] for name in names}


@pytest.mark.parametrize("ideal, side_um", [("z_ideal", 38.24), ("z_small", 12.0)])
def test_ideal_plate_is_its_capacitance(plate_z, ideal, side_um):
    capacitance = -1 / (OMEGA * plate_z[ideal].imag)
    assert capacitance == pytest.approx(MIM_F_PER_UM2 * side_um ** 2, rel=0.03)


@pytest.mark.parametrize("rf, ideal, low, high", [
    ("z_plain", "z_ideal", 20e-12, 32e-12),
    ("z_array", "z_small", 6e-12, 10e-12),
], ids=["plain_38um", "array_12um"])
def test_rf_plate_adds_inductance(plate_z, rf, ideal, low, high):
    assert plate_z[rf].imag > 0 > plate_z[ideal].imag
    inductance = (plate_z[rf].imag - plate_z[ideal].imag) / OMEGA
    assert low < inductance < high
