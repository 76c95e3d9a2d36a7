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


# SUPPLY REJECTION AND NOISE

def test_psrr_record():
    sweep = datasheet.read_psrr(CASES / "datasheet_psrr10.txt")
    assert sweep.scale[0] == 10 and sweep.scale[-1] == 1e7
    assert sweep.at(1e5, "psrr0") == 5.1
    assert sweep.at(1e5, "psrr3") == 5.13


def test_psrr_short_band_fails(tmp_path):
    lines = (CASES / "datasheet_psrr10.txt").read_text().splitlines()
    path = tmp_path / "psrr10.txt"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="expected 10 to 1e\\+07"):
        datasheet.read_psrr(path)


def test_psrr_zero_magnitude_fails(tmp_path):
    path = tmp_path / "psrr10.txt"
    path.write_text((CASES / "datasheet_psrr10.txt").read_text().replace(
        "5.12000000e+00", "0.00000000e+00"))
    with pytest.raises(datasheet.DatasheetError, match="'psrr2' is not positive"):
        datasheet.read_psrr(path)


def test_psrr_missing_output_fails(tmp_path):
    path = copy_without_column(tmp_path, "datasheet_psrr10.txt", "psrr1")
    with pytest.raises(datasheet.DatasheetError, match="no column 'psrr1'"):
        datasheet.read_psrr(path)


# A white density of 0.1 ppm/sqrt(Hz) over 1 kHz to 10 MHz is 0.1 sqrt(1e7 - 1e3) ppm rms.
def test_noise_record_and_rms():
    sweep = datasheet.read_noise(CASES / "datasheet_noise10.txt")
    assert datasheet.rms_ppm(sweep, "rel0") == pytest.approx(316.21, rel=1e-4)
    assert datasheet.rms_ppm(sweep, "rel3") == pytest.approx(411.07, rel=1e-4)
    assert sweep.at(1e4, "units2") == 6.2e-13


def test_noise_missing_units_fails(tmp_path):
    path = copy_without_column(tmp_path, "datasheet_noise10.txt", "units0")
    with pytest.raises(datasheet.DatasheetError, match="no column 'units0'"):
        datasheet.read_noise(path)


def test_noise_nan_fails(tmp_path):
    path = tmp_path / "noise10.txt"
    path.write_text((CASES / "datasheet_noise10.txt").read_text().replace(
        "1.10000000e-07", "nan", 1))
    with pytest.raises(datasheet.DatasheetError, match="NaN or infinite"):
        datasheet.read_noise(path)


# SUPPLY CURRENT BY BRANCH

def test_branch_figures_from_the_log():
    figures = datasheet.read_figures(CASES / "datasheet_branches.log", datasheet.BRANCH_FIGURES)
    assert figures["total_ua"] == 58.5 and figures["startup_na"] == 0.2
    lines = datasheet.branch_table(figures)
    assert lines[2] == "| Master on PG, sunk by MN | PG, ztc_core to ztc_opamp's OUT | 10 | 17.1% |"
    assert lines[9].startswith("| Start-up, included in the remainder above | copies of its two "
                               "devices | 0.0002 |")
    assert lines[-1] == "| Total | the supply source | 58.5 | 100% |"


def test_meas_lines_are_not_figures():
    with pytest.raises(datasheet.DatasheetError, match="idd printed 0 times"):
        datasheet.read_figures(CASES / "datasheet_branches.log", ("idd",))


@pytest.mark.parametrize("change, message", [
    (("master_ua = 10\n", ""), "master_ua printed 0 times"),
    (("bias_ua = 0\n", "bias_ua = 0\nbias_ua = 0\n"), "bias_ua printed 2 times"),
    (("sinks_ua = 0.001", "sinks_ua = nan"), "sinks_ua is nan"),
    (("r_leg_ua = 10", "r_leg_ua = ten"), "'ten' is not a number"),
])
def test_garbled_branch_log_fails(tmp_path, change, message):
    path = tmp_path / "run.log"
    path.write_text((CASES / "datasheet_branches.log").read_text().replace(*change))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_figures(path, datasheet.BRANCH_FIGURES)


@pytest.mark.parametrize("key, value, message", [
    ("pins_ua", 57.0, "misses every ammeter"),
    ("r_leg_ua", -10.0, "add up to 38.5"),
])
def test_branches_that_do_not_add_up_fail(key, value, message):
    figures = datasheet.read_figures(CASES / "datasheet_branches.log", datasheet.BRANCH_FIGURES)
    figures[key] = value
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.branch_table(figures)


def test_branches_with_the_bypass_closed_fail():
    figures = datasheet.read_figures(CASES / "datasheet_branches.log", datasheet.BRANCH_FIGURES)
    assert figures["bypass_gate"] == 1.6e-8
    figures["bypass_gate"] = 0.98
    with pytest.raises(datasheet.DatasheetError, match="bypass still conducts"):
        datasheet.branch_table(figures)
