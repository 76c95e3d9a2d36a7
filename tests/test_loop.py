import math
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, loop, read
from meas.wrdata import write

CASES = Path(__file__).parent / "cases"
CROSSOVER = 1e6
OUTPUT_RESISTANCE = 17e3  # driver, comparable with the load near crossover
LOAD_RESISTANCE = 100e3


# CIRCUIT MODEL

def solve_runs(frequency, gain, load):
    """Raw v(pga), v(pgb), i(vinj) of both runs for a driver E = -gain v(pgb) behind the output
    resistance, feeding the load at pgb, with ngspice's source conventions.

    Unknowns: v(d), v(pga), v(pgb), i(e), i(vinj). A voltage source's current flows into its
    positive node and through it, so i(vinj) runs from pgb to pga.
    """
    conductance = 1 / OUTPUT_RESISTANCE
    runs = []
    for vinj, iinj in ((1, 0), (0, 1)):
        pga, pgb, current = [], [], []
        for k in range(len(frequency)):
            matrix = np.array([
                [conductance, -conductance, 0, 1, 0],           # KCL at d
                [-conductance, conductance, 0, 0, -1],          # KCL at pga
                [0, 0, 1 / load[k], 0, 1],                      # KCL at pgb
                [1, 0, gain[k], 0, 0],                          # E d 0 0 pgb gain
                [0, -1, 1, 0, 0],                               # Vinj pgb pga
            ], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([0, 0, iinj, 0, vinj], dtype=complex))
            pga.append(solution[1])
            pgb.append(solution[2])
            current.append(solution[4])
        runs.append({"v(pga)": np.array(pga), "v(pgb)": np.array(pgb),
                     "i(vinj)": np.array(current)})
    return runs


def load_impedance(frequency, capacitance):
    return 1 / (1 / LOAD_RESISTANCE + 2j * math.pi * frequency * capacitance)


def write_runs(tmp_path, frequency, runs):
    paths = []
    for label, columns in zip(("v", "i"), runs):
        path = tmp_path / f"loop_{label}.txt"
        write(path, "frequency", frequency, columns)
        paths.append(str(path))
    return paths


def pole_pair_and_zero(margin):
    """Driver gain and load capacitance for a loop crossing at 1 MHz with the given margin.

    T = A0 k (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)): the driver has the first pole (1 kHz) and
    the zero (5 MHz), the load the second pole, placed to give the margin at 1 MHz.
    """
    first_pole, zero = 1e3, 5e6
    second_angle = (180 - margin - math.degrees(math.atan(CROSSOVER / first_pole))
                    + math.degrees(math.atan(CROSSOVER / zero)))
    second_pole = CROSSOVER / math.tan(math.radians(second_angle))
    parallel = OUTPUT_RESISTANCE * LOAD_RESISTANCE / (OUTPUT_RESISTANCE + LOAD_RESISTANCE)
    capacitance = 1 / (2 * math.pi * second_pole * parallel)
    divider = LOAD_RESISTANCE / (LOAD_RESISTANCE + OUTPUT_RESISTANCE)
    shape = (abs(1 + 1j * CROSSOVER / zero)
             / abs((1 + 1j * CROSSOVER / first_pole) * (1 + 1j * CROSSOVER / second_pole)))
    dc_gain = 1 / (divider * shape)

    def gain(frequency):
        jf = 1j * frequency
        return dc_gain * (1 + jf / zero) / (1 + jf / first_pole)
    return gain, capacitance


def model_loop(frequency, margin):
    gain, capacitance = pole_pair_and_zero(margin)
    return gain(frequency), load_impedance(frequency, capacitance)


# SIGNS OF THE RETURN RATIOS

