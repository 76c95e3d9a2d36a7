import re
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, read
from meas.wrdata import write

CASES = Path(__file__).parent / "cases"


def write_text(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


# SIMULATOR OUTPUT

def test_appended_dc_sweep_keeps_every_row():
    record = read(CASES / "drift_grid.txt", required=["i(vam0)"])
    assert record.scale_name == "temp-sweep"
    assert record.names == ["i(vam0)", "i(vam1)", "i(vam2)"]
    assert len(record) == 35
    assert record.scale[0] == -40 and record.scale[-1] == 27
    assert record.column("i(vam0)")[-1] == pytest.approx(10.081e-6, rel=1e-9)


def test_ac_columns_are_complex():
    record = read(CASES / "loop_tian_v.txt")
    assert record.scale_name == "frequency"
    assert record.names == ["v(pga)", "v(pgb)", "i(vinj)"]
    first = (CASES / "loop_tian_v.txt").read_text().splitlines()[1].split()
    assert record.column("v(pgb)")[0] == complex(float(first[3]), float(first[4]))
    assert record.column("i(vinj)")[0] == complex(float(first[5]), float(first[6]))


def test_op_record_has_one_row():
    record = read(CASES / "match_op.txt")
    assert len(record) == 1
    assert record.names == ["i(vam0)", "i(vam1)", "i(vam2)", "i(vam3)"]


def test_writer_matches_simulator_layout(tmp_path):
    original = read(CASES / "match_op.txt")
    copy = tmp_path / "copy.txt"
    write(copy, original.scale_name, original.scale, original.columns)
    assert copy.read_text() == (CASES / "match_op.txt").read_text()


def test_complex_round_trip(tmp_path):
    values = np.array([1 + 2j, -3.5 - 0.25j])
    path = tmp_path / "ac.txt"
    write(path, "frequency", [1e3, 1e4], {"v(out)": values, "i(v1)": values.real})
    record = read(path)
    assert np.array_equal(record.column("v(out)"), values)
    assert not np.iscomplexobj(record.column("i(v1)"))


# REJECTED INPUT

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" v-sweep v(b)\n", "no data rows"),
    (" 1.0 2.0\n", "before any header"),
    (" v-sweep v(b) i0\n 0.0 1.0 2.0\n 0.5 1.0\n", ":3: 2 fields where the header names 3"),
    (" v-sweep v(b) i0\n 0.0 1.0 2.0\n 0.5 1.0 2.0 3.0\n", ":3: 4 fields"),
    (" v-sweep v(b)\n 0.0 1.0e-0x\n", "'1.0e-0x' is not a number"),
    (" v-sweep v(b)\n 0.0 1,5\n", "'1,5' is not a number"),
    (" v-sweep v(b)\n 1.0x 1.0\n", "'1.0x' is not a number"),
    (" v-sweep v(b)\n 0.0 nan\n", "NaN or infinite"),
    (" v-sweep v(b)\n 0.0 -inf\n", "NaN or infinite"),
    (" v-sweep v(b)\n 0.0 1.0\n v-sweep v(c)\n 1.0 2.0\n", "differs from the first header"),
    (" v-sweep v(b) v(b) v(b)\n 0 1 2 3\n", "appears 3 times"),
    (" v-sweep v(b) i0 v(b)\n 0 1 2 3\n", "appears twice"),
])
def test_garbled_record_is_rejected(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read(write_text(tmp_path, text))


def test_missing_file_is_rejected(tmp_path):
    with pytest.raises(MeasurementError, match="file is missing"):
        read(tmp_path / "absent.txt")


def test_missing_column_is_named():
    with pytest.raises(MeasurementError, match=r"no column 'i\(vinj\)' \(columns: i\(vam0\)"):
        read(CASES / "match_op.txt", required=["i(vinj)"])


def test_expression_name_with_space_is_explained(tmp_path):
    # ngspice writes "wrdata f v(b) -i(vam)" as the one vector "v(b) -i(vam)"
    text = " time            v(b) -i(vam)   \n 0.00000000e+00  4.99749625e-01 \n"
    with pytest.raises(MeasurementError, match="name with a space"):
        read(write_text(tmp_path, text))
