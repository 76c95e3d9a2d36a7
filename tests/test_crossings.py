import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = "ss_hot_lv_low"
FIGURE_OF = {"main_tt": "outputs.iout_norm", "sink_error": "outputs.sink_error_pct", "spread": "outputs.iout_ua",
             "drift_10u": "drift.drift10_ppm", "drift_1u": "drift.drift1_ppm", "drift_10u_stretch": "drift.drift10_ppm"}

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def read(bench, printed=None):
    return crossings.read_run(bench, CORNER, (CASES / f"{printed or 'crossings_' + bench}.txt").read_text(),
                              (CASES / f"crossings_{bench}.md").read_text())


# READING

def test_figures_rows_and_view_are_read():
    run = read("outputs")
    assert run.figures[("", "iout_norm")] == "1.3277..1.3279"
    assert run.figures[("temp=27 vdd=1.8", "iout_ua")] == "13.071"
    assert [(row["name"], row["status"]) for row in run.rows] == [
        ("main_tt", "missed on the schematic"), ("sink_error", "met on the schematic"),
        ("spread", "measured on the schematic (stretch)")]
    assert run.rows[2]["where"] == f"{CORNER} temp=27 vdd=1.8"
    assert run.view == "Schematic of ztc_bias, ztc_core, ztc_opamp, ztc_res, ztc_sink"


def test_garbled_output_raises():
    with pytest.raises(crossings.Garbled, match="figures not read: ngspice stopped"):
        read("drift", "crossings_garbled")


def test_table_of_another_bench_raises():
    with pytest.raises(crossings.Garbled, match="table row not read"):
        crossings.read_run("drift", CORNER, (CASES / "crossings_drift.txt").read_text(),
                           (CASES / "crossings_outputs.md").read_text())


# TABLE

def test_table_marks_misses_and_failures():
    failed = crossings.Run("drift", "tt_cold_lv", reason="exit 2: no netlist")
    passed = crossings.Run("outputs", "tt_cold_lv", figures={("", "iout_norm"): "1.01"})
    broken = [crossings.Run("line", corner, reason="line not read: ngspice | stopped") for corner in (CORNER, "tt_cold_lv")]
    lines = crossings.figure_table([read("outputs"), passed, read("drift"), failed, *broken], FIGURE_OF)
    table = {line.split(" | ")[0].lstrip("| "): line.rstrip(" |").split(" | ")[1:] for line in lines[2:]}

    assert lines[0] == f"| Figure | {CORNER} | tt_cold_lv |"
    assert table["outputs iout_norm"] == ["1.3277..1.3279, main_tt missed on the schematic", "1.01"]
    assert table["outputs iout_norm (temp=27 vdd=1.8)"] == ["1.3071..1.3071", "not printed"]
    assert table["drift drift10_ppm"] == [
        "574.86, drift_10u missed on the schematic, drift_10u_stretch missed on the schematic (stretch)",
        "failed: exit 2: no netlist"]
    assert lines[-1] == "| line (no figure) | " + " | ".join(["failed: line not read: ngspice \\| stopped"] * 2) + " |"
    assert len(lines) == 2 + 6 + 2 + 1
