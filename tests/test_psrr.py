from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, psrr, read
from meas.wrdata import write

CASES = Path(__file__).parent / "cases"
GRID = 10 * 10 ** (np.arange(0, 241) / 40)  # the bench's ac dec 40 10 10meg


def band_pass(frequency, peak, at):
    """First-order band-pass magnitude, which reaches exactly peak at frequency at."""
    ratio = frequency / at
    return 2 * peak * ratio / (1 + ratio ** 2)


def record(tmp_path, frequency, curves, nb=None, nc=None):
    path = tmp_path / "psrr.txt"
    columns = {f"psrr{index}": curve for index, curve in enumerate(curves)}
    columns["nb"] = band_pass(frequency, 200, 1e6) if nb is None else nb
    columns["nc"] = band_pass(frequency, 50, 1e6) if nc is None else nc
    write(path, "frequency", frequency, columns)
    return str(path)


def figures(out, name):
    return [float(text.split(" = ")[1])
            for text in out.splitlines() if text.startswith(f"{name} = ")]


# KNOWN ANSWERS

def test_band_pass_peak_and_its_frequency(tmp_path, capsys):
    curves = [band_pass(GRID, 320, 10 ** 6.6)] * 4  # on the grid, 3.98 MHz
    assert psrr.main([record(tmp_path, GRID, curves)]) == 0
    out = capsys.readouterr().out
    assert figures(out, "psrr_pct_per_v") == pytest.approx([320] * 4, rel=1e-6)
    assert figures(out, "psrr_peak_hz") == pytest.approx([10 ** 6.6] * 4, rel=1e-6)


def test_line_voltages_at_the_peak(tmp_path, capsys):
    curves = [band_pass(GRID, 10, 1e5)] * 4
    nb = 0.5 + GRID / 1e6  # 0.6 mV/V at 100 kHz
    nc = 2.0 - GRID / 1e7  # 1.99 mV/V at 100 kHz
    assert psrr.main([record(tmp_path, GRID, curves, nb, nc)]) == 0
    out = capsys.readouterr().out
    assert figures(out, "nb_mv_per_v") == pytest.approx([0.6], rel=1e-6)
    assert figures(out, "nc_mv_per_v") == pytest.approx([1.99], rel=1e-6)


def test_peak_at_the_top_of_the_band(tmp_path):
    rising = 3 * GRID / 1e6  # 30 %/V at 10 MHz
    found = psrr.peaks(read(record(tmp_path, GRID, [rising] * 4)))
    assert [value for pair in found for value in pair] == pytest.approx([30, 1e7] * 4, rel=1e-6)


def test_points_outside_the_band_are_ignored(tmp_path):
    wide = 10 ** np.linspace(0, 8, 321)  # 1 Hz to 100 MHz
    curves = [band_pass(wide, 500, 3e7) + band_pass(wide, 4, 1e3)] * 4
    value, frequency = psrr.peaks(read(record(tmp_path, wide, curves)))[0]
    assert frequency == pytest.approx(1e7, rel=1e-6)
    assert value == pytest.approx(500 * 2 * (1 / 3) / (1 + 1 / 9) + 4 * 2 * 1e4 / (1 + 1e8), rel=1e-6)


# EACH OUTPUT AND THE WORST

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_output_keeps_its_own_peak(tmp_path, capsys, order):
    shapes = [(band_pass(GRID, 40, 1e4), 40, 1e4), (band_pass(GRID, 9, 1e6), 9, 1e6)]
    chosen = [shapes[index] for index in order] * 2
    nb = GRID / 1e4  # 1 mV/V at 10 kHz, 100 mV/V at 1 MHz
    assert psrr.main([record(tmp_path, GRID, [curve for curve, _, _ in chosen], nb=nb)]) == 0
    out = capsys.readouterr().out
    assert figures(out, "psrr_pct_per_v") == pytest.approx([peak for _, peak, _ in chosen], rel=1e-6)
    assert figures(out, "psrr_peak_hz") == pytest.approx([at for _, _, at in chosen], rel=1e-6)
    assert figures(out, "nb_mv_per_v") == pytest.approx([1], rel=1e-6)  # at the worst, 10 kHz


# REJECTED RECORDS

@pytest.mark.parametrize("frequency, message", [
    (GRID[GRID >= 20], "does not reach both 10 and 1e\\+07 Hz"),
    (GRID[GRID <= 5e6], "does not reach both"),
    (10 * 10 ** (np.arange(0, 121) / 20 * 1.05), "coarser than 20 points a decade"),
    (GRID[::-1], "positive and rising"),
])
def test_bad_sweep_fails(tmp_path, capsys, frequency, message):
    path = record(tmp_path, frequency, [band_pass(frequency, 10, 1e5)] * 4)
    with pytest.raises(MeasurementError, match=message):
        psrr.load(path)
    assert psrr.main([path]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith(f"error: {path}: ")


def test_missing_ac_source_fails(tmp_path, capsys):
    assert psrr.main([record(tmp_path, GRID, [np.zeros(len(GRID))] * 4)]) == 2
    assert "AC source on VDD" in capsys.readouterr().err


def test_negative_magnitude_fails(tmp_path, capsys):
    curves = [band_pass(GRID, 10, 1e5)] * 3 + [-band_pass(GRID, 10, 1e5)]
    assert psrr.main([record(tmp_path, GRID, curves)]) == 2
    assert "column 'psrr3' goes negative" in capsys.readouterr().err


def test_missing_line_column_fails(tmp_path, capsys):
    path = tmp_path / "psrr.txt"
    write(path, "frequency", GRID, {f"psrr{index}": GRID for index in range(4)} | {"nb": GRID})
    assert psrr.main([str(path)]) == 2
    assert "no column 'nc'" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("psrr_short.txt", ": sweep runs from 10 to 1e+06 Hz and does not reach"),
    ("psrr_garbled.txt", ":101: 4 fields where the header names 7"),
    ("absent.txt", ": file is missing"),
])
def test_garbled_file_fails(capsys, case, message):
    path = str(CASES / case)
    assert psrr.main([path]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith(f"error: {path}{message}")
