# ======================================================================
# model.py   Fit of the Verilog-A model and its figures
# ======================================================================
#
# model/snola_lna.va is two stages. Stage k drives its node with
#
#     i_k = isat_k * tanh(gm_k * v_k / isat_k)
#
# into a parallel R_k, L_k, C_k. Stage 1 is driven by the input port
# voltage and loads the internal node n1, stage 2 is driven by n1 and
# loads the output port, where the 100 ohm load sits beside R2.
#
# The amplifier's runs give three measured transfers: T1 from the
# incident wave to the stage-1 tank o1 (twice vo1 over the source EMF),
# T2 from o1 to the output, and their product, S21. Each stage's node
# is fitted to its own transfer, so the model's n1 carries the voltage
# of o1. The ports see only gm_k R_k, so one of the two is fixed by
# something else that is measured:
#   - stage 1: gm1 is the DC transconductance of the pair, I1 / (4 VT)
#     at the corner's temperature, for a pair whose differential output
#     current is half the difference of its collector currents;
#   - stage 2: R2 is the output resistance at 140 GHz, from S22.
# The compression currents come from the gain of each stage at two
# input powers, and the two noise currents from the noise factor over
# the band.

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, nnls

from meas import CARRIER_HZ, DIFFERENTIAL_OHM, Refusal
from meas.band import magnitude_db, value_at
from meas.fundamental import fit_carrier
from meas.guard import check_stages
from meas.noise import BOLTZMANN, REFERENCE_KELVIN, output_density, voltage_gain_squared
from meas.rawfile import read_vectors
from meas.runlog import value
from meas.sp import read_mixed_mode

ELECTRON = 1.602176634e-19
KELVIN_OFFSET = 273.15
OMEGA0 = 2 * math.pi * CARRIER_HZ

# The nodes are fitted over the band of the specification's gain rows
FIT_BAND_HZ = (125e9, 155e9)
FIT_POINTS_MIN = 5

# Drive of the amplifier's two transient runs and of the model's
# two-tone run, as output powers that the small-signal gain would give.
# The first run is 10 dB under the -2 to 3 dBm output compression points
# of the corners and the second lies at them, so each tanh is fitted to
# the compression near its 1 dB point. The two tones are -10 dBm each,
# about 20 dB under the output IP3.
DRIVE_A_DBM = -10.0
DRIVE_STEP_DB = 10.0
TWO_TONE_DBM = -10.0
TONES_HZ = (140e9, 141e9)

# A stage whose gain falls by less than this between the two powers, or
# rises, shows no compression that the runs can resolve. It is given the
# compression current that falls by just this much, the least that the
# runs allow, so the model never compresses later than the data say.
COMPRESSION_FLOOR_DB = 0.01

# Trapezoidal rule over one period of the tanh describing function
THETA_POINTS = 4096

# Two-tone record: the last nanoseconds, a whole number of beat periods
TWO_TONE_WINDOW_S = 2e-9
TWO_TONE_POINTS_PER_NS = 4096
TWO_TONE_STEPS_PER_CYCLE_MIN = 20

# Errors that void an ngspice run
# (ngspice warns of a singular matrix while it steps gmin to an operating
# point, and that is no error)
LOG_ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|"
                        r"no such vector|cannot open|simulation\(s\) aborted",
                        re.IGNORECASE | re.MULTILINE)

PARAMETERS = ["gm1", "isat1", "r1", "l1", "c1", "in1",
              "gm2", "isat2", "r2", "l2", "c2", "in2"]


