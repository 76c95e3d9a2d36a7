import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

def test_counts_of_one_bench():
    text = (CASES / "logic_bench_run.log").read_text()
    assert logic_bench.parse(text, "ztc_trim_tb") == (3, 2)


def test_cut_run_fails():
    text = (CASES / "logic_bench_cut.log").read_text()
    with pytest.raises(logic_bench.BenchError, match="unknowns"):
        logic_bench.parse(text, "ztc_trim_tb")


def test_other_bench_counts_are_not_taken():
    text = (CASES / "logic_bench_run.log").read_text()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(text, "ztc_trim_reset_tb")


def test_repeated_count_fails():
    text = (CASES / "logic_bench_run.log").read_text()
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse(text + "ztc_trim_tb failures = 0\n", "ztc_trim_tb")


def test_register_passes(tmp_path, capsys):
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "logic_failures = 0" in printed
    assert "logic_unknowns = 0" in printed


def test_sdo_on_rising_edge_fails(tmp_path, capsys):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "ztc_trim.sv", copy / "rtl" / "ztc_trim.sv")
    patch = (ROOT / "tests" / "faults" / "trim_sdo_rising.patch").read_text()
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], input=patch, text=True, check=True)
    assert logic_bench.main(["--work", str(tmp_path), "--rtl", str(copy / "rtl" / "ztc_trim.sv")]) == 0
    printed = capsys.readouterr().out
    failures = int(printed.split("logic_failures = ")[1].split()[0])
    assert failures > 0


def test_garbled_register_fails(tmp_path):
    assert logic_bench.main(["--work", str(tmp_path), "--rtl", str(CASES / "logic_trim_garbled.sv")]) == 1
