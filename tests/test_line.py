from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, line, read
from meas.wrdata import write

CASES = Path(__file__).parent / "cases"
SUPPLY = np.linspace(1.62, 1.98, 37)


def sweep(tmp_path, supply, *currents):
    path = tmp_path / "line.txt"
    write(path, "v-sweep", supply,
          {f"i(vam{index})": current for index, current in enumerate(currents)})
    return str(path)


def figures(out, name):
    return [float(text.split(" = ")[1])
            for text in out.splitlines() if text.startswith(f"{name} = ")]


# SECANT

def test_known_slopes_both_directions(tmp_path, capsys):
    rising = 9e-6 + 0.5e-6 * SUPPLY  # 0.5 uA/V over 9.9 uA at 1.8 V
    falling = 11e-6 - 1e-6 * SUPPLY  # 1 uA/V over 9.2 uA at 1.8 V
    assert line.main([sweep(tmp_path, SUPPLY, rising, falling)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"line_pct_per_v = {0.5 / 9.9 * 100:.6g}",
        f"line_pct_per_v = {1 / 9.2 * 100:.6g}",
        f"line_slope_pct_per_v = {0.5 / 9.9 * 100:.6g}",
        f"line_slope_pct_per_v = {1 / 9.2 * 100:.6g}",
    ]


def test_bowed_output_uses_box_span(tmp_path):
    current = 10e-6 * (1 - 0.02 * ((SUPPLY - 1.7) / 0.28) ** 2)  # peak at 1.7 V, -2 % at 1.98 V
    nominal = 10e-6 * (1 - 0.02 * (0.1 / 0.28) ** 2)
    expected = 10e-6 * 0.02 / nominal / 0.36 * 100
    assert line.line_regulation(read(sweep(tmp_path, SUPPLY, current))) == pytest.approx(
        [expected], rel=1e-6)


# LOCAL SLOPE
# The chord of a parabola between two points has the slope of its tangent at their midpoint,
# so the steepest step of these currents is known exactly.

LOW_END = 10e-6 * (1 + 0.2 * (1.98 - SUPPLY) ** 2)  # steepest from 1.62 V to 1.63 V
HIGH_END = 1e-6 * (1 - 0.05 * (SUPPLY - 1.62) ** 2)  # steepest from 1.97 V to 1.98 V
LOW_END_SLOPE = 0.2 * 2 * (1.98 - 1.625) / (1 + 0.2 * 0.18 ** 2) * 100  # 14.1 %/V
HIGH_END_SLOPE = 0.05 * 2 * (1.975 - 1.62) / (1 - 0.05 * 0.18 ** 2) * 100  # 3.56 %/V


def test_quadratic_steepest_at_low_end(tmp_path):
    record = read(sweep(tmp_path, SUPPLY, LOW_END))
    assert line.steepest_slopes(record) == pytest.approx([LOW_END_SLOPE], rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_output_keeps_its_own_worst(tmp_path, capsys, order):
    currents = [(LOW_END, LOW_END_SLOPE), (HIGH_END, HIGH_END_SLOPE)]
    chosen = [currents[index] for index in order]
    assert line.main([sweep(tmp_path, SUPPLY, *(current for current, _ in chosen))]) == 0
    slopes = figures(capsys.readouterr().out, "line_slope_pct_per_v")
    assert slopes == pytest.approx([slope for _, slope in chosen], rel=1e-5)


def test_finer_sweep_is_accepted(tmp_path):
    supply = np.linspace(1.62, 1.98, 73)
    record = read(sweep(tmp_path, supply, 9e-6 + 0.5e-6 * supply))
    assert line.steepest_slopes(record) == pytest.approx([0.5 / 9.9 * 100], rel=1e-6)


def test_local_step_shows_in_slope_only(tmp_path, capsys):
    smooth = 10e-6 * (1 + 0.01 * (SUPPLY - 1.8))  # 1 %/V
    stepped = smooth.copy()
    stepped[28] *= 0.999  # 1.9 V, inside the span of the others
    assert line.main([sweep(tmp_path, SUPPLY, smooth, stepped)]) == 0
    out = capsys.readouterr().out
    assert figures(out, "line_pct_per_v") == pytest.approx([1, 1], rel=1e-5)
    worst = (1 + 0.01 * 0.11 - 0.999 * (1 + 0.01 * 0.1)) / 0.01 * 100  # 1.9 V to 1.91 V
    assert figures(out, "line_slope_pct_per_v") == pytest.approx([1, worst], rel=1e-5)
    assert worst > 10


# REJECTED SWEEPS

def without(index):
    return np.delete(SUPPLY, index)


def swapped(first, second):
    supply = SUPPLY.copy()
    supply[[first, second]] = supply[[second, first]]
    return supply


GAP_AT_18 = np.concatenate([SUPPLY[:18], [1.795, 1.805], SUPPLY[19:]])


@pytest.mark.parametrize("supply, message", [
    (np.linspace(1.62, 1.98, 19), "step of 20 mV after 1.62 V, coarser than 10 mV"),
    (without(5), "step of 20 mV after 1.66 V"),
    (np.insert(SUPPLY, 10, SUPPLY[10]), "from 1.72 V to 1.72 V, where the sweep must rise"),
    (swapped(3, 4), "from 1.66 V to 1.65 V, where the sweep must rise"),
    (SUPPLY[::-1], "from 1.98 V to 1.97 V, where the sweep must rise"),
    (GAP_AT_18, "no point at 1.8 V"),
    (np.array([1.8]), "one supply point"),
    (np.linspace(1.62, 1.95, 34), "does not reach"),
    (np.linspace(1.6, 1.98, 39), "outside 1.62 to 1.98 V"),
])
def test_bad_sweep_fails(tmp_path, capsys, supply, message):
    path = sweep(tmp_path, supply, np.full(len(supply), 1e-5))
    with pytest.raises(MeasurementError, match=message):
        line.steepest_slopes(read(path))
    assert line.main([path]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith(f"error: {path}: ")


def test_secant_needs_the_nominal_point(tmp_path):
    record = read(sweep(tmp_path, np.linspace(1.62, 1.98, 10), np.full(10, 1e-5)))
    with pytest.raises(MeasurementError, match="no point at 1.8 V"):
        line.line_regulation(record)


@pytest.mark.parametrize("case, message", [
    ("line_nan.txt", ":20: field 'nan' is NaN or infinite"),
    ("line_short.txt", ": sweep runs from 1.62 to 1.75 V and does not reach"),
])
def test_garbled_file_fails(capsys, case, message):
    path = str(CASES / case)
    assert line.main([path]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith(f"error: {path}{message}")


def test_reversed_ammeter_fails(tmp_path, capsys):
    assert line.main([sweep(tmp_path, SUPPLY, -np.full(37, 1e-5))]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "ammeter's orientation" in captured.err
