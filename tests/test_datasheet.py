# ======================================================================
# test_datasheet.py   Datasheet tables from a sign-off run
# ======================================================================

import importlib.util
import re
import shutil

import pytest

from meas import Refusal
from support import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
S21_TITLE = "Differential gain S21 at 140 GHz"
NF_TITLE = "Noise figure at 140 GHz from .noise"
REPORT = {"name": "snola", "verdict": "OPEN", "spec": {}, "faults": {}}


def rows(text, key="Row"):
    """Cells of a markdown table, keyed by the first column and a header."""
    lines = [line for line in text.splitlines() if line.startswith("|")]

    def split(line):
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]

    heads = split(lines[0])
    found = {}
    for line in lines[2:]:
        cells = dict(zip(heads, split(line)))
        found.setdefault(cells[key], []).append(cells)
    return found


@pytest.fixture(scope="module")
def config():
    return datasheet.read_config()


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# values.csv into the corner tables
# ----------------------------------------------------------------------
@pytest.mark.parametrize("reverse", [False, True])
def test_corner_cells(config, tmp_path, reverse):
    header, *records = (CASES / "datasheet_values.csv").read_text().splitlines()
    path = write_values(tmp_path, [header] + (records[::-1] if reverse else records))
    table = rows(datasheet.corner_table(config, datasheet.read_values(path, config), REPORT, set()))

    s21, nf = table[S21_TITLE][0], table[NF_TITLE][0]
    assert [s21[corner] for corner in CORNERS] == ["15.1", "8.2", "12.3", "23.4", "19.5"]
    assert [nf[corner] for corner in CORNERS] == ["6.1", "9.2", "7.3", "4.4", "5.5"]
    assert s21["Netlist"] == "extracted" and s21["Unit"] == "dB"

    power = table["DC power from the supply"][0]
    assert power["tt"] == "29.8" and power["slow_hot"] == "n/a"
    model = table["Model S21 at 140 GHz"][0]
    assert (model["tt"], model["fast_hot"], model["slow_hot"]) == ("15.7", "19.4", "not run")
    assert model["Netlist"] == "model"


def test_ramps_keep_their_own_cells(config):
    values = datasheet.read_values(CASES / "datasheet_values.csv", config)
    table = rows(datasheet.corner_table(config, values, REPORT, set()))
    title = "Bias settled after a supply ramp of 100 ns and of 10 us"
    short, long = table[f"{title} (tramp = 100 ns)"][0], table[f"{title} (tramp = 10 us)"][0]
    assert (short["tt"], short["slow_cold"]) == ("0.081", "0.142")
    assert (long["tt"], long["slow_cold"]) == ("0.012", "0.033")


def test_typical_column_is_tt(config):
    values = datasheet.read_values(CASES / "datasheet_values.csv", config)
    table = rows(datasheet.typical_table(config, values, REPORT, {"snola:spec:nf_140"}))
    assert table[S21_TITLE][0]["tt"] == "15.1"
    assert table[NF_TITLE][0]["tt"] == "6.1"
    assert table[S21_TITLE][0]["Status"] == "not run"
    assert table[NF_TITLE][0]["Status"] == "pending"


def test_status_comes_from_report_and_pending(config):
    values = datasheet.read_values(CASES / "datasheet_values.csv", config)
    report = datasheet.read_report_file(CASES / "datasheet_report.json")
    table = rows(datasheet.corner_table(config, values, report, {"snola:spec:nf_*"}))
    assert table[S21_TITLE][0]["Status"] == "fail"
    assert table[NF_TITLE][0]["Status"] == "pending"
    assert table["Noise figure at 140 GHz, stretch goal"][0]["Status"] == "stretch, gates nothing"


def test_mismatch_low_before_high(config):
    values = datasheet.read_values(CASES / "datasheet_values.csv", config)
    table = rows(datasheet.mismatch_table(config, values, REPORT, set()))
    row = table["Differential S21 at 140 GHz over 30 mismatch samples, 3 sigma low"][0]
    assert row["Value"] == "14.8, 16.6"


def test_compare_lists_rows_that_differ(config, tmp_path):
    header, *records = (CASES / "datasheet_values.csv").read_text().splitlines()
    shifted = [line.replace("nf_140,slow_hot,9.2", "nf_140,slow_hot,8.1") for line in records]
    extracted = datasheet.read_values(CASES / "datasheet_values.csv", config)
    schematic = datasheet.read_values(write_values(tmp_path, [header] + shifted), config)
    table = rows(datasheet.compare_table(config, extracted, schematic))
    assert list(table) == [NF_TITLE]
    by_netlist = {cells["Netlist"]: cells for cells in table[NF_TITLE]}
    assert by_netlist["schematic"]["slow_hot"] == "8.1"
    assert by_netlist["extracted"]["slow_hot"] == "9.2"


