from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, drift, read
from meas.wrdata import write

CASES = Path(__file__).parent / "cases"
GRID = np.append(np.arange(-40, 126, 5), 27.0)


def figures(output):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in output.splitlines()]


def sweep(tmp_path, temperatures, *currents):
    path = tmp_path / "drift.txt"
    write(path, "temp-sweep", temperatures,
          {f"i(vam{index})": current for index, current in enumerate(currents)})
    return str(path)


# KNOWN ANSWERS

def test_box_drift_on_bench_grid(capsys):
    # I(T) of the three outputs in the deck beside the record
    rising = 300 / (1 + 300e-6 * 27)
    curved = (1 - (1 - 4e-6 * 85 ** 2)) / ((1 - 4e-6 * 13 ** 2) * 165) * 1e6
    falling = 200 / (1 - 200e-6 * 27)

    assert drift.main([str(CASES / "drift_grid.txt"), "--figure", "drift10_ppm"]) == 0
    printed = figures(capsys.readouterr().out)
    assert [name for name, _ in printed] == ["drift10_ppm"] * 3
    assert [value for _, value in printed] == pytest.approx([rising, curved, falling], rel=1e-5)


def test_reference_is_the_27_c_point(tmp_path):
    # A steep slope makes I(25 C) or I(30 C) give a visibly different figure.
    current = 10e-6 + 50e-9 * GRID
    expected = 50e-9 * 165 / ((10e-6 + 50e-9 * 27) * 165) * 1e6
    record = read(sweep(tmp_path, GRID, current))
    assert drift.box_drift(record) == pytest.approx([expected], rel=1e-6)


def test_unsorted_grid_gives_same_figure(tmp_path):
    current = 1e-6 * (1 + 1e-4 * (GRID - 60) ** 2 / 100)
    order = np.random.default_rng(7).permutation(len(GRID))
    straight = drift.box_drift(read(sweep(tmp_path, GRID, current)))
    shuffled = drift.box_drift(read(sweep(tmp_path, GRID[order], current[order])))
    assert shuffled == pytest.approx(straight, rel=1e-12)


# REJECTED RECORDS

def test_record_without_27_c_fails(capsys):
    assert drift.main([str(CASES / "drift_no27.txt"), "--figure", "drift10_ppm"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err and "no point at 27 C" in captured.err


@pytest.mark.parametrize("temperatures, message", [
    (np.append(np.arange(-40, 121, 5), 27.0), "does not reach"),
    (np.append(np.arange(-35, 126, 5), 27.0), "does not reach"),
    (np.append(np.arange(-40, 131, 5), 27.0), "outside -40 to 125 C"),
    (np.append(np.arange(-40, 126, 5), [27.0, 27.0]), "2 points at 27 C"),
    (np.append(np.arange(-40, 126, 5), 27.4), "no point at 27 C"),
])
def test_bad_grid_fails(tmp_path, temperatures, message):
    record = read(sweep(tmp_path, temperatures, np.full(len(temperatures), 1e-5)))
    with pytest.raises(MeasurementError, match=message):
        drift.box_drift(record)


def test_reversed_ammeter_fails(tmp_path):
    record = read(sweep(tmp_path, GRID, np.full(len(GRID), 1e-5), np.full(len(GRID), -1e-5)))
    with pytest.raises(MeasurementError, match=r"'i\(vam1\)'.*ammeter's orientation"):
        drift.box_drift(record)
