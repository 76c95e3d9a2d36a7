import numpy as np
import pytest

from meas import MeasurementError, disturb, read
from meas.wrdata import write

TIME = np.linspace(0, 500e-9, 1001)  # 0.5 ns steps
AT = 100e-9


def corners(*points):
    """Piecewise-linear current through (ns after the event, uA) corners, with a large start-up
    excursion before the event that must not count."""
    times, currents = zip(*points)
    signal = np.interp(TIME, AT + np.array(times) * 1e-9, np.array(currents) * 1e-6)
    signal[(TIME > 20e-9) & (TIME < 30e-9)] *= 3
    return signal


DIP = corners((0, 10), (10, 8), (50, 10))  # 20 %, back within 1 % at 48 ns
BUMP = corners((0, 10), (5, 10.5), (25, 10))  # 5 %, at 21 ns
SMALL = corners((0, 1), (20, 0.97), (80, 1))  # 3 %, at 60 ns
EXPECTED = {"dip": (20, 48), "bump": (5, 21), "small": (3, 60)}


def record(tmp_path, signals):
    path = tmp_path / "disturb.txt"
    write(path, "time", TIME, {f"i(vam{k})": signal for k, signal in enumerate(signals)})
    return str(path)


@pytest.mark.parametrize("order", [("dip", "bump", "small"), ("small", "bump", "dip")])
def test_known_disturbances(tmp_path, capsys, order):
    signals = {"dip": DIP, "bump": BUMP, "small": SMALL}
    assert disturb.main([record(tmp_path, [signals[name] for name in order]),
                         "--at", str(AT)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert names == ["disturb_pct", "settle1_ns"] * 3
    expected = [value for name in order for value in EXPECTED[name]]
    assert values == pytest.approx(expected, rel=1e-5)


def test_undisturbed_output_settles_at_once(tmp_path):
    flat = corners((0, 10), (400, 10))
    assert disturb.disturbances(read(record(tmp_path, [flat])), AT) == [(0, 0)]


def test_lasting_shift_fails(tmp_path):
    shifted = corners((0, 10), (10, 8), (50, 9.8), (400, 9.8))
    with pytest.raises(MeasurementError, match="more than 1 % from its value 1e-05 A"):
        disturb.disturbances(read(record(tmp_path, [DIP, shifted])), AT)


def test_event_outside_record_fails(tmp_path, capsys):
    assert disturb.main([record(tmp_path, [DIP]), "--at", "600e-9"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "outside the record" in captured.err


def test_reversed_ammeter_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ammeter's orientation"):
        disturb.disturbances(read(record(tmp_path, [DIP, -BUMP])), AT)