# ----------------------------------------------------------------------
# Missing or garbled values.csv
# ----------------------------------------------------------------------
def test_missing_values_fail(config, tmp_path):
    with pytest.raises(Refusal, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", config)


@pytest.mark.parametrize("line, message", [
    ("s21_140,tt,abc,dB,schematic", "does not parse"),
    ("s21_140,tt,nan,dB,schematic", "not finite"),
    ("s21_140,typical,15.1,dB,schematic", "unknown corner"),
    ("s21_041,tt,15.1,dB,schematic", "unknown row"),
    ("s21_140,tt,15.1,dBm,schematic", "unit"),
    ("s21_140,tt,15.3,dB,schematic", "2 values"),
    ("startup,tt tramp=2e-07,0.09,us,schematic", "unknown condition"),
    ("s21_140,tt tramp=1e-07,15.1,dB,schematic", "unknown condition"),
])
def test_garbled_values_fail(config, tmp_path, line, message):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines() + [line]
    with pytest.raises(Refusal, match=message):
        datasheet.read_values(write_values(tmp_path, lines), config)


def test_values_without_header_fail(config, tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()[1:]
    with pytest.raises(Refusal, match="header"):
        datasheet.read_values(write_values(tmp_path, lines), config)


def test_empty_values_fail(config, tmp_path):
    with pytest.raises(Refusal):
        datasheet.read_values(write_values(tmp_path, ["row,where,value,unit,netlist"]), config)


# ----------------------------------------------------------------------
# command.log of the model bench
# ----------------------------------------------------------------------
def model_run(folder, edit=None):
    text = (CASES / "datasheet_command.log").read_text()
    for index, corner in enumerate(CORNERS):
        corner_text = text.replace("gm1_ms = 50.8", f"gm1_ms = {50.8 + 10 * index:g}")
        corner_text = corner_text.replace("s21_140_db = 14.02", f"s21_140_db = {14.02 - index:g}")
        if edit and corner == edit[0]:
            corner_text = edit[1](corner_text)
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(corner_text)
    return folder


def test_model_cells(tmp_path):
    parameters, agreement = datasheet.model_tables(model_run(tmp_path), CORNERS)
    gm1 = rows(parameters, "Quantity")["gm1, stage 1 transconductance"][0]
    assert [gm1[corner] for corner in CORNERS] == ["50.8", "60.8", "70.8", "80.8", "90.8"]
    assert gm1["Netlist"] == "model"

    s21 = {cells["Netlist"]: cells for cells in rows(agreement, "Quantity")["S21 at 140 GHz"]}
    assert [s21["model"][corner] for corner in CORNERS] == ["14.02", "13.02", "12.02", "11.02", "10.02"]
    assert s21["extracted"]["slow_hot"] == "14.03"
    nf = {cells["Netlist"]: cells for cells in rows(agreement, "Quantity")["NF at 140 GHz"]}
    assert (nf["model"]["tt"], nf["extracted"]["tt"]) == ("6.7", "6.67")


def test_missing_command_log_fails(tmp_path):
    model_run(tmp_path)
    (tmp_path / "spec" / "model" / "fast_cold" / "command.log").unlink()
    with pytest.raises(Refusal, match="fast_cold/command.log: missing"):
        datasheet.model_tables(tmp_path, CORNERS)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("r1_ohm = 78.9", "r1_ohm = abc"),
    lambda text: text.replace("oip3_dbm = 9.92\n", ""),
    lambda text: text + "gm2_ms = 12\n",
    lambda text: "",
])
def test_garbled_command_log_fails(tmp_path, edit):
    model_run(tmp_path, ("slow_cold", edit))
    with pytest.raises(Refusal, match="slow_cold"):
        datasheet.model_tables(tmp_path, CORNERS)


