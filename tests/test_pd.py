import numpy as np
import pytest

from meas import pd
from meas.wrdata import write

TIME = np.linspace(0, 200e-6, 20001)  # 10 ns steps
FALL = 160e-6
OPTIONS = ["--fall", "160e-6", "--band", "5", "--tail", "5e-6", "--nominal", "1e-5",
           "--floor", "0.5"]


def corners(*points):
    """Piecewise-linear current through (time in us, current in uA) corners."""
    times, currents = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-6, np.array(currents) * 1e-6)


# live, off from 60 us to 160 us, then a ramp back that enters the 5 % band at 9.5 us or 4.75 us
SLOW = corners((0, 0), (10, 10), (60, 10), (61, 0.001), (160, 0.001), (170, 10), (200, 10))
FAST = corners((0, 0), (10, 10), (60, 10), (61, 0.001), (160, 0.001), (165, 10), (200, 10))
LIVE = corners((0, 0), (10, 10), (200, 10))
HIGH_END = corners((0, 0), (10, 10), (190, 10), (195, 10.2), (200, 10.2))  # 2 % over the last 5 us
DEAD_END = corners((0, 0), (10, 10), (60, 10), (61, 6), (200, 6))  # 40 % short


def files(tmp_path, wake, cases, dc=(10e-6, 10e-6)):
    """The wake record, the op and one file per case, as command-line arguments."""
    wake_file, op_file = tmp_path / "wake.txt", tmp_path / "op.txt"
    write(wake_file, "time", TIME, {f"i{k}": current for k, current in enumerate(wake)})
    write(op_file, "v(vdd)", [1.8], {f"i{k}": [value] for k, value in enumerate(dc)})
    arguments = [str(op_file), "--wake", str(wake_file)]
    for name, currents in cases.items():
        case_file = tmp_path / f"{name}.txt"
        write(case_file, "time", TIME, {f"i{k}": current for k, current in enumerate(currents)})
        arguments += ["--case", f"{name}={case_file}"]
    return arguments


def run(tmp_path, capsys, wake, cases, dc=(10e-6, 10e-6)):
    status = pd.main(files(tmp_path, wake, cases, dc) + OPTIONS)
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


# KNOWN ANSWERS

@pytest.mark.parametrize("wake", [(SLOW, FAST), (FAST, SLOW)])
def test_slowest_output_sets_wake(tmp_path, capsys, wake):
    status, figures, _ = run(tmp_path, capsys, wake, {"pulse": (LIVE, LIVE)})
    assert status == 0
    assert figures["pd_wake_us"] == pytest.approx(9.5, rel=1e-4)


def test_cases_are_counted(tmp_path, capsys):
    cases = {"pulse": (LIVE, HIGH_END), "after_ramp": (LIVE, LIVE), "in_ramp": (DEAD_END, LIVE)}
    status, figures, _ = run(tmp_path, capsys, (SLOW, FAST), cases)
    assert status == 0
    assert figures["pd_pulse_end_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["pd_after_ramp_end_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pd_in_ramp_end_pct"] == pytest.approx(40.0, rel=1e-6)
    assert figures["pd_modes_failed"] == 1


def test_band_is_taken_from_dc_value(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, (SLOW, FAST), {"pulse": (LIVE, LIVE)},
                             dc=(10.2e-6, 10e-6))
    assert status == 0
    assert figures["pd_pulse_end_pct"] == pytest.approx(100 * 0.2 / 10.2, rel=1e-5)
    assert figures["pd_wake_us"] == pytest.approx(10 * (0.95 * 10.2 - 0.001) / 9.999, rel=1e-4)


# FAILURES

def test_output_left_on_fails(tmp_path, capsys):
    status, figures, err = run(tmp_path, capsys, (SLOW, LIVE), {"pulse": (LIVE, LIVE)})
    assert status == 2 and figures == {}
    assert "'i1'" in err and "did not turn it off" in err


def test_output_that_never_wakes_fails(tmp_path, capsys):
    stuck = corners((0, 0), (10, 10), (60, 10), (61, 0.001), (200, 0.001))
    status, figures, err = run(tmp_path, capsys, (SLOW, stuck), {"pulse": (LIVE, LIVE)})
    assert status == 2 and figures == {}
    assert "did not wake" in err


def test_operating_point_at_leakage_fails(tmp_path, capsys):
    status, _, err = run(tmp_path, capsys, (SLOW, FAST), {"pulse": (LIVE, LIVE)}, dc=(10e-6, 2e-9))
    assert status == 2 and "not the live state" in err


def test_missing_case_file_fails(tmp_path, capsys):
    arguments = files(tmp_path, (SLOW, FAST), {}) + ["--case", f"pulse={tmp_path / 'none.txt'}"]
    assert pd.main(arguments + OPTIONS) == 2
    assert "file is missing" in capsys.readouterr().err


def test_garbled_case_fails(tmp_path, capsys):
    arguments = files(tmp_path, (SLOW, FAST), {"pulse": (LIVE, LIVE)})
    (tmp_path / "pulse.txt").write_text("time i0 i1\n0 1e-5 nan\n")
    assert pd.main(arguments + OPTIONS) == 2
    assert "NaN" in capsys.readouterr().err


def test_fall_outside_record_fails(tmp_path, capsys):
    arguments = files(tmp_path, (SLOW, FAST), {"pulse": (LIVE, LIVE)})
    options = OPTIONS.copy()
    options[1] = "250e-6"
    assert pd.main(arguments + options) == 2
    assert "outside the record" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["pulse", "Pulse=x.txt", "=x.txt", "pulse="])
def test_case_needs_name_and_file(tmp_path, case):
    arguments = files(tmp_path, (SLOW, FAST), {})
    with pytest.raises(SystemExit) as stop:
        pd.main(arguments + ["--case", case] + OPTIONS)
    assert stop.value.code == 2
