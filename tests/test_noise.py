import math
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, noise, read
from meas.wrdata import write

CASES = Path(__file__).parent / "cases"
GRID = 1e3 * 10 ** (np.arange(0, 81) / 20)  # the bench's dec 20 1k 10meg
BOLTZMANN = 1.380649e-23


def low_pass(frequency, floor, corner):
    """First-order low-pass current noise density in A/sqrt(Hz)."""
    return floor / np.sqrt(1 + (frequency / corner) ** 2)


def low_pass_rms(floor, corner, low=1e3, high=1e7):
    return math.sqrt(floor ** 2 * corner * (math.atan(high / corner) - math.atan(low / corner)))


def record(tmp_path, frequency, densities, currents, shares):
    """A noise record with one density, DC current and own-unit power share for each output."""
    path = tmp_path / "noise.txt"
    columns = {f"noise{index}": density for index, density in enumerate(densities)}
    columns |= {f"rel{index}": density / current
                for index, (density, current) in enumerate(zip(densities, currents))}
    columns |= {f"units{index}": density * math.sqrt(share)
                for index, (density, share) in enumerate(zip(densities, shares))}
    write(path, "frequency", frequency, columns)
    return str(path)


def figures(out, name):
    return [float(text.split(" = ")[1])
            for text in out.splitlines() if text.startswith(f"{name} = ")]


# KNOWN ANSWERS

def test_first_order_density(tmp_path, capsys):
    density = low_pass(GRID, 30e-12, 300e3)
    path = record(tmp_path, GRID, [density] * 4, [10e-6] * 4, [0.25] * 4)
    assert noise.main([path, "--name", "noise10"]) == 0
    out = capsys.readouterr().out
    expected = low_pass_rms(30e-12, 300e3) / 10e-6 * 1e6  # 2.9 % of 10 uA
    assert figures(out, "noise10_ppm") == pytest.approx([expected] * 4, rel=1e-3)
    assert figures(out, "noise10_units_pct") == pytest.approx([25] * 4, rel=1e-6)


def test_flicker_density_is_exact(tmp_path):
    # 1/f power integrates to K ln(10^4) over the band, with any grid
    density = np.sqrt(1e-18 / GRID)
    figures = noise.output_noise(read(record(tmp_path, GRID, [density] * 4, [1e-6] * 4, [1] * 4)))
    expected = math.sqrt(1e-18 * math.log(1e4)) / 1e-6 * 1e6
    assert [ppm for ppm, _ in figures] == pytest.approx([expected] * 4, rel=1e-9)
    assert [share for _, share in figures] == pytest.approx([100] * 4, rel=1e-9)


def test_rc_nodes_from_ngspice():
    # tests/cases/noise_rc.sp: kT/C-limited thermal noise of four RC nodes
    figures = noise.output_noise(read(CASES / "noise_rc.txt"))
    expected = []
    for index, resistance in enumerate([10e3, 20e3, 40e3, 5e3]):
        corner = 1 / (2 * math.pi * resistance * 100e-12)
        floor = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
        expected.append(low_pass_rms(floor, corner) / ((index + 1) * 1e-6) * 1e6)
    assert [ppm for ppm, _ in figures] == pytest.approx(expected, rel=1e-3)
    assert [share for _, share in figures] == pytest.approx([100 / 3] * 4, rel=1e-5)


def test_band_is_cut_at_exactly_1k_and_10m(tmp_path):
    wide = 100 * 10 ** (np.arange(0, 121) / 20)  # 100 Hz to 100 MHz
    density = low_pass(wide, 20e-12, 1e5)
    figures = noise.output_noise(read(record(tmp_path, wide, [density] * 4, [10e-6] * 4, [0.5] * 4)))
    expected = low_pass_rms(20e-12, 1e5) / 10e-6 * 1e6
    assert [ppm for ppm, _ in figures] == pytest.approx([expected] * 4, rel=1e-3)