# ----------------------------------------------------------------------
# Whole datasheet from a small run
# ----------------------------------------------------------------------
def small_run(folder):
    model_run(folder)
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    power = folder / "spec" / "power" / "tt"
    power.mkdir(parents=True)
    (power / "run.log").write_text("".join(f"{name} = {index + 1.5}\n"
                                           for index, (name, _, _) in enumerate(datasheet.BIAS_ROWS)))
    for index, corner in enumerate(CORNERS):
        for bench in ("p1db", "noise"):
            path = folder / "spec" / bench / corner
            path.mkdir(parents=True)
            (path / "post.log").write_text("".join(
                f"{name} = {index * 100 + number}\n"
                for number, (source, name, _, _) in enumerate(datasheet.PART_ROWS) if source == bench))
    return folder


def test_whole_sheet(tmp_path):
    values = datasheet.fields(small_run(tmp_path), "run of the case")
    sheet = datasheet.fill(datasheet.TEMPLATE.read_text(), values)
    assert "{{" not in sheet and "run of the case" in sheet
    parts = rows(values["parts"], "Quantity")
    assert parts["Output P1dB at 140 GHz"][0]["fast_hot"] == "400"
    assert parts["Noise part, input network"][0]["slow_hot"] == "102"
    bias = rows(values["bias"], "Quantity")
    assert bias["Stage 2 current"][0]["tt"] == "2.5"
    faults = rows(values["faults"], "Fault")
    assert faults["startup_wrong_node"][0]["Result"] == "caught by spec:startup"
    assert faults["model_s21"][0]["Result"].startswith("not caught (fail)")
    assert faults["layout_strap"][0]["Result"] == "signoff/snola_core.toml was not run for this datasheet"


def test_core_run(tmp_path):
    core = tmp_path / "core"
    core.mkdir()
    shutil.copy(CASES / "datasheet_core_report.json", core / "report.json")
    values = datasheet.fields(small_run(tmp_path / "run"), "run of the case", core=core)
    assert rows(values["faults"], "Fault")["layout_strap"][0]["Result"] == "caught by lvs:snola_core"
    checks = rows(values["core_checks"], "Check")
    assert checks["lvs"][0]["Result"] == "69 devices and 31 ports match"
    assert (checks["spec"][0]["Item"], checks["spec"][0]["Status"]) == ("core_s21_140", "fail")
    assert "lock" not in checks


def corners_run(folder, edit=None):
    for index, corner in enumerate(CORNERS):
        path = folder / corner
        path.mkdir(parents=True)
        text = "".join(f"{name} = {number + 1.5 + 10 * index}\n"
                       for number, (name, _, _) in enumerate(datasheet.BIAS_ROWS))
        (path / "power.log").write_text(edit(text) if edit and index == 0 else text)
    return folder


def test_bias_at_every_corner(tmp_path):
    values = datasheet.fields(small_run(tmp_path / "run"), "run of the case",
                              corners_folder=corners_run(tmp_path / "corners"))
    stage2 = rows(values["bias"], "Quantity")["Stage 2 current"][0]
    assert [stage2[corner] for corner in CORNERS] == ["2.5", "12.5", "22.5", "32.5", "42.5"]


def test_bias_of_another_circuit_fails(tmp_path):
    corners = corners_run(tmp_path / "corners", lambda text: text.replace("pdc_mw = 11.5", "pdc_mw = 11.6"))
    with pytest.raises(Refusal, match="circuits differ"):
        datasheet.fields(small_run(tmp_path / "run"), "run of the case", corners_folder=corners)


def test_fault_caught_by_a_command():
    fault = {"name": "model_s21", "command": "signoff sim signoff/snola.toml model --corner tt",
             "says": "row model_s21, missed"}
    assert datasheet.catcher(fault) == ("`signoff sim signoff/snola.toml model --corner tt`, "
                                        "which must print 'row model_s21, missed'")
    assert datasheet.catcher({"name": "startup_wrong_node", "fails": "spec:startup"}) == "spec:startup"
    with pytest.raises(Refusal, match="names no check"):
        datasheet.catcher({"name": "loose"})


def test_missing_report_fails(tmp_path):
    small_run(tmp_path)
    (tmp_path / "report.json").unlink()
    with pytest.raises(Refusal, match="report.json: missing"):
        datasheet.fields(tmp_path, "run of the case")


def test_unknown_placeholder_fails():
    with pytest.raises(Refusal, match="placeholder"):
        datasheet.fill("{{ nothing }}", {"run_name": "x"})


def test_readme_needs_its_markers():
    with pytest.raises(Refusal, match="results"):
        datasheet.readme_text("# SNOLA\n", {"run_name": "x", "verdict": "OPEN", "every_corner": ""})
