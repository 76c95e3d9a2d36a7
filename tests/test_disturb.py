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


DIP = corners((0, 10), (10, 8), (50, 10))  # 20 %, back within 1 % at 48 ns and 0.5 % at 49 ns
BUMP = corners((0, 10), (5, 10.5), (25, 10))  # 5 %, at 21 ns and 23 ns
SMALL = corners((0, 1), (20, 0.97), (80, 1))  # 3 %, at 60 ns and 70 ns
EXPECTED = {"dip": (20, 48, 0.049), "bump": (5, 21, 0.023), "small": (3, 60, 0.070)}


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
    assert names == ["disturb_pct", "settle1_ns", "settle05_us"] * 3
    expected = [value for name in order for value in EXPECTED[name]]
    assert values == pytest.approx(expected, rel=1e-5)


def test_undisturbed_output_settles_at_once(tmp_path):
    flat = corners((0, 10), (400, 10))
    assert disturb.disturbances(read(record(tmp_path, [flat])), AT) == [(0, 0, 0)]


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


# FILTER TIME CONSTANTS

LONG = np.linspace(0, 100e-6, 20001)  # 5 ns steps
EVENT = 20e-6


def recovery(drop_pct, time_constant, value=10e-6):
    """Output that falls by drop_pct at the event and comes back with one time constant."""
    elapsed = LONG - EVENT
    signal = np.full(len(LONG), value)
    later = elapsed > 0
    signal[later] *= 1 - drop_pct / 100 * np.exp(-elapsed[later] / time_constant)
    return signal


def long_record(tmp_path, columns):
    path = tmp_path / "range_down.txt"
    write(path, "time", LONG, columns)
    return str(path)


# 2 % with 10 us is back within 1 % after 10 ln 2 us and within 0.5 % after 10 ln 4 us,
# 1.5 % with 3 us after 3 ln 1.5 us and 3 ln 3 us.
SLOW = (recovery(2, 10e-6), (2, 6931.5, 13.863))
FAST = (recovery(1.5, 3e-6), (1.5, 1216.4, 3.2958))


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)], ids=["slow first", "fast first"])
def test_recovery_through_the_filter(tmp_path, capsys, order):
    columns = {f"i{k}": signal for k, (signal, _) in enumerate(order)}
    assert disturb.main([long_record(tmp_path, columns), "--at", str(EVENT)]) == 0
    values = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()]
    expected = [value for _, figures in order for value in figures]
    assert values == pytest.approx(expected, rel=2e-3)


def test_output_still_off_at_the_end_fails(tmp_path):
    # 2 % with 100 us ends near 0.9 %: inside the 1 % band, outside the 0.5 % band
    columns = {"i1": recovery(1.5, 3e-6), "i2": recovery(2, 100e-6)}
    with pytest.raises(MeasurementError, match="'i2' ends at .* more than 0.5 % from its value"):
        disturb.disturbances(read(long_record(tmp_path, columns)), EVENT)


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "range_up.txt"
    path.write_text(" time i1 i2\n 0 1e-5 1e-5\n 1e-6 1e-5\n 2e-6 1e-5 1e-5\n")
    assert disturb.main([str(path), "--at", "1e-6"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "3: 2 fields where the header names 3" in captured.err


# BYPASS OF THE FILTER

def bypass_gate(opens):
    """Gate over the supply: rises with the supply ramp to 10 us, falls in 1 us at opens."""
    return np.interp(LONG, [0, 10e-6, opens, opens + 1e-6, 100e-6], [0, 1, 1, 0, 0])


def test_bypass_opened_before_the_event(tmp_path, capsys):
    columns = {"i1": recovery(2, 10e-6), "bypass": bypass_gate(12e-6)}  # half at 12.5 us
    assert disturb.main([long_record(tmp_path, columns), "--at", str(EVENT),
                         "--bypass", "bypass"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "bypass_lead_us", "disturb_pct", "settle1_ns", "settle05_us"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(7.5, rel=1e-4)


@pytest.mark.parametrize("opens", [19.8e-6, 30e-6], ids=["during the event", "after it"])
def test_bypass_closed_at_the_event_fails(tmp_path, opens):
    columns = {"i1": recovery(2, 10e-6), "bypass": bypass_gate(opens)}
    with pytest.raises(MeasurementError, match="filter is bypassed during the event"):
        disturb.bypass_lead(read(long_record(tmp_path, columns)), "bypass", EVENT)


def test_bypass_that_never_closed_fails(tmp_path):
    columns = {"i1": recovery(2, 10e-6), "bypass": np.zeros(len(LONG))}
    with pytest.raises(MeasurementError, match="never reaches 0.5 of the supply"):
        disturb.bypass_lead(read(long_record(tmp_path, columns)), "bypass", EVENT)