# ----------------------------------------------------------------------
# Resonant nodes
# ----------------------------------------------------------------------
def resonator_fit(frequency, transfer, band=FIT_BAND_HZ):
    """Coefficients a, b, c of |T|^-2 = a^2 + (b u - c / u)^2, u = f / 140 GHz.

    A transconductance gm into a parallel R, L and C has
    1/T = (1/R + j(w C - 1/(w L))) / gm, so a = 1/(gm R),
    b = w0 C / gm and c = 1 / (w0 L gm). |T|^-2 is linear in 1, u^2 and
    u^-2, whose coefficients a^2 - 2bc, b^2 and c^2 give a, b and c.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < FIT_POINTS_MIN:
        raise Refusal(f"{np.count_nonzero(inside)} points from {band[0] / 1e9:g} to "
                      f"{band[1] / 1e9:g} GHz, the fit needs {FIT_POINTS_MIN}")
    u = frequency[inside] / CARRIER_HZ
    target = 1 / np.abs(transfer[inside]) ** 2
    if not np.all(np.isfinite(target)):
        raise Refusal("a transfer in the band is zero or not finite")
    basis = np.column_stack([np.ones_like(u), u ** 2, u ** -2])
    (constant, square, inverse), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if not (square > 0 and inverse > 0):
        raise Refusal(f"the transfer is no resonance in the band (u^2 term {square:.3g}, "
                      f"u^-2 term {inverse:.3g})")
    b, c = math.sqrt(square), math.sqrt(inverse)
    if not constant + 2 * b * c > 0:
        raise Refusal("the fitted resonance has no loss")
    return math.sqrt(constant + 2 * b * c), b, c


def node_response(frequency, gm, r, l, c):
    """gm times the impedance of a parallel R, L and C."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return gm / (1 / r + 1j * (omega * c - 1 / (omega * l)))


def stage1_node(frequency, transfer, gm1):
    """R1, L1 and C1 behind a known gm1."""
    a, b, c = resonator_fit(frequency, transfer)
    return {"r1": 1 / (a * gm1), "l1": 1 / (c * OMEGA0 * gm1), "c1": b * gm1 / OMEGA0}


def stage2_node(frequency, transfer, r2, load=DIFFERENTIAL_OHM):
    """gm2, L2 and C2 of an output node of known R2, with the load beside it."""
    a, b, c = resonator_fit(frequency, transfer)
    gm2 = (1 / r2 + 1 / load) / a
    return {"gm2": gm2, "l2": 1 / (c * OMEGA0 * gm2), "c2": b * gm2 / OMEGA0}


def output_resistance(frequency, s22, reference=DIFFERENTIAL_OHM):
    """Parallel resistance of the output port at the carrier."""
    real = np.interp(CARRIER_HZ, frequency, np.real(s22))
    imaginary = np.interp(CARRIER_HZ, frequency, np.imag(s22))
    reflection = complex(real, imaginary)
    conductance = (1 / (reference * (1 + reflection) / (1 - reflection))).real
    if not conductance > 0:
        raise Refusal(f"output conductance at 140 GHz is {conductance:.4g} S")
    return 1 / conductance


def pair_transconductance(current_a, celsius):
    """Differential transconductance of a bipolar pair carrying current_a."""
    thermal_volt = BOLTZMANN * (celsius + KELVIN_OFFSET) / ELECTRON
    if not current_a > 0:
        raise Refusal(f"stage current {current_a:.4g} A")
    return current_a / (4 * thermal_volt)


# ----------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------
def tanh_fundamental(drive):
    """Peak of the carrier of tanh(drive sin theta), per unit drive."""
    theta = np.linspace(0, 2 * np.pi, THETA_POINTS, endpoint=False)
    return 2 * np.mean(np.tanh(drive * np.sin(theta)) * np.sin(theta)) / drive


def compression_current(gm, drive_a, drive_b, ratio):
    """isat of isat tanh(gm v / isat) whose carrier gain at peak drive_b
    is ratio times that at drive_a."""
    if not 0 < drive_a < drive_b:
        raise Refusal(f"drives {drive_a:.4g} and {drive_b:.4g} V are not rising")
    if not (math.isfinite(ratio) and ratio > 0):
        raise Refusal(f"gain ratio {ratio}")
    ratio = min(ratio, 10 ** (-COMPRESSION_FLOOR_DB / 20))
    step = drive_b / drive_a

    def miss(x):
        return tanh_fundamental(step * x) / tanh_fundamental(x) - ratio

    low, high = 1e-3, 50.0
    if not miss(low) > 0 > miss(high):
        raise Refusal(f"gain ratio {20 * math.log10(ratio):.4g} dB is beyond a tanh")
    return gm * drive_a / brentq(miss, low, high, xtol=1e-12)


