# ======================================================================
# p1db.py   Input 1 dB compression from a power sweep
# ======================================================================

import re

from meas import Refusal
from meas.fundamental import FIT_CYCLES, available_watt, decibel, fit_carrier, output_watt, window_mean
from meas.guard import check_log, check_stages
from meas.rawfile import read_vectors
from meas.report import main
from meas.runlog import indexed_values

COMPRESSION_DB = 1.0
BIAS_TIME_S = 3e-9
DRIFT_LIMIT = 0.01
STAGES = ("istage1", "istage2")


def list_runs(folder, log, prefix="p1db"):
    """Input power and raw file of every run, in run order."""
    powers = indexed_values(log, "pin_dbm")
    files = {}
    for path in folder.glob(f"{prefix}_*.raw"):
        match = re.fullmatch(rf"{re.escape(prefix)}_(\d+)\.raw", path.name)
        if match:
            files[int(match.group(1))] = path

    if len(powers) < 2:
        raise Refusal(f"{len(powers)} lines 'pin_dbm_K = ...' in the log, at least two needed")
    if sorted(powers) != list(range(len(powers))):
        raise Refusal(f"runs are numbered {sorted(powers)}, expected 0 to {len(powers) - 1}")
    if sorted(files) != sorted(powers):
        raise Refusal(f"raw files for runs {sorted(files)} but powers for runs {sorted(powers)}")
    if min(powers.values()) != powers[0] or len(set(powers.values())) != len(powers):
        raise Refusal(f"run 0 must hold the least power and no power may repeat: {powers}")
    return [(powers[index], files[index]) for index in range(len(powers))]


def stage_means_ma(wave, end, cycles):
    return [1e3 * window_mean(wave["time"], wave[name], end, cycles) for name in STAGES]


def check_bias(wave):
    # Compression shifts the bias, and a run cut short before it settles
    # reads IP1dB high, so the last cycle is held against the one a bias
    # time constant earlier.
    end = wave["time"][-1]
    settled = stage_means_ma(wave, end, FIT_CYCLES)
    check_stages(*settled)

    last = stage_means_ma(wave, end, 1)
    earlier = stage_means_ma(wave, end - BIAS_TIME_S, 1)
    for name, now, before in zip(STAGES, last, earlier):
        if abs(now - before) > DRIFT_LIMIT * abs(now):
            raise Refusal(f"{name} moved from {before:.4g} to {now:.4g} mA "
                          f"over the last {BIAS_TIME_S * 1e9:g} ns")
    return settled


def measure_run(input_dbm, path):
    wave = read_vectors(path, "time", ["vout", *STAGES])
    try:
        _, stage2_ma = check_bias(wave)
        output = output_watt(fit_carrier(wave["time"], wave["vout"]))
        gain_db = decibel(output / available_watt(input_dbm))
    except Refusal as error:
        raise Refusal(f"{path.name}: {error}") from error
    return {"input_dbm": input_dbm, "gain_db": gain_db, "istage2_ma": stage2_ma}


def compression_input(runs, reference_db):
    """Input power where the gain first falls 1 dB below the reference."""
    target = reference_db - COMPRESSION_DB
    ordered = sorted(runs, key=lambda run: run["input_dbm"])
    for lower, upper in zip(ordered, ordered[1:]):
        if upper["gain_db"] <= target:
            fraction = (lower["gain_db"] - target) / (lower["gain_db"] - upper["gain_db"])
            return lower["input_dbm"] + fraction * (upper["input_dbm"] - lower["input_dbm"])
    raise Refusal(f"no input power up to {ordered[-1]['input_dbm']:g} dBm compresses "
                  f"the gain by {COMPRESSION_DB:g} dB")


def reduce(folder):
    log = check_log(folder)
    runs = [measure_run(input_dbm, path) for input_dbm, path in list_runs(folder, log)]
    reference = runs[0]
    input_1db = compression_input(runs, reference["gain_db"])
    return {
        "ip1db_dbm":  input_1db,
        "op1db_dbm":  input_1db + reference["gain_db"] - COMPRESSION_DB,
        "gain_ss_db": reference["gain_db"],
        "istage2_ref_ma": reference["istage2_ma"],
    }


if __name__ == "__main__":
    main(reduce, "meas.p1db")
