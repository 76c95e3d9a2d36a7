import math

import numpy as np
import pytest

from meas import MeasurementError, read, step
from meas.wrdata import write

TIME = np.linspace(0, 10e-6, 10001)
AT = 1e-6
NATURAL = 2 * math.pi * 1e6


def pole_pair(zeta, before, after):
    """Step response of a closed-loop pole pair, with a start-up spike before the step."""
    elapsed = np.clip(TIME - AT, 0, None)
    damped = NATURAL * math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * NATURAL * elapsed) / math.sqrt(1 - zeta ** 2) * np.sin(
        damped * elapsed + math.acos(zeta))
    signal = before + (after - before) * shape
    signal[(TIME > 0.2e-6) & (TIME < 0.3e-6)] = before + 5 * (after - before)
    return signal


def record(tmp_path, *signals):
    path = tmp_path / "step.txt"
    write(path, "time", TIME, {f"i(vam{k})": signal for k, signal in enumerate(signals)})
    return str(path)


# Textbook pairs for a pole pair: zeta 0.5 gives 16.3 % and 51.8 deg, zeta 0.7 gives 4.60 %
# and 65.2 deg.
@pytest.mark.parametrize("zeta, overshoot, margin", [(0.5, 16.303, 51.827), (0.7, 4.599, 65.156)])
@pytest.mark.parametrize("before, after", [(10e-6, 10.5e-6), (10e-6, 9.5e-6)], ids=["up", "down"])
def test_pole_pair_step(tmp_path, capsys, zeta, overshoot, margin, before, after):
    assert step.main([record(tmp_path, pole_pair(zeta, before, after)), "--at", str(AT)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["overshoot_pct", "step_pm_deg"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(overshoot, abs=0.01)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(margin, abs=0.02)


def test_no_overshoot_gives_critical_damping_bound(tmp_path):
    signal = 1e-5 + 1e-7 * (1 - np.exp(-np.clip(TIME - AT, 0, None) * NATURAL))
    percent = step.overshoot(read(record(tmp_path, signal)), AT)
    assert percent == 0
    assert step.second_order_margin(percent) == pytest.approx(76.345, abs=0.01)


def test_flat_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no step"):
        step.overshoot(read(record(tmp_path, np.full(len(TIME), 1e-5))), AT)


def test_two_signals_fail(tmp_path):
    signal = pole_pair(0.5, 1e-5, 1.1e-5)
    with pytest.raises(MeasurementError, match="2 signal columns"):
        step.overshoot(read(record(tmp_path, signal, signal)), AT)


def test_step_outside_record_fails(tmp_path, capsys):
    assert step.main([record(tmp_path, pole_pair(0.5, 1e-5, 1.1e-5)), "--at", "20e-6"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "outside the record" in captured.err
