# ======================================================================
# guard.py   Stage-current guard against a collapsed bias
# ======================================================================

from meas import Refusal
from meas.runlog import read_log, values

# Half of the nominal 5 mA and 6 mA stage totals
STAGE_FLOOR_MA = {"istage1_ma": 2.5, "istage2_ma": 3.0}


def check_stage(name, current_ma):
    floor = STAGE_FLOOR_MA[name]
    if not current_ma >= floor:
        raise Refusal(f"{name} = {current_ma:.4g} is below {floor} mA, the bias has collapsed")


def check_stages(stage1_ma, stage2_ma):
    check_stage("istage1_ma", stage1_ma)
    check_stage("istage2_ma", stage2_ma)


def check_log(folder):
    """Refuse the run unless every stage current printed in its log is sound."""
    log = read_log(folder)
    for name in STAGE_FLOOR_MA:
        found = values(log, name)
        if not found:
            raise Refusal(f"no line '{name} = ...' in the log")
        for current_ma in found:
            check_stage(name, current_ma)
    return log