def test_band_ends_between_points(tmp_path):
    # 23 points a decade from 700 Hz puts neither band end on a point
    grid = 700 * 10 ** (np.arange(0, 100) / 23)
    density = np.sqrt(4e-22 / grid)
    figures = noise.output_noise(noise.load(record(tmp_path, grid, [density] * 4, [1e-6] * 4, [1] * 4)))
    expected = math.sqrt(4e-22 * math.log(1e4)) / 1e-6 * 1e6
    assert [ppm for ppm, _ in figures] == pytest.approx([expected] * 4, rel=1e-9)


# EACH OUTPUT

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_output_keeps_its_own_figures(tmp_path, capsys, order):
    outputs = [(low_pass(GRID, 30e-12, 300e3), 10e-6, 0.2), (low_pass(GRID, 6e-12, 1e6), 1e-6, 0.7)]
    chosen = [outputs[index] for index in order] * 2
    path = record(tmp_path, GRID, *zip(*chosen))
    assert noise.main([path, "--name", "noise1"]) == 0
    out = capsys.readouterr().out
    expected = {0: low_pass_rms(30e-12, 300e3) / 10e-6 * 1e6, 1: low_pass_rms(6e-12, 1e6) / 1e-6 * 1e6}
    assert figures(out, "noise1_ppm") == pytest.approx([expected[index] for index in order] * 2, rel=1e-3)
    assert figures(out, "noise1_units_pct") == pytest.approx(
        [[20, 70][index] for index in order] * 2, rel=1e-6)


# REJECTED RECORDS

@pytest.mark.parametrize("frequency, message", [
    (GRID[GRID >= 1.5e3], "does not reach both 1000 and 1e\\+07 Hz"),
    (GRID[GRID <= 5e6], "does not reach both"),
    (1e3 * 10 ** (np.arange(0, 41) / 10), "coarser than 20 points a decade"),
    (GRID[:1], "1 frequency point"),
])
def test_bad_sweep_fails(tmp_path, capsys, frequency, message):
    density = low_pass(frequency, 30e-12, 300e3)
    path = record(tmp_path, frequency, [density] * 4, [10e-6] * 4, [0.5] * 4)
    with pytest.raises(MeasurementError, match=message):
        noise.load(path)
    assert noise.main([path, "--name", "noise10"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith(f"error: {path}: ")


def test_reversed_ammeter_fails(tmp_path, capsys):
    density = low_pass(GRID, 30e-12, 300e3)
    path = record(tmp_path, GRID, [density] * 4, [10e-6, 10e-6, -10e-6, 10e-6], [0.5] * 4)
    assert noise.main([path, "--name", "noise10"]) == 2
    assert "column 'rel2' is not positive" in capsys.readouterr().err


def test_relative_column_of_another_output_fails(tmp_path, capsys):
    path = tmp_path / "noise.txt"
    one, other = low_pass(GRID, 30e-12, 300e3), low_pass(GRID, 6e-12, 1e6)
    columns = {f"noise{index}": one for index in range(4)} | {f"rel{index}": one / 1e-5 for index in range(4)}
    columns["rel1"] = other / 1e-6
    columns |= {f"units{index}": one / 2 for index in range(4)}
    write(path, "frequency", GRID, columns)
    assert noise.main([str(path), "--name", "noise10"]) == 2
    assert "noise1 over rel1 varies" in capsys.readouterr().err


def test_units_above_the_whole_fail(tmp_path, capsys):
    density = low_pass(GRID, 30e-12, 300e3)
    path = record(tmp_path, GRID, [density] * 4, [10e-6] * 4, [0.5, 0.5, 1.2, 0.5])
    assert noise.main([path, "--name", "noise10"]) == 2
    assert "units2 carries 120% of the noise power of output 2" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("noise_nan.txt", ":22: field 'nan' is NaN or infinite"),
    ("psrr_short.txt", ": no column 'noise0'"),
    ("absent.txt", ": file is missing"),
])
def test_garbled_file_fails(capsys, case, message):
    path = str(CASES / case)
    assert noise.main([path, "--name", "noise10"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith(f"error: {path}{message}")


def test_figure_stem_is_checked(capsys):
    with pytest.raises(SystemExit):
        noise.main([str(CASES / "noise_rc.txt"), "--name", "noise 10"])
    assert "is not a figure name" in capsys.readouterr().err