def test_return_ratio_signs_match_the_circuit():
    frequency = np.array([1, 1e5, 1e6, 1e7])
    gain, load = model_loop(frequency, 60)
    voltage_run, current_run = solve_runs(frequency, gain, load)

    voltage_ratio = loop.voltage_return_ratio(voltage_run["v(pga)"], voltage_run["v(pgb)"])
    current_ratio = loop.current_return_ratio(current_run["i(vinj)"])
    assert voltage_ratio == pytest.approx(gain + OUTPUT_RESISTANCE / load, rel=1e-9)
    assert current_ratio == pytest.approx((1 + gain) * load / OUTPUT_RESISTANCE, rel=1e-9)

    combined = loop.combine(voltage_ratio, current_ratio)
    assert combined == pytest.approx(gain * load / (load + OUTPUT_RESISTANCE), rel=1e-9)
    assert combined[0].real > 1 and abs(combined[0].imag) < 0.01 * combined[0].real

    # driver current reaches pgb against i(vinj)'s direction in the voltage run
    driven = (voltage_run["v(pgb)"] / load)[0]
    assert voltage_run["i(vinj)"][0] == pytest.approx(-driven, rel=1e-9)


# KNOWN MARGINS

@pytest.mark.parametrize("margin", [45, 60])
def test_known_margin_from_two_runs(tmp_path, capsys, margin):
    frequency = np.logspace(2, 9, 7 * 40 + 1)
    gain, load = model_loop(frequency, margin)
    assert loop.main(write_runs(tmp_path, frequency, solve_runs(frequency, gain, load))) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["phase_margin_deg", "crossover_hz"]
    assert float(printed["phase_margin_deg"]) == pytest.approx(margin, abs=0.05)
    assert float(printed["crossover_hz"]) == pytest.approx(CROSSOVER, rel=2e-3)


@pytest.mark.parametrize("margin", [45, 60])
def test_voltage_ratio_alone_misreads_margin(margin):
    # The driver's output resistance is not small against the load, so Tv by itself is off.
    frequency = np.logspace(2, 9, 7 * 40 + 1)
    gain, load = model_loop(frequency, margin)
    voltage_run, _ = solve_runs(frequency, gain, load)
    voltage_only, _ = loop.phase_margin(
        frequency, loop.voltage_return_ratio(voltage_run["v(pga)"], voltage_run["v(pgb)"]))
    assert abs(voltage_only - margin) > 3


def test_simulator_records():
    # Element values of the deck beside the records.
    frequency = np.logspace(5, 7, 20001)
    s = 2j * math.pi * frequency
    gain = 1000 * (1 + s * 20 * 1.5915e-9) / (1 + s * 100020 * 1.5915e-9)
    load = 1 / (1 / 100e3 + s * 10e-12)
    expected = gain * load / (load + 17e3)
    k = int(np.flatnonzero(np.abs(expected) < 1)[0])

    voltage_run = read(CASES / "loop_tian_v.txt")
    current_run = read(CASES / "loop_tian_i.txt")
    measured = loop.loop_gain(voltage_run, current_run)
    margin, crossover = loop.phase_margin(voltage_run.scale, measured)
    assert margin == pytest.approx(180 + np.degrees(np.angle(expected[k])), abs=0.05)
    assert crossover == pytest.approx(frequency[k], rel=1e-3)


# SEVERAL CROSSINGS

def shaped_loop(magnitude_points, phase_points):
    """Loop with log|T| and phase piecewise linear in log f, so interpolation is exact."""
    frequency = np.logspace(3, 9, 6 * 40 + 1)
    x = np.log10(frequency)
    magnitude = 10 ** np.interp(x, *zip(*magnitude_points))
    phase = np.radians(np.interp(x, *zip(*phase_points)))
    target = magnitude * np.exp(1j * phase)
    load = load_impedance(frequency, 1e-12)
    gain = target * (load + OUTPUT_RESISTANCE) / load
    return frequency, gain, load


MAGNITUDE_THREE = [(3, 2), (5.0, 0.1), (5.2, -0.1), (5.4, -0.1), (5.6, 0.1), (5.8, 0.1),
                   (6.0, -0.1), (9, -3.1)]  # unity at 10^5.1 down, 10^5.5 up, 10^5.9 down


