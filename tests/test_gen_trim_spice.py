import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("gen_trim_spice", ROOT / "scripts" / "gen_trim_spice.py")
gen_trim_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_trim_spice)


def convert(tmp_path, netlist):
    output = tmp_path / "ztc_trim.spice"
    status = gen_trim_spice.main([str(output), "--netlist", str(CASES / netlist)])
    return status, output


def test_cells_follow_the_models_pin_order(tmp_path):
    status, output = convert(tmp_path, "trim_netlist.json")
    assert status == 0
    lines = output.read_text().splitlines()
    assert ".subckt ztc_trim VDD VSS RSTN SCK SDI SLD SDO " + " ".join(f"TRIM{k}" for k in range(7)) in lines
    assert "xcell1 d_SCK n20 d_RSTN d_TRIM0 event_dfrtp_1" in lines
    assert "xcell2 d_SCK d_TRIM0 d_RSTN d_SDO event_dfrtn_1" in lines
    assert "xcell3 d_SDI d_TRIM0 d_SLD n20 event_mux2_1" in lines


def test_every_output_has_a_kit_buffer(tmp_path):
    status, output = convert(tmp_path, "trim_netlist.json")
    text = output.read_text()
    assert status == 0
    assert sum(line.endswith(" ztc_trim_buf_2") for line in text.splitlines()) == 8
    assert "x_TRIM6 drive_TRIM6 VSS VSS VDD VDD TRIM6 ztc_trim_buf_2" in text
    assert ".subckt ztc_trim_buf_2 A VGND VNB VPB VPWR X" in text
    assert "sky130_fd_pr__pfet_01v8_hvt" in text


def test_cell_without_model_fails(tmp_path, capsys):
    status, output = convert(tmp_path, "trim_netlist_xor.json")
    assert status == 1
    assert "xor2_1" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    status, output = convert(tmp_path, "logic_bench_run.log")
    assert status == 1
    assert not output.exists()


def test_register_synthesises_to_its_cells(tmp_path):
    output = tmp_path / "ztc_trim.spice"
    assert gen_trim_spice.main([str(output)]) == 0
    lines = output.read_text().splitlines()
    cells = [line.split()[-1] for line in lines if line.startswith("xcell")]
    assert len(cells) == 29
    assert cells.count("event_dfrtn_1") == 1
    assert cells.count("event_dfstp_1") == 4  # the ones of the reset code 71


def test_transistor_view_follows_the_kit_pin_order(tmp_path):
    output = tmp_path / "ztc_trim_kit.spice"
    status = gen_trim_spice.main([str(output), "--netlist", str(CASES / "trim_netlist.json"), "--transistor"])
    text = output.read_text()
    assert status == 0
    assert "xcell1 SCK n20 RSTN VSS VSS VDD VDD q_TRIM0 ztc_trim_dfrtp_1" in text.splitlines()
    assert "x_SDO q_SDO VSS VSS VDD VDD SDO ztc_trim_buf_2" in text.splitlines()
    assert ".subckt ztc_trim_dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q" in text
    assert "sky130_fd_sc_hd__" not in text.split(".ends ztc_trim")[1]


def test_transistor_view_fails_on_a_cell_outside_the_kit(tmp_path, capsys):
    output = tmp_path / "ztc_trim_kit.spice"
    status = gen_trim_spice.main([str(output), "--netlist", str(CASES / "trim_netlist_xor.json"), "--transistor",
                                  "--library", str(CASES / "logic_bench_run.log")])
    assert status == 1
    assert not output.exists()
