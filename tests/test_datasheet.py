import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = ["ztc_opamp", "ztc_res", "ztc_core", "ztc_bias", "ztc_sink"]

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def drift_current(temperature, output):
    return 10e-6 * (1 + 2e-4 * (temperature - 27)) * (1 + 1e-3 * output)


def model_current(temperature, output, nominal):
    return nominal * (1 + 1e-4 * (temperature - 27)) * (1 + 1e-3 * output)


def copy_without_column(tmp_path, source, column):
    lines = (CASES / source).read_text().splitlines()
    index = lines[0].split().index(column)
    text = "\n".join(" ".join(field for k, field in enumerate(line.split()) if k != index)
                     for line in lines)
    path = tmp_path / source
    path.write_text(text + "\n")
    return path


# BENCH RECORDS

def test_drift_record_is_sorted_with_its_27_c_point():
    sweep = datasheet.read_sweep(CASES / "datasheet_drift10.txt", "temp-sweep", -40, 125)
    assert list(sweep.scale) == [-40, 0, 27, 40, 80, 125]
    for output, name in enumerate(datasheet.OUTPUTS):
        assert sweep.currents[name] == pytest.approx(
            [drift_current(t, output) for t in sweep.scale], rel=1e-9)
    assert sweep.at(27, "i3") == pytest.approx(10.03e-6, rel=1e-9)


def test_short_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="3 fields where the header names 5"):
        datasheet.read_sweep(CASES / "datasheet_drift_garbled.txt", "temp-sweep", -40, 125)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="file is missing"):
        datasheet.read_sweep(tmp_path / "drift10.txt", "temp-sweep", -40, 125)


def test_missing_output_fails(tmp_path):
    path = copy_without_column(tmp_path, "datasheet_drift10.txt", "i2")
    with pytest.raises(datasheet.DatasheetError, match="no column 'i2'"):
        datasheet.read_sweep(path, "temp-sweep", -40, 125)


def test_wrong_scale_or_span_fails():
    with pytest.raises(datasheet.DatasheetError, match="expected 'v-sweep'"):
        datasheet.read_sweep(CASES / "datasheet_drift10.txt", "v-sweep", -40, 125)
    with pytest.raises(datasheet.DatasheetError, match="expected -40 to 150"):
        datasheet.read_sweep(CASES / "datasheet_drift10.txt", "temp-sweep", -40, 150)


def test_absent_reference_point_fails():
    sweep = datasheet.read_sweep(CASES / "datasheet_drift10.txt", "temp-sweep", -40, 125)
    with pytest.raises(datasheet.DatasheetError, match="0 points at 25"):
        sweep.at(25)


def test_operating_point_has_one_row(tmp_path):
    path = tmp_path / "startup_op.txt"
    header = " vam0#branch       i0                i1                i2                i3\n"
    row = " 9.93e-06 9.93e-06 9.93e-06 9.93e-06 9.94e-06\n"
    path.write_text(header + row)
    assert datasheet.read_operating_point(path)["i3"] == 9.94e-06
    path.write_text(header + row + row)
    with pytest.raises(datasheet.DatasheetError, match="2 rows"):
        datasheet.read_operating_point(path)


# MODEL RECORDS

def test_model_fine_record():
    sweep = datasheet.read_model_fine(CASES / "datasheet_model_fine.txt")
    assert list(sweep.scale) == list(range(-40, 126))
    assert sweep.currents["i0_10"][0] == pytest.approx(model_current(-40, 0, 10e-6), rel=1e-6)
    assert sweep.at(27, "i3_1") == pytest.approx(model_current(27, 3, 1e-6), rel=1e-6)
    assert sweep.at(125, "i1_10") == pytest.approx(model_current(125, 1, 10e-6), rel=1e-6)


