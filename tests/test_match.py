from pathlib import Path

import pytest

from meas import MeasurementError, match, read
from meas.wrdata import write

CASES = Path(__file__).parent / "cases"


def operating_point(tmp_path, currents, rows=1):
    path = tmp_path / "op.txt"
    write(path, "n0", [0.0] * rows,
          {f"i(vam{k})": [current] * rows for k, current in enumerate(currents)})
    return str(path)


def test_deviation_from_mean(capsys):
    # 10.2, 9.9, 9.7 and 10.2 uA in the deck beside the record, mean 10 uA
    assert match.main([str(CASES / "match_op.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "dev0_pct = 2", "dev1_pct = -1", "dev2_pct = -3", "dev3_pct = 2"]


def test_names_follow_column_position(tmp_path):
    path = operating_point(tmp_path, [9.7e-6, 10.2e-6, 10.2e-6, 9.9e-6])
    assert match.deviations(read(path)) == pytest.approx([-3, 2, 2, -1], abs=1e-9)


@pytest.mark.parametrize("currents, rows, message", [
    ([1e-5, 1e-5, 1e-5], 1, "3 output columns, expected 4"),
    ([1e-5] * 5, 1, "5 output columns, expected 4"),
    ([1e-5] * 4, 2, "2 rows"),
    ([1e-5, 1e-5, 0.0, 1e-5], 1, "ammeter's orientation"),
])
def test_bad_operating_point_fails(tmp_path, currents, rows, message):
    with pytest.raises(MeasurementError, match=message):
        match.deviations(read(operating_point(tmp_path, currents, rows)))