@pytest.mark.parametrize("first, last, expected", [
    (-130, -145, (35, 10 ** 5.9)),  # worst crossing last
    (-145, -130, (35, 10 ** 5.1)),  # worst crossing first
])
def test_worst_of_several_crossings(tmp_path, capsys, first, last, expected):
    phase = [(3, -60), (5.0, first + 5), (5.2, first - 5), (5.4, -115), (5.6, -105),
             (5.8, last + 5), (6.0, last - 5), (9, -170)]
    frequency, gain, load = shaped_loop(MAGNITUDE_THREE, phase)
    assert loop.main(write_runs(tmp_path, frequency, solve_runs(frequency, gain, load))) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"phase_margin_deg = {expected[0]:.6g}", f"crossover_hz = {expected[1]:.6g}"]


def test_phase_beyond_minus_180_gives_negative_margin(tmp_path):
    magnitude = [(3, 2), (6.0, 0.1), (6.2, -0.1), (9, -3)]
    phase = [(3, -60), (5, -150), (6.0, -195), (6.2, -205), (9, -250)]
    frequency, gain, load = shaped_loop(magnitude, phase)
    paths = write_runs(tmp_path, frequency, solve_runs(frequency, gain, load))
    margin, crossover = loop.phase_margin(frequency, loop.loop_gain(*map(read, paths)))
    assert margin == pytest.approx(-20, abs=1e-4)
    assert crossover == pytest.approx(10 ** 6.1, rel=1e-6)


# REJECTED RECORDS

def test_swapped_files_fail(tmp_path, capsys):
    frequency = np.logspace(2, 9, 141)
    gain, load = model_loop(frequency, 60)
    voltage_path, current_path = write_runs(tmp_path, frequency, solve_runs(frequency, gain, load))
    assert loop.main([current_path, voltage_path]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "swapped" in captured.err


def test_reversed_voltage_source_fails(tmp_path):
    # Vinj written as "vinj pga pgb": the linear circuit's node voltages all change sign.
    frequency = np.logspace(2, 9, 141)
    gain, load = model_loop(frequency, 60)
    voltage_run, current_run = solve_runs(frequency, gain, load)
    reversed_run = {name: -values for name, values in voltage_run.items()}
    paths = write_runs(tmp_path, frequency, [reversed_run, current_run])
    with pytest.raises(MeasurementError, match=r"v\(pgb\) - v\(pga\) is -1.*Vinj reversed"):
        loop.loop_gain(*map(read, paths))


def test_positive_feedback_fails(tmp_path):
    frequency = np.logspace(2, 9, 141)
    gain, load = model_loop(frequency, 60)
    paths = write_runs(tmp_path, frequency, solve_runs(frequency, -gain, load))
    with pytest.raises(MeasurementError, match="positive feedback"):
        loop.phase_margin(frequency, loop.loop_gain(*map(read, paths)))


@pytest.mark.parametrize("low, high, message", [
    (7, 9, "not above 1"),
    (2, 5, "never falls below 1"),
])
def test_sweep_missing_a_side_of_crossover_fails(tmp_path, low, high, message):
    frequency = np.logspace(low, high, 41)
    gain, load = model_loop(frequency, 60)
    paths = write_runs(tmp_path, frequency, solve_runs(frequency, gain, load))
    with pytest.raises(MeasurementError, match=message):
        loop.phase_margin(frequency, loop.loop_gain(*map(read, paths)))


def test_real_columns_fail(tmp_path):
    path = tmp_path / "dc.txt"
    write(path, "frequency", [1e3, 1e4], {"v(pga)": [1, 2], "v(pgb)": [1, 2], "i(vinj)": [0, 0]})
    with pytest.raises(MeasurementError, match="is real"):
        loop.load_run(path)


def test_different_frequency_points_fail(tmp_path):
    frequency = np.logspace(2, 9, 141)
    gain, load = model_loop(frequency, 60)
    voltage_run, current_run = solve_runs(frequency, gain, load)
    write(tmp_path / "v.txt", "frequency", frequency, voltage_run)
    write(tmp_path / "i.txt", "frequency", frequency * 1.01, current_run)
    with pytest.raises(MeasurementError, match="different frequency points"):
        loop.loop_gain(read(tmp_path / "v.txt"), read(tmp_path / "i.txt"))
