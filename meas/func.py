# ======================================================================
# func.py   Transient gain of the whole circuit at 140 GHz
# ======================================================================

from meas.fundamental import available_watt, decibel, fit_carrier, output_watt
from meas.guard import check_log
from meas.rawfile import read_vectors
from meas.report import main
from meas.runlog import value


def reduce(folder):
    log = check_log(folder)
    source_dbm = value(log, "source_dbm")
    wave = read_vectors(folder / "func.raw", "time", ["vout"])
    output = output_watt(fit_carrier(wave["time"], wave["vout"]))
    return {"gain_db": decibel(output / available_watt(source_dbm))}


if __name__ == "__main__":
    main(reduce, "meas.func")
