import numpy as np
import pytest

from meas import MeasurementError, line, read
from meas.wrdata import write

SUPPLY = np.linspace(1.62, 1.98, 37)


def sweep(tmp_path, supply, *currents):
    path = tmp_path / "line.txt"
    write(path, "v-sweep", supply,
          {f"i(vam{index})": current for index, current in enumerate(currents)})
    return str(path)


def test_known_slopes_both_directions(tmp_path, capsys):
    rising = 9e-6 + 0.5e-6 * SUPPLY  # 0.5 uA/V over 9.9 uA at 1.8 V
    falling = 11e-6 - 1e-6 * SUPPLY  # 1 uA/V over 9.2 uA at 1.8 V
    assert line.main([sweep(tmp_path, SUPPLY, rising, falling)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"line_pct_per_v = {0.5 / 9.9 * 100:.6g}",
        f"line_pct_per_v = {1 / 9.2 * 100:.6g}",
    ]


def test_bowed_output_uses_box_span(tmp_path):
    current = 10e-6 * (1 - 0.02 * ((SUPPLY - 1.7) / 0.28) ** 2)  # peak at 1.7 V, -2 % at 1.98 V
    nominal = 10e-6 * (1 - 0.02 * (0.1 / 0.28) ** 2)
    expected = 10e-6 * 0.02 / nominal / 0.36 * 100
    assert line.line_regulation(read(sweep(tmp_path, SUPPLY, current))) == pytest.approx(
        [expected], rel=1e-6)


@pytest.mark.parametrize("supply, message", [
    (np.linspace(1.62, 1.98, 10), "no point at 1.8 V"),
    (np.linspace(1.62, 1.95, 34), "does not reach"),
    (np.linspace(1.6, 1.98, 39), "outside 1.62 to 1.98 V"),
])
def test_bad_sweep_fails(tmp_path, supply, message):
    record = read(sweep(tmp_path, supply, np.full(len(supply), 1e-5)))
    with pytest.raises(MeasurementError, match=message):
        line.line_regulation(record)


def test_reversed_ammeter_fails(tmp_path, capsys):
    assert line.main([sweep(tmp_path, SUPPLY, -np.full(37, 1e-5))]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "ammeter's orientation" in captured.err
