from pathlib import Path

import numpy as np
import pytest

from meas.wrdata import MeasurementError, read
from trim import bench

CASES = Path(__file__).parent / "cases"


# CODES

def test_bits_of_the_reset_code():
    assert bench.bits(71) == [1, 1, 1, 0, 0, 0, 1]
    assert bench.bits(0) == [0] * 7
    assert bench.bits(127) == [1] * 7


@pytest.mark.parametrize("code", [-1, 128, 1.5, "71"])
def test_bits_refuse_a_code_outside_the_register(code):
    with pytest.raises(MeasurementError):
        bench.bits(code)


# SWEEP
# tests/cases/trim_sweep.txt: R from 1.25 to 0.80 R0 in 127 equal steps, I = 10 uA (R / R0)^-1.35,
# output k scaled by 1 + 0.001 k

def test_search_and_steps_on_a_known_sweep():
    currents = bench.sweep_table(read(CASES / "trim_sweep.txt"))
    assert currents.shape == (4, 128)
    # the mean gain of 1.0015 moves the nearest code from 71 to 70 (9.988 uA against 10.036 uA)
    assert bench.closest_code(currents, 10e-6) == 70
    nonmonotonic, largest = bench.steps(currents)
    assert nonmonotonic == 0
    assert largest == pytest.approx((0.80 + 0.45 / 127) ** 1.35 / 0.80 ** 1.35 * 100 - 100, rel=1e-4)


def test_a_swapped_pair_of_codes_is_counted_at_every_output():
    currents = bench.sweep_table(read(CASES / "trim_sweep.txt"))
    currents[:, [63, 64]] = currents[:, [64, 63]]
    nonmonotonic, _ = bench.steps(currents)
    assert nonmonotonic == 4


def test_a_sweep_with_a_missing_code_fails():
    with pytest.raises(MeasurementError, match="every code"):
        bench.sweep_table(read(CASES / "trim_sweep_gap.txt"))


def test_a_negative_current_fails(tmp_path):
    text = (CASES / "trim_sweep.txt").read_text().replace("7.39897368e-06", "-7.39897368e-06", 1)
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="negative"):
        bench.sweep_table(read(path))


# ERROR

def test_trim_error_takes_the_worst_output_of_either_range():
    error = bench.trim_error([(10e-6, [10.05e-6, 9.97e-6]), (1e-6, [0.99e-6, 1.004e-6])])
    assert error == pytest.approx(1.0)


# SWITCHES

SEGMENTS = np.array([23050, 11530, 5770, 2890, 1450, 730, 370])  # bit 6 first, Ohm


def nodes(current, resistances):
    """Node voltages from B6 down to B0 for a chain ending at ground."""
    return current * np.cumsum(resistances[::-1])[::-1]


def test_on_resistance_of_seven_closed_switches():
    closed = SEGMENTS * 20 / (SEGMENTS + 20)
    ron = bench.on_resistance(8e-6, nodes(8e-6, SEGMENTS), 12e-6, nodes(12e-6, closed))
    assert ron == pytest.approx(140, rel=1e-9)


def test_on_resistance_refuses_a_node_below_its_neighbour():
    open_nodes = nodes(8e-6, SEGMENTS)
    open_nodes[[2, 3]] = open_nodes[[3, 2]]
    with pytest.raises(MeasurementError, match="not above"):
        bench.on_resistance(8e-6, open_nodes, 12e-6, nodes(12e-6, SEGMENTS / 100))


def test_on_resistance_refuses_a_dead_resistor():
    with pytest.raises(MeasurementError, match="no current"):
        bench.on_resistance(0.0, nodes(8e-6, SEGMENTS), 12e-6, nodes(12e-6, SEGMENTS / 100))


# COMMAND

def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2
    assert "not set" in capsys.readouterr().err