def test_model_fine_needs_every_degree(tmp_path):
    lines = (CASES / "datasheet_model_fine.txt").read_text().splitlines()
    path = tmp_path / "model_fine.txt"
    path.write_text("\n".join(lines[:50] + lines[51:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="1 C steps"):
        datasheet.read_model_fine(path)


def test_model_fine_missing_column_fails(tmp_path):
    path = copy_without_column(tmp_path, "datasheet_model_fine.txt", "i3_1")
    with pytest.raises(datasheet.DatasheetError, match="no column 'i3_1'"):
        datasheet.read_model_fine(path)


def test_model_fine_nan_fails(tmp_path):
    text = (CASES / "datasheet_model_fine.txt").read_text().replace("9.933000e-06", "nan", 1)
    path = tmp_path / "model_fine.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="NaN or infinite"):
        datasheet.read_model_fine(path)


def test_model_check_record():
    sweep = datasheet.read_model_check(CASES / "datasheet_model_check.txt")
    assert list(sweep.scale) == [-40, -5, 27, 60, 95, 125]
    circuit, model = sweep.currents["circuit2_10"], sweep.currents["model2_10"]
    assert model / circuit - 1 == pytest.approx(1e-5 * (sweep.scale - 27), abs=2e-6)


def test_model_check_missing_column_fails(tmp_path):
    path = copy_without_column(tmp_path, "datasheet_model_check.txt", "model3_1")
    with pytest.raises(datasheet.DatasheetError, match="no column 'model3_1'"):
        datasheet.read_model_check(path)


# RUNS

def test_view_of_a_run():
    assert datasheet.read_view(CASES / "datasheet_cells.spice", CELLS) == (
        "extracted core (ztc_core, ztc_res, ztc_opamp), schematic bank (ztc_bias, ztc_sink)")


def test_schematic_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "datasheet_cells.spice").read_text().replace(
        "* ztc_res, extracted by Magic", "* ztc_res"))
    with pytest.raises(datasheet.DatasheetError, match="ztc_res simulated from the schematic"):
        datasheet.read_view(path, CELLS)


def test_missing_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="no netlist of ztc_top"):
        datasheet.read_view(CASES / "datasheet_cells.spice", CELLS + ["ztc_top"])


def run_logged(tmp_path, monkeypatch, source, text=None):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    run = datasheet.Run("outputs", "ff_hot")
    run.log.write_text(text if text is not None else (CASES / source).read_text())
    return run


def test_missed_tt_row_keeps_the_data(tmp_path, monkeypatch):
    run = run_logged(tmp_path, monkeypatch, "datasheet_run.log")
    assert datasheet.read_row_statuses(run.log) == (1, [
        ("main_tt", "missed on the schematic"), ("sink_error", "met on the schematic"),
        ("spread", "measured on the schematic")])
    assert datasheet.check_run(run, {"spread"}) == ["main_tt"]


def test_failed_run_fails(tmp_path, monkeypatch):
    run = run_logged(tmp_path, monkeypatch, "datasheet_run_failed.log")
    with pytest.raises(datasheet.DatasheetError, match="drift_10u not measured"):
        datasheet.check_run(run, set())


def test_exit_1_without_a_miss_fails(tmp_path, monkeypatch):
    text = (CASES / "datasheet_run.log").read_text().replace("row main_tt, missed", "row main_tt, met")
    run = run_logged(tmp_path, monkeypatch, None, text)
    with pytest.raises(datasheet.DatasheetError, match="exited with 1 and missed 0"):
        datasheet.check_run(run, set())


@pytest.mark.parametrize("end", ["exit 2\n", "", "exit 0\nrow late, met on the schematic: 1\n"])
def test_bad_exit_or_cut_log_fails(tmp_path, monkeypatch, end):
    text = (CASES / "datasheet_run.log").read_text().replace("exit 1\n", end)
    run = run_logged(tmp_path, monkeypatch, None, text)
    with pytest.raises(datasheet.DatasheetError, match="exited with 2|no exit status"):
        datasheet.check_run(run, set())


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no record of the run"):
        datasheet.check_run(datasheet.Run("loop", "tt"), set())


def test_sweep_points_are_strictly_rising(tmp_path):
    path = tmp_path / "line10.txt"
    header = " v-sweep i0 i1 i2 i3\n"
    rows = "".join(f" {v} 1e-5 1e-5 1e-5 1e-5\n" for v in (1.62, 1.8, 1.8, 1.98))
    path.write_text(header + rows)
    with pytest.raises(datasheet.DatasheetError, match="repeats a point"):
        datasheet.read_sweep(path, "v-sweep", 1.62, 1.98)