def one_db_drive(gm, isat):
    """Peak input at which isat tanh(gm v / isat) compresses by 1 dB."""
    target = 10 ** (-1 / 20)
    return brentq(lambda x: tanh_fundamental(x) - target, 1e-3, 10.0, xtol=1e-12) * isat / gm


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------
def noise_currents(frequency, excess_factor, stage1, stage2, r2, load=DIFFERENTIAL_OHM):
    """in1 and in2 (A/sqrt(Hz)) that give F - 1 over the band.

    With the noiseless 100 ohm source of the noise decks, the model's
    output density is in1^2 |Z1 T2|^2 + in2^2 |Z2 || load|^2, and the
    source's share is 4 k T0 100 |T1 T2 / 2|^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= FIT_BAND_HZ[0] * (1 - 1e-9)) & (frequency <= FIT_BAND_HZ[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < FIT_POINTS_MIN:
        raise Refusal("too few noise points in the band")
    f = frequency[inside]
    z1 = node_response(f, 1.0, stage1["r1"], stage1["l1"], stage1["c1"])
    t1 = stage1["gm1"] * z1
    z2 = node_response(f, 1.0, 1 / (1 / r2 + 1 / load), stage2["l2"], stage2["c2"])
    t2 = stage2["gm2"] * z2
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * DIFFERENTIAL_OHM * np.abs(t1 * t2 / 2) ** 2
    basis = np.column_stack([np.abs(z1 * t2) ** 2 / source, np.abs(z2) ** 2 / source])
    target = np.asarray(excess_factor, dtype=float)[inside]
    if not np.all(np.isfinite(target)) or np.any(target < 0):
        raise Refusal("the noise factor in the band is below 1 or not finite")
    scale = basis.max(axis=0)
    squares, _ = nnls(basis / scale, target)
    squares = squares / scale
    if not np.any(squares > 0):
        raise Refusal("the fit gives the model no noise")
    return math.sqrt(squares[0]), math.sqrt(squares[1])


# ----------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------
def tone_powers_dbm(time, vout, tones=TONES_HZ, load=DIFFERENTIAL_OHM, window=TWO_TONE_WINDOW_S):
    """Powers of the two tones and of the two third-order products."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    low, high = tones
    spacing = high - low
    beats = window * spacing
    if abs(beats - round(beats)) > 1e-6 or round(beats) < 1:
        raise Refusal(f"a {window:.3g} s window holds {beats:.4g} beat periods")
    end = time[-1]
    start = end - window
    if start < time[0]:
        raise Refusal(f"record of {end - time[0]:.4g} s is shorter than the {window:.3g} s window")
    span = time >= start - 1e-15
    steps = np.diff(time[max(np.argmax(span) - 1, 0):])
    if np.max(steps) > 1 / (high * TWO_TONE_STEPS_PER_CYCLE_MIN):
        raise Refusal(f"time step up to {np.max(steps):.3g} s is too coarse for the tones")
    points = int(round(window * 1e9 * TWO_TONE_POINTS_PER_NS))
    grid = start + np.arange(points) * window / points
    samples = CubicSpline(time, vout)(grid)
    spectrum = np.fft.rfft(samples) / points
    resolution = 1 / window

    def power(frequency):
        index = int(round(frequency / resolution))
        if abs(index * resolution - frequency) > 1e-6 * resolution or index >= len(spectrum):
            raise Refusal(f"{frequency / 1e9:g} GHz is not a bin of the record")
        peak = 2 * abs(spectrum[index])
        watt = peak ** 2 / (2 * load)
        if not watt > 0:
            raise Refusal(f"no power at {frequency / 1e9:g} GHz")
        return 10 * math.log10(watt / 1e-3)

    return {"low": power(low), "high": power(high),
            "im3_low": power(2 * low - high), "im3_high": power(2 * high - low)}


def output_ip3_dbm(powers):
    """Output IP3 from the weaker tone and the stronger product."""
    fundamental = min(powers["low"], powers["high"])
    product = max(powers["im3_low"], powers["im3_high"])
    if not product < fundamental:
        raise Refusal(f"third-order product {product:.4g} dBm is not under the tones "
                      f"{fundamental:.4g} dBm")
    return fundamental + (fundamental - product) / 2


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def check_run(folder, name):
    """Refuse a run whose log is missing or names an error."""
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise Refusal(f"{path}: missing")
    text = path.read_text(errors="replace")
    error = LOG_ERRORS.search(text)
    if error:
        raise Refusal(f"{path}: '{error.group(0).strip()}'")
    return text


def logged_value(text, name, path):
    try:
        return value(text, name)
    except Refusal as error:
        raise Refusal(f"{path}: {error}") from error


def s21_at_carrier(path):
    frequency, mixed = read_mixed_mode(path)
    return value_at(frequency, magnitude_db(mixed[:, 1, 0]), CARRIER_HZ)


def noise_figure_db(noise_path, ac_path):
    density = output_density(noise_path)
    gain_squared = voltage_gain_squared(ac_path)
    return 10 * math.log10(1 + density / (4 * BOLTZMANN * REFERENCE_KELVIN
                                           * DIFFERENTIAL_OHM * gain_squared))


def emf_peak(dbm):
    """Peak EMF of a 100 ohm source of available power dbm."""
    return math.sqrt(8 * DIFFERENTIAL_OHM * 1e-3 * 10 ** (dbm / 10))


def corner_celsius():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(text)
    except ValueError as error:
        raise Refusal(f"SIGNOFF_TEMP is '{text}'") from error


def write_drive(folder):
    """Input powers of the transient runs, from the small-signal gain."""
    check_run(folder, "amp_sp")
    gain_db = s21_at_carrier(folder / "amp_sp.raw")
    pin_a = DRIVE_A_DBM - gain_db
    lines = [f".param pin_a_dbm = {pin_a:.4f}",
             f".param pin_b_dbm = {pin_a + DRIVE_STEP_DB:.4f}",
             f".param pin_tone_dbm = {TWO_TONE_DBM - gain_db:.4f}"]
    (folder / "drive.spice").write_text("* written by meas/model.py\n" + "\n".join(lines) + "\n")
    return {"pin_a_dbm": pin_a, "pin_b_dbm": pin_a + DRIVE_STEP_DB}


def carrier_amplitudes(path):
    wave = read_vectors(path, "time", ["vo1", "vout"])
    try:
        return abs(fit_carrier(wave["time"], wave["vo1"])), abs(fit_carrier(wave["time"], wave["vout"]))
    except Refusal as error:
        raise Refusal(f"{path.name}: {error}") from error


def fit(folder, celsius):
    """Every parameter of the model at this corner."""
    sp_log = check_run(folder, "amp_sp")
    check_run(folder, "amp_noise")
    tran_log = check_run(folder, "amp_tran")
    stage1_ma = logged_value(sp_log, "istage1_ma", "amp_sp.log")
    stage2_ma = logged_value(sp_log, "istage2_ma", "amp_sp.log")
    check_stages(stage1_ma, stage2_ma)
    stage1_a, stage2_a = stage1_ma * 1e-3, stage2_ma * 1e-3

    frequency, mixed = read_mixed_mode(folder / "amp_sp.raw")
    r2 = output_resistance(frequency, mixed[:, 1, 1])

    ac = read_vectors(folder / "amp_ac.raw", "frequency", ["vout", "vo1"], complex_data=True)
    t1 = 2 * ac["vo1"]
    t2 = ac["vout"] / ac["vo1"]
    gm1 = pair_transconductance(stage1_a, celsius)
    stage1 = {"gm1": gm1, **stage1_node(ac["frequency"], t1, gm1)}
    stage2 = {"r2": r2, **stage2_node(ac["frequency"], t2, r2)}

    density = read_vectors(folder / "amp_noise.raw", "frequency", ["onoise_spectrum"])
    if not np.array_equal(density["frequency"], ac["frequency"]):
        raise Refusal("amp_noise.raw and amp_ac.raw have different sweeps")
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * DIFFERENTIAL_OHM * np.abs(ac["vout"]) ** 2
    excess = np.real(density["onoise_spectrum"]) / source
    in1, in2 = noise_currents(ac["frequency"], excess, stage1, stage2, r2)

    pin_a = logged_value(tran_log, "pin_a_dbm", "amp_tran.log")
    pin_b = logged_value(tran_log, "pin_b_dbm", "amp_tran.log")
    o1_a, out_a = carrier_amplitudes(folder / "amp_tran_a.raw")
    o1_b, out_b = carrier_amplitudes(folder / "amp_tran_b.raw")
    incident_a, incident_b = emf_peak(pin_a) / 2, emf_peak(pin_b) / 2
    ratio1 = (o1_b / incident_b) / (o1_a / incident_a)
    ratio2 = (out_b / o1_b) / (out_a / o1_a)
    isat1 = compression_current(gm1, incident_a, incident_b, ratio1)
    isat2 = compression_current(stage2["gm2"], o1_a, o1_b, ratio2)

    parameters = {**stage1, "isat1": isat1, "in1": in1, **stage2, "isat2": isat2, "in2": in2}
    measured = {"istage1_ma": stage1_ma, "istage2_ma": stage2_ma,
                "pin_a_dbm": pin_a, "pin_b_dbm": pin_b,
                "compression1_db": 20 * math.log10(ratio1),
                "compression2_db": 20 * math.log10(ratio2)}
    return parameters, measured


def write_model_card(folder, parameters):
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)
    (folder / "lna.spice").write_text(
        "* written by meas/model.py: model/snola_lna.va fitted at this corner\n"
        f".model snola_fit snola_lna {values}\n")


def report(folder):
    """The model's figures against the amplifier's."""
    for name in ("amp_sp", "amp_noise", "lna_sp", "lna_noise", "lna_tran"):
        check_run(folder, name)
    amp_s21 = s21_at_carrier(folder / "amp_sp.raw")
    model_s21 = s21_at_carrier(folder / "lna_sp.raw")
    amp_nf = noise_figure_db(folder / "amp_noise.raw", folder / "amp_ac.raw")
    model_nf = noise_figure_db(folder / "lna_noise.raw", folder / "lna_ac.raw")
    wave = read_vectors(folder / "lna_tran.raw", "time", ["vout"])
    oip3 = output_ip3_dbm(tone_powers_dbm(wave["time"], wave["vout"]))
    return {"s21_140_db": model_s21, "s21_err_db": abs(model_s21 - amp_s21),
            "amp_s21_140_db": amp_s21, "oip3_dbm": oip3,
            "nf_140_db": model_nf, "amp_nf_140_db": amp_nf, "nf_err_db": abs(model_nf - amp_nf)}


# ----------------------------------------------------------------------
# Steps of bench/model.sh
# ----------------------------------------------------------------------
UNITS = {"gm1": ("gm1_ms", 1e3), "isat1": ("isat1_ma", 1e3), "r1": ("r1_ohm", 1),
         "l1": ("l1_ph", 1e12), "c1": ("c1_ff", 1e15), "in1": ("in1_pa", 1e12),
         "gm2": ("gm2_ms", 1e3), "isat2": ("isat2_ma", 1e3), "r2": ("r2_ohm", 1),
         "l2": ("l2_ph", 1e12), "c2": ("c2_ff", 1e15), "in2": ("in2_pa", 1e12)}


def step(name, folder):
    folder = Path(folder)
    if name == "drive":
        write_drive(folder)
        return {}
    if name == "fit":
        parameters, measured = fit(folder, corner_celsius())
        write_model_card(folder, parameters)
        figures = {label: parameters[key] * scale for key, (label, scale) in UNITS.items()}
        return {**figures, **measured}
    if name == "report":
        return report(folder)
    raise Refusal(f"unknown step '{name}'")


def run(argv):
    from meas.report import format_figures
    if len(argv) != 3:
        print("usage: python -m meas.model drive|fit|report FOLDER", file=sys.stderr)
        return 2
    try:
        lines = format_figures(step(argv[1], argv[2]))
    except Refusal as error:
        print(f"meas.model {argv[1]}: refused: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"meas.model {argv[1]}: failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 3
    if lines:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv))
